* written by signoff 1.6c (signoff run on the route cells, parasitics c) from the layout of commit e192cd7
* tilco_route_small, extracted by Magic
.subckt tilco_route_small a_p a_n b_p b_n s
R0 b_n a_n sky130_fd_pr__res_generic_m4 w=2 l=18
R1 b_p a_p sky130_fd_pr__res_generic_m4 w=2 l=18
Cw0 a_n a_p 3.658e-17
Cw1 a_n s 2.8313e-16
Cw2 a_n untied_substrate 1.0245e-16
Cw3 a_p s 2.8313e-16
Cw4 a_p untied_substrate 1.0245e-16
Cw5 b_n b_p 3.658e-17
Cw6 b_n s 2.8313e-16
Cw7 b_n untied_substrate 1.0245e-16
Cw8 b_p s 2.8313e-16
Cw9 b_p untied_substrate 1.0245e-16
Cw10 net_1_1_m4 net_n3_1_m4 6.5837e-16
Cw11 net_1_1_m4 s 5.09637e-15
Cw12 net_1_1_m4 untied_substrate 5.2369e-16
Cw13 net_n3_1_m4 s 5.09637e-15
Cw14 net_n3_1_m4 untied_substrate 5.2369e-16
Cw15 s untied_substrate 4.9334e-15
Rfloat0 net_1_1_m4 0 1e15
Rfloat1 net_n3_1_m4 0 1e15
Rfloat2 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends tilco_route_small
