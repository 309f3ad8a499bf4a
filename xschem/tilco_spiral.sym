v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="tcleval([tilco::spiral_netlist model @name \{ @@a_p @@a_n @@c_p @@c_n @@v @@b_p @@b_n @@b \} kind @kind turns @turns width @width branch_width @branch_width spacing @spacing size @size b_turns @b_turns separation @separation stack \{ @stack \} stack_turns @stack_turns frequency @frequency ])"
lvs_format="tcleval([tilco::spiral_netlist lvs @name \{ @@a_p @@a_n @@c_p @@c_n @@v @@b_p @@b_n @@b \} kind @kind turns @turns width @width branch_width @branch_width spacing @spacing size @size b_turns @b_turns separation @separation stack \{ @stack \} stack_turns @stack_turns ])"
template="name=x1 kind=star turns=3 width=12.5 branch_width=12.6 spacing=2.4 size=420 b_turns=3 separation=66.4 stack=\"b v\" stack_turns=2 frequency=2.6e9"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -60 60 -60 80 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 60 60 60 80 {}
L 4 -60 -80 -60 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 60 -80 60 -60 {}
B 5 -62.5 77.5 -57.5 82.5 {name=a_p dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=a_n dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=c_p dir=inout}
B 5 57.5 77.5 62.5 82.5 {name=c_n dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=v dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=b_p dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=b_n dir=inout}
B 5 57.5 -82.5 62.5 -77.5 {name=b dir=inout}
T {a_p} -60 47.5 0 0 0.15 0.15 {}
T {a_n} -20 47.5 0 0 0.15 0.15 {}
T {c_p} 20 47.5 0 0 0.15 0.15 {}
T {c_n} 60 47.5 0 1 0.15 0.15 {}
T {v} -60 -57.5 0 0 0.15 0.15 {}
T {b_p} -20 -57.5 0 0 0.15 0.15 {}
T {b_n} 20 -57.5 0 0 0.15 0.15 {}
T {b} 60 -57.5 0 1 0.15 0.15 {}
T {@symname} -45 -15 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {@kind @turns turns, @size um} 85 10 0 0 0.2 0.2 {}
