* off capacitance at 2.6 GHz of four 3.25 um switch fingers of tilco_mimbank_vco
.include header.spice
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=3.25 l=0.15 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 m=4
vd d 0 dc 0.9 ac 1
vg g 0 0
.control
set num_threads=1
ac lin 1 2.6e9 2.6e9
let coff_ff = imag(-i(vd)) / (2 * pi * 2.6e9) * 1e15
print coff_ff
.endc
.end
