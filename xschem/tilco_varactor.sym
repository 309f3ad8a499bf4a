v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L"
template="name=x1 W=16 L=0.18"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=p dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=n dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vtune dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=b dir=inout}
T {p} -55 -7.5 0 0 0.15 0.15 {}
T {n} 55 -7.5 0 1 0.15 0.15 {}
T {vtune} -12 -37.5 0 0 0.15 0.15 {}
T {b} -5 27.5 0 0 0.15 0.15 {}
T {@symname} -35 -15 0 0 0.2 0.2 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
T {W=@W L=@L} 85 10 0 0 0.2 0.2 {}
