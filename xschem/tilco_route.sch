v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 300 -380 300 -330 {lab=b_p}
N 300 -270 300 -220 {lab=a_p}
N 600 -380 600 -330 {lab=b_n}
N 600 -270 600 -220 {lab=a_n}
C {sky130_fd_pr/res_generic_m4.sym} 300 -300 0 0 {name=RP
W=W
L=L
model=res_generic_m4
mult=1
}
C {sky130_fd_pr/res_generic_m4.sym} 600 -300 0 0 {name=RN
W=W
L=L
model=res_generic_m4
mult=1
}
C {devices/lab_pin.sym} 300 -380 3 0 {name=l1 lab=b_p}
C {devices/lab_pin.sym} 300 -220 1 0 {name=l2 lab=a_p}
C {devices/lab_pin.sym} 600 -380 3 0 {name=l3 lab=b_n}
C {devices/lab_pin.sym} 600 -220 1 0 {name=l4 lab=a_n}
C {devices/iopin.sym} 80 -460 0 0 {name=p1 lab=a_p}
C {devices/iopin.sym} 80 -430 0 0 {name=p2 lab=a_n}
C {devices/iopin.sym} 80 -400 0 0 {name=p3 lab=b_p}
C {devices/iopin.sym} 80 -370 0 0 {name=p4 lab=b_n}
C {devices/iopin.sym} 80 -340 0 0 {name=p5 lab=s}
