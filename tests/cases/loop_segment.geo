node N1 label a box {-10 0 0 10}
node N2 label b box {100 0 110 10}
wire W1 layer metal5 width 10 length 100 ends {N1 N2} points {{0 5} {100 5}} box {0 0 100 10}
