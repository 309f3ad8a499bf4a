v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 300 -380 300 -330 {lab=p}
N 300 -270 300 -220 {lab=vtune}
N 240 -280 260 -280 {lab=b}
N 600 -380 600 -330 {lab=n}
N 600 -270 600 -220 {lab=vtune}
N 640 -280 660 -280 {lab=b}
C {sky130_fd_pr/cap_var_lvt.sym} 300 -300 0 0 {name=CP
model=cap_var_lvt
W=W
L=L
VM=1
spiceprefix=X
}
C {sky130_fd_pr/cap_var_lvt.sym} 600 -300 0 1 {name=CN
model=cap_var_lvt
W=W
L=L
VM=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -380 3 0 {name=l1 lab=p}
C {devices/lab_pin.sym} 300 -220 1 0 {name=l2 lab=vtune}
C {devices/lab_pin.sym} 240 -280 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 600 -380 3 0 {name=l4 lab=n}
C {devices/lab_pin.sym} 600 -220 1 0 {name=l5 lab=vtune}
C {devices/lab_pin.sym} 660 -280 0 1 {name=l6 lab=b}
C {devices/iopin.sym} 80 -460 0 0 {name=p1 lab=p}
C {devices/iopin.sym} 80 -430 0 0 {name=p2 lab=n}
C {devices/ipin.sym} 80 -400 0 0 {name=p3 lab=vtune}
C {devices/iopin.sym} 80 -370 0 0 {name=p4 lab=b}
