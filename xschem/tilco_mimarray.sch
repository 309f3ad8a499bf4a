v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 0 0 {name=C0P
model=cap_mim_m3_1
W=W
L=L
MF=M0
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -330 3 0 {name=lt0p lab=top_p}
C {devices/lab_pin.sym} 100 -270 1 0 {name=lb0p lab=bot_p0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=C0N
model=cap_mim_m3_1
W=W
L=L
MF=M0
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -330 3 0 {name=lt0n lab=top_n}
C {devices/lab_pin.sym} 700 -270 1 0 {name=lb0n lab=bot_n0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -300 0 0 {name=C1P
model=cap_mim_m3_1
W=W
L=L
MF=M1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 3 0 {name=lt1p lab=top_p}
C {devices/lab_pin.sym} 220 -270 1 0 {name=lb1p lab=bot_p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -300 0 0 {name=C1N
model=cap_mim_m3_1
W=W
L=L
MF=M1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 3 0 {name=lt1n lab=top_n}
C {devices/lab_pin.sym} 820 -270 1 0 {name=lb1n lab=bot_n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -300 0 0 {name=C2P
model=cap_mim_m3_1
W=W
L=L
MF=M2
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -330 3 0 {name=lt2p lab=top_p}
C {devices/lab_pin.sym} 340 -270 1 0 {name=lb2p lab=bot_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -300 0 0 {name=C2N
model=cap_mim_m3_1
W=W
L=L
MF=M2
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -330 3 0 {name=lt2n lab=top_n}
C {devices/lab_pin.sym} 940 -270 1 0 {name=lb2n lab=bot_n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -300 0 0 {name=C3P
model=cap_mim_m3_1
W=W
L=L
MF=M3
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -330 3 0 {name=lt3p lab=top_p}
C {devices/lab_pin.sym} 460 -270 1 0 {name=lb3p lab=bot_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -300 0 0 {name=C3N
model=cap_mim_m3_1
W=W
L=L
MF=M3
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -330 3 0 {name=lt3n lab=top_n}
C {devices/lab_pin.sym} 1060 -270 1 0 {name=lb3n lab=bot_n3}
C {devices/iopin.sym} -100 -460 0 0 {name=p1 lab=top_p}
C {devices/iopin.sym} -100 -430 0 0 {name=p2 lab=top_n}
C {devices/iopin.sym} -100 -400 0 0 {name=p3 lab=bot_p0}
C {devices/iopin.sym} -100 -370 0 0 {name=p4 lab=bot_p1}
C {devices/iopin.sym} -100 -340 0 0 {name=p5 lab=bot_p2}
C {devices/iopin.sym} -100 -310 0 0 {name=p6 lab=bot_p3}
C {devices/iopin.sym} -100 -280 0 0 {name=p7 lab=bot_n0}
C {devices/iopin.sym} -100 -250 0 0 {name=p8 lab=bot_n1}
C {devices/iopin.sym} -100 -220 0 0 {name=p9 lab=bot_n2}
C {devices/iopin.sym} -100 -190 0 0 {name=p10 lab=bot_n3}
C {devices/iopin.sym} -100 -160 0 0 {name=p11 lab=b}
