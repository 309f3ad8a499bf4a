node N1 label a_p box {-3 0 -1 1}
node N2 label a_n box {1 0 3 1}
node N3 label b_p box {-3 19 -1 20}
node N4 label b_n box {1 19 3 20}
wire W1 layer metal4 width 2 length 18 ends {N1 N3} points {{-2 1} {-2 19}} box {-3 1 -1 19}
wire W2 layer metal4 width 2 length 18 ends {N2 N4} points {{2 1} {2 19}} box {1 1 3 19}
