v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MP
W=W
L=L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l1 lab=d_p}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=g_p}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l3 lab=s_p}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l4 lab=b_p}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 1 {name=MN
W=W
L=L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l5 lab=d_n}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l6 lab=g_n}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l7 lab=s_n}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l8 lab=b_n}
C {tilco_biasnet.sym} 300 -50 0 0 {name=XG W=RW L=RL}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l9 lab=vg}
C {devices/lab_pin.sym} 260 10 0 0 {name=l10 lab=g_p}
C {devices/lab_pin.sym} 340 10 0 1 {name=l11 lab=g_n}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l12 lab=b}
C {tilco_biasnet.sym} 600 -50 0 0 {name=XB W=RW L=RL}
C {devices/lab_pin.sym} 600 -110 0 0 {name=l13 lab=vb}
C {devices/lab_pin.sym} 560 10 0 0 {name=l14 lab=b_p}
C {devices/lab_pin.sym} 640 10 0 1 {name=l15 lab=b_n}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l16 lab=b}
C {devices/iopin.sym} 80 -460 0 0 {name=p1 lab=d_p}
C {devices/iopin.sym} 80 -430 0 0 {name=p2 lab=s_p}
C {devices/iopin.sym} 80 -400 0 0 {name=p3 lab=d_n}
C {devices/iopin.sym} 80 -370 0 0 {name=p4 lab=s_n}
C {devices/ipin.sym} 80 -340 0 0 {name=p5 lab=vg}
C {devices/iopin.sym} 80 -310 0 0 {name=p6 lab=vb}
C {devices/iopin.sym} 80 -280 0 0 {name=p7 lab=w}
C {devices/iopin.sym} 80 -250 0 0 {name=p8 lab=b}
