v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L M0=@M0 M1=@M1 M2=@M2 M3=@M3"
template="name=x1 W=5 L=5 M0=1 M1=2 M2=4 M3=8"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
T {top_p} -75 -107.5 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
T {bot_p0} -75 -67.5 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {bot_p1} -75 -27.5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {bot_p2} -75 12.5 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {bot_p3} -75 52.5 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {b} -75 92.5 0 0 0.15 0.15 {}
L 4 80 -100 100 -100 {}
T {top_n} 75 -107.5 0 1 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {bot_n0} 75 -67.5 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {bot_n1} 75 -27.5 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {bot_n2} 75 12.5 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {bot_n3} 75 52.5 0 1 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=top_p dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=top_n dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bot_p0 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bot_p1 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=bot_p2 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=bot_p3 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=bot_n0 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=bot_n1 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=bot_n2 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=bot_n3 dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=b dir=inout}
T {@symname} -45 125 0 0 0.2 0.2 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
T {W=@W L=@L M=@M0 @M1 @M2 @M3} 85 125 0 0 0.2 0.2 {}
