v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L"
template="name=x1 W=1 L=0.15"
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
B 5 -42.5 -62.5 -37.5 -57.5 {name=d_p dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=d_n dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=s dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=b dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=g_p dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=g_n dir=in}
T {d_p} -45 -37.5 0 0 0.15 0.15 {}
T {d_n} 45 -37.5 0 1 0.15 0.15 {}
T {s} -45 27.5 0 0 0.15 0.15 {}
T {b} 45 27.5 0 1 0.15 0.15 {}
T {g_p} -55 -27.5 0 0 0.15 0.15 {}
T {g_n} -55 12.5 0 0 0.15 0.15 {}
T {@symname} -20 -15 0 0 0.2 0.2 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {W=@W L=@L} 65 -10 0 0 0.2 0.2 {}
