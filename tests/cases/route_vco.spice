* written by signoff 1.6c (signoff sim route_vco, parasitics c) from the layout of commit a9153d5
* tilco_route_vco, extracted by Magic
.subckt tilco_route_vco a_p a_n b_p b_n s
R0 b_n a_n sky130_fd_pr__res_generic_m4 w=10 l=98
R1 b_p a_p sky130_fd_pr__res_generic_m4 w=10 l=98
Cw0 a_n s 9.6502e-16
Cw1 a_n untied_substrate 4.1081e-16
Cw2 a_p s 9.6502e-16
Cw3 a_p untied_substrate 4.1081e-16
Cw4 b_n s 9.6502e-16
Cw5 b_n untied_substrate 4.1081e-16
Cw6 b_p s 9.6502e-16
Cw7 b_p untied_substrate 4.1081e-16
Cw8 net_5_1_m4 s 9.4572e-14
Cw9 net_5_1_m4 untied_substrate 4.31255e-15
Cw10 net_n15_1_m4 s 9.4572e-14
Cw11 net_n15_1_m4 untied_substrate 4.31255e-15
Cw12 s untied_substrate 5.30433e-14
Rfloat0 net_5_1_m4 0 1e15
Rfloat1 net_n15_1_m4 0 1e15
Rfloat2 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends tilco_route_vco
