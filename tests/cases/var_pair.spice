* one cap_var_lvt finger of w 2 and l 0.18 for each half, written for the
* hand calculation of tests/test_var.tcl
.subckt tilco_varactor_hand p n vtune b
xp p vtune b sky130_fd_pr__cap_var_lvt w=2 l=0.18
xn n vtune b sky130_fd_pr__cap_var_lvt w=2 l=0.18
.ends
