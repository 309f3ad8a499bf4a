node N1 label a_p box {-15 0 -5 1}
node N2 label a_n box {5 0 15 1}
node N3 label b_p box {-15 99 -5 100}
node N4 label b_n box {5 99 15 100}
wire W1 layer metal4 width 10 length 98 ends {N1 N3} points {{-10 1} {-10 99}} box {-15 1 -5 99}
wire W2 layer metal4 width 10 length 98 ends {N2 N4} points {{10 1} {10 99}} box {5 1 15 99}
