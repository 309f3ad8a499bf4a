* one met5 segment over its met4 twin between two pads, written for the
* annotator's tests; the bodies are net_0_0_m5 and net_0_0_m4
.subckt twin a b s
R0 a b sky130_fd_pr__res_generic_m5 w=10 l=100
R1 a b sky130_fd_pr__res_generic_m4 w=10 l=100
C0 net_0_0_m5 s 2e-15
C1 net_0_0_m4 s 2e-14
C2 net_0_0_m5 net_0_0_m4 1e-12
C3 net_0_0_m5 a 4e-15
Rfloat0 net_0_0_m5 0 1e15
Rfloat1 net_0_0_m4 0 1e15
.ends twin
