* schematic netlist of tilco_modesw_sxy, one device per side
.subckt tilco_modesw_sxy d_p s_p d_n s_n g b
XMP d_p g s_p b sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=1
XMN d_n g s_n b sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=1
.ends
