v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L RW=@RW RL=@RL"
template="name=x1 W=1 L=0.15 RW=0.35 RL=100"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -40 -60 -40 -40 {}
L 4 40 -60 40 -40 {}
L 4 -40 40 -40 60 {}
L 4 40 40 40 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=d_p dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=s_p dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=d_n dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=s_n dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vg dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vb dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=w dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=b dir=inout}
T {d_p} -45 -37.5 0 0 0.15 0.15 {}
T {d_n} 45 -37.5 0 1 0.15 0.15 {}
T {s_p} -45 27.5 0 0 0.15 0.15 {}
T {s_n} 45 27.5 0 1 0.15 0.15 {}
T {vg} -55 -27.5 0 0 0.15 0.15 {}
T {vb} -55 12.5 0 0 0.15 0.15 {}
T {w} 55 -27.5 0 1 0.15 0.15 {}
T {b} 55 12.5 0 1 0.15 0.15 {}
T {@symname} -25 -15 0 0 0.2 0.2 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
T {W=@W L=@L RW=@RW RL=@RL} 85 30 0 0 0.2 0.2 {}
