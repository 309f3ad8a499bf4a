* tilco_spiral_plain, extracted by Magic
.subckt tilco_spiral_plain a_p a_n b
R0 x1_x1b_p x1_x1a_p sky130_fd_pr__res_generic_m4 w=10 l=26
R1 net_n17_90_m5 net_7_78_m5 sky130_fd_pr__res_generic_m5 w=10 l=26
R2 net_n17_90_m5 a_p sky130_fd_pr__res_generic_m5 w=10 l=346
R3 net_7_n76_m5 net_n17_n88_m5 sky130_fd_pr__res_generic_m5 w=10 l=26
R4 x1_x0a_n x1_x0b_n sky130_fd_pr__res_generic_m4 w=10 l=26
R5 net_7_n76_m5 x1_x1b_p sky130_fd_pr__res_generic_m5 w=10 l=534
R6 net_7_78_m5 x1_x1a_p sky130_fd_pr__res_generic_m5 w=10 l=298
R7 x1_x0a_n a_n sky130_fd_pr__res_generic_m5 w=10 l=346
R8 x1_x0b_n net_n17_n88_m5 sky130_fd_pr__res_generic_m5 w=10 l=298
Cw0 a_n b 1.47024e-15
Cw1 a_n x1_x1a_p 6.9762e-16
Cw2 a_p b 1.47024e-15
Cw3 a_p net_n17_n88_m5 6.2e-16
Cw4 b net_17_n100_m5 3.83445e-14
Cw5 b net_17_n88_m5 2.27453e-14
Cw6 b net_7_78_m5 7.5448e-16
Cw7 b net_7_n76_m5 1.08174e-15
Cw8 b net_n100_n100_m5 3.83445e-14
Cw9 b net_n17_90_m5 1.08174e-15
Cw10 b net_n17_n88_m5 7.5448e-16
Cw11 b net_n76_n76_m5 5.64944e-14
Cw12 b net_n7_78_m4 4.09656e-15
Cw13 b net_n7_90_m5 1.04953e-15
Cw14 b net_n7_n76_m4 4.09656e-15
Cw15 b net_n7_n88_m5 1.44225e-15
Cw16 b net_n88_n88_m5 2.27453e-14
Cw17 b x1_x0a_n 2.39214e-15
Cw18 b x1_x0b_n 2.06488e-15
Cw19 b x1_x1a_p 2.06488e-15
Cw20 b x1_x1b_p 2.39214e-15
Cw21 net_17_n100_m5 net_17_n88_m5 1.9716e-14
Cw22 net_17_n100_m5 x1_x0a_n 4.4251e-16
Cw23 net_17_n88_m5 net_n76_n76_m5 1.674e-14
Cw24 net_17_n88_m5 x1_x1a_p 4.4251e-16
Cw25 net_7_78_m5 net_n76_n76_m5 6.2e-16
Cw26 net_7_78_m5 net_n7_78_m4 7.762e-17
Cw27 net_7_78_m5 x1_x0a_n 6.9762e-16
Cw28 net_7_n76_m5 net_n7_n76_m4 7.762e-17
Cw29 net_7_n76_m5 x1_x1a_p 6.9762e-16
Cw30 net_n100_n100_m5 net_n88_n88_m5 1.9716e-14
Cw31 net_n17_90_m5 net_n7_78_m4 7.762e-17
Cw32 net_n17_90_m5 x1_x0b_n 6.9762e-16
Cw33 net_n17_n88_m5 net_n7_n76_m4 7.762e-17
Cw34 net_n17_n88_m5 x1_x1b_p 6.9762e-16
Cw35 net_n76_n76_m5 net_n7_78_m4 1.2051e-16
Cw36 net_n76_n76_m5 net_n7_90_m5 7.44e-16
Cw37 net_n76_n76_m5 net_n88_n88_m5 1.674e-14
Cw38 net_n76_n76_m5 x1_x0b_n 6.9762e-16
Cw39 net_n76_n76_m5 x1_x1b_p 4.4251e-16
Cw40 net_n7_78_m4 net_n7_90_m5 1.71347e-14
Cw41 net_n7_78_m4 x1_x0a_n 6.4325e-16
Cw42 net_n7_78_m4 x1_x0b_n 6.4325e-16
Cw43 net_n7_90_m5 x1_x0a_n 6.2e-16
Cw44 net_n7_90_m5 x1_x0b_n 6.2e-16
Cw45 net_n7_n76_m4 net_n7_n88_m5 1.71347e-14
Cw46 net_n7_n76_m4 x1_x1a_p 6.4325e-16
Cw47 net_n7_n76_m4 x1_x1b_p 6.4325e-16
Cw48 net_n7_n88_m5 x1_x1a_p 6.2e-16
Cw49 net_n7_n88_m5 x1_x1b_p 6.2e-16
Cw50 net_n88_n88_m5 x1_x0b_n 4.4251e-16
Rfloat0 net_17_n100_m5 0 1e15
Rfloat1 net_17_n88_m5 0 1e15
Rfloat2 net_n100_n100_m5 0 1e15
Rfloat3 net_n76_n76_m5 0 1e15
Rfloat4 net_n7_78_m4 0 1e15
Rfloat5 net_n7_90_m5 0 1e15
Rfloat6 net_n7_n76_m4 0 1e15
Rfloat7 net_n7_n88_m5 0 1e15
Rfloat8 net_n88_n88_m5 0 1e15
.ends tilco_spiral_plain
