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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 -60 0 -40 0 {}
L 4 0 40 0 60 {}
L 4 40 0 60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=d dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=g dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=s dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
T {d} 5 -37.5 0 0 0.15 0.15 {}
T {g} -35 -7.5 0 0 0.15 0.15 {}
T {s} 5 27.5 0 0 0.15 0.15 {}
T {b} 35 -7.5 0 1 0.15 0.15 {}
T {@symname} -35 -25 0 0 0.2 0.2 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
T {W=@W L=@L} 45 10 0 0 0.2 0.2 {}
