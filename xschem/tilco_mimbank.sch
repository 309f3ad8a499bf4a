v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {tilco_mimarray.sym} 0 -700 0 0 {name=XA W=W L=L M0=M0 M1=M1 M2=M2 M3=M3}
C {devices/lab_pin.sym} -100 -800 0 0 {name=l1 lab=top_p}
C {devices/lab_pin.sym} 100 -800 0 0 {name=l2 lab=top_n}
C {devices/lab_pin.sym} -100 -600 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} -100 -760 0 0 {name=l4 lab=d_p0}
C {devices/lab_pin.sym} 100 -760 0 0 {name=l5 lab=d_n0}
C {devices/lab_pin.sym} -100 -720 0 0 {name=l6 lab=d_p1}
C {devices/lab_pin.sym} 100 -720 0 0 {name=l7 lab=d_n1}
C {devices/lab_pin.sym} -100 -680 0 0 {name=l8 lab=d_p2}
C {devices/lab_pin.sym} 100 -680 0 0 {name=l9 lab=d_n2}
C {devices/lab_pin.sym} -100 -640 0 0 {name=l10 lab=d_p3}
C {devices/lab_pin.sym} 100 -640 0 0 {name=l11 lab=d_n3}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MP0
W=SW0
L=SL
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
C {devices/lab_pin.sym} 320 -330 0 0 {name=l12 lab=d_p0}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l13 lab=c0}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l15 lab=b}
C {tilco_biasnet.sym} 300 -50 0 0 {name=XHP0 W=RW L=RL}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l16 lab=d_p0}
C {devices/lab_pin.sym} 260 10 0 0 {name=l17 lab=vl}
C {devices/lab_pin.sym} 340 10 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l19 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MN0
W=SW0
L=SL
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
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l20 lab=d_n0}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l21 lab=c0}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l23 lab=b}
C {tilco_biasnet.sym} 1400 -50 0 0 {name=XHN0 W=RW L=RL}
C {devices/lab_pin.sym} 1400 -110 0 0 {name=l24 lab=d_n0}
C {devices/lab_pin.sym} 1360 10 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 1440 10 0 0 {name=l26 lab=vl}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l27 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 550 -300 0 0 {name=MP1
W=SW1
L=SL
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
C {devices/lab_pin.sym} 570 -330 0 0 {name=l28 lab=d_p1}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l29 lab=c1}
C {devices/lab_pin.sym} 570 -270 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 570 -300 0 0 {name=l31 lab=b}
C {tilco_biasnet.sym} 550 -50 0 0 {name=XHP1 W=RW L=RL}
C {devices/lab_pin.sym} 550 -110 0 0 {name=l32 lab=d_p1}
C {devices/lab_pin.sym} 510 10 0 0 {name=l33 lab=vl}
C {devices/lab_pin.sym} 590 10 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 630 -50 0 0 {name=l35 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -300 0 0 {name=MN1
W=SW1
L=SL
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
C {devices/lab_pin.sym} 1670 -330 0 0 {name=l36 lab=d_n1}
C {devices/lab_pin.sym} 1630 -300 0 0 {name=l37 lab=c1}
C {devices/lab_pin.sym} 1670 -270 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 1670 -300 0 0 {name=l39 lab=b}
C {tilco_biasnet.sym} 1650 -50 0 0 {name=XHN1 W=RW L=RL}
C {devices/lab_pin.sym} 1650 -110 0 0 {name=l40 lab=d_n1}
C {devices/lab_pin.sym} 1610 10 0 0 {name=l41 lab=b}
C {devices/lab_pin.sym} 1690 10 0 0 {name=l42 lab=vl}
C {devices/lab_pin.sym} 1730 -50 0 0 {name=l43 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MP2
W=SW2
L=SL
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
C {devices/lab_pin.sym} 820 -330 0 0 {name=l44 lab=d_p2}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l45 lab=c2}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l46 lab=b}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l47 lab=b}
C {tilco_biasnet.sym} 800 -50 0 0 {name=XHP2 W=RW L=RL}
C {devices/lab_pin.sym} 800 -110 0 0 {name=l48 lab=d_p2}
C {devices/lab_pin.sym} 760 10 0 0 {name=l49 lab=vl}
C {devices/lab_pin.sym} 840 10 0 0 {name=l50 lab=b}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l51 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=MN2
W=SW2
L=SL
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
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l52 lab=d_n2}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l53 lab=c2}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l54 lab=b}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l55 lab=b}
C {tilco_biasnet.sym} 1900 -50 0 0 {name=XHN2 W=RW L=RL}
C {devices/lab_pin.sym} 1900 -110 0 0 {name=l56 lab=d_n2}
C {devices/lab_pin.sym} 1860 10 0 0 {name=l57 lab=b}
C {devices/lab_pin.sym} 1940 10 0 0 {name=l58 lab=vl}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l59 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -300 0 0 {name=MP3
W=SW3
L=SL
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
C {devices/lab_pin.sym} 1070 -330 0 0 {name=l60 lab=d_p3}
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l61 lab=c3}
C {devices/lab_pin.sym} 1070 -270 0 0 {name=l62 lab=b}
C {devices/lab_pin.sym} 1070 -300 0 0 {name=l63 lab=b}
C {tilco_biasnet.sym} 1050 -50 0 0 {name=XHP3 W=RW L=RL}
C {devices/lab_pin.sym} 1050 -110 0 0 {name=l64 lab=d_p3}
C {devices/lab_pin.sym} 1010 10 0 0 {name=l65 lab=vl}
C {devices/lab_pin.sym} 1090 10 0 0 {name=l66 lab=b}
C {devices/lab_pin.sym} 1130 -50 0 0 {name=l67 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -300 0 0 {name=MN3
W=SW3
L=SL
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
C {devices/lab_pin.sym} 2170 -330 0 0 {name=l68 lab=d_n3}
C {devices/lab_pin.sym} 2130 -300 0 0 {name=l69 lab=c3}
C {devices/lab_pin.sym} 2170 -270 0 0 {name=l70 lab=b}
C {devices/lab_pin.sym} 2170 -300 0 0 {name=l71 lab=b}
C {tilco_biasnet.sym} 2150 -50 0 0 {name=XHN3 W=RW L=RL}
C {devices/lab_pin.sym} 2150 -110 0 0 {name=l72 lab=d_n3}
C {devices/lab_pin.sym} 2110 10 0 0 {name=l73 lab=b}
C {devices/lab_pin.sym} 2190 10 0 0 {name=l74 lab=vl}
C {devices/lab_pin.sym} 2230 -50 0 0 {name=l75 lab=b}
C {devices/iopin.sym} -500 -460 0 0 {name=p1 lab=top_p}
C {devices/iopin.sym} -500 -430 0 0 {name=p2 lab=top_n}
C {devices/ipin.sym} -500 -400 0 0 {name=p3 lab=c0}
C {devices/ipin.sym} -500 -370 0 0 {name=p4 lab=c1}
C {devices/ipin.sym} -500 -340 0 0 {name=p5 lab=c2}
C {devices/ipin.sym} -500 -310 0 0 {name=p6 lab=c3}
C {devices/iopin.sym} -500 -280 0 0 {name=p7 lab=vl}
C {devices/iopin.sym} -500 -250 0 0 {name=p8 lab=b}
