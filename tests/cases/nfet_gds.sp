* output conductance of one nfet_01v8 at the mode switch bias
.include header.spice
xm d g 0 0 sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=1
vg g 0 1.8
vd d 0 0.01
.control
set num_threads=1
op
show m.xm.msky130_fd_pr__nfet_01v8 : gds
showmod m.xm.msky130_fd_pr__nfet_01v8 : rsh
.endc
.end
