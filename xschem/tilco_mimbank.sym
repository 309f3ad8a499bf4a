v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L M0=@M0 M1=@M1 M2=@M2 M3=@M3 SW0=@SW0 SW1=@SW1 SW2=@SW2 SW3=@SW3 SL=@SL RW=@RW RL=@RL"
template="name=x1 W=5 L=5 M0=1 M1=2 M2=4 M3=8 SW0=22 SW1=44 SW2=88 SW3=176 SL=0.15 RW=0.35 RL=100"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
T {top_p} -75 -87.5 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {c0} -75 -47.5 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {c1} -75 -7.5 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {c2} -75 32.5 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {c3} -75 72.5 0 0 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {top_n} 75 -87.5 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {vl} 75 -47.5 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {b} 75 -7.5 0 1 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=top_p dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=top_n dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=c0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=c1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=c2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=c3 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vl dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=b dir=inout}
T {@symname} -45 105 0 0 0.2 0.2 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
