* one met5 segment between two pads, its body on net_0_0_m5
.subckt segment a b s
R0 a b sky130_fd_pr__res_generic_m5 w=10 l=100
C0 net_0_0_m5 s 2e-14
C1 a s 1e-15
Rfloat0 net_0_0_m5 0 1e15
.ends segment
