v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 320 -380 320 -330 {lab=d}
N 240 -300 280 -300 {lab=g}
N 320 -270 320 -220 {lab=s}
N 320 -300 360 -300 {lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -380 3 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 320 -220 1 0 {name=l3 lab=s}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l4 lab=b}
C {devices/iopin.sym} 80 -460 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 80 -430 0 0 {name=p2 lab=g}
C {devices/iopin.sym} 80 -400 0 0 {name=p3 lab=s}
C {devices/iopin.sym} 80 -370 0 0 {name=p4 lab=b}
