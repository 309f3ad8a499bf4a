v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L"
template="name=x1 W=10 L=98"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 60 0 80 0 {}
B 5 -22.5 77.5 -17.5 82.5 {name=a_p dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=a_n dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=b_p dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=b_n dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=s dir=inout}
T {a_p} -25 47.5 0 0 0.15 0.15 {}
T {a_n} 25 47.5 0 1 0.15 0.15 {}
T {b_p} -25 -57.5 0 0 0.15 0.15 {}
T {b_n} 25 -57.5 0 1 0.15 0.15 {}
T {s} 55 -7.5 0 1 0.15 0.15 {}
T {@symname} -35 -15 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {W=@W L=@L} 85 10 0 0 0.2 0.2 {}
