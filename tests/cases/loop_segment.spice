* one met5 segment between two pads, with no body
.subckt loop_segment a b
R0 a b sky130_fd_pr__res_generic_m5 w=10 l=100
.ends loop_segment
