v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 300 -380 300 -330 {lab=c}
N 300 -270 300 -220 {lab=p}
N 240 -300 280 -300 {lab=b}
N 600 -380 600 -330 {lab=c}
N 600 -270 600 -220 {lab=n}
N 620 -300 660 -300 {lab=b}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RP
W=W
L=L
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 1 {name=RN
W=W
L=L
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 300 -380 3 0 {name=l1 lab=c}
C {devices/lab_pin.sym} 300 -220 1 0 {name=l2 lab=p}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 600 -380 3 0 {name=l4 lab=c}
C {devices/lab_pin.sym} 600 -220 1 0 {name=l5 lab=n}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l6 lab=b}
C {devices/iopin.sym} 80 -460 0 0 {name=p1 lab=c}
C {devices/iopin.sym} 80 -430 0 0 {name=p2 lab=p}
C {devices/iopin.sym} 80 -400 0 0 {name=p3 lab=n}
C {devices/iopin.sym} 80 -370 0 0 {name=p4 lab=b}
