# kind is plain or star, turns the turns of the A winding, width its track
# and branch_width that of the B loop and the trunk of a star, spacing the gap
# between turns and size the outer edge of the outer turn, in um. clearance
# is the distance from the outer edge to the p-tap ring. stack names the
# short branches (b, v) of a star that have a met4 twin under their met5, and
# stack_turns counts the turns of the A winding, from the outside, that have
# one.
#
# l_nh holds the differential inductance of each branch at 1.6, 2.6 and
# 3.9 GHz from the tt run of the bench, and l_tolerance the percent it may
# stray at any corner. q_min is the least Q of each branch at those bands at
# every corner, 95 % of the ss figure unless a target sets it. q_tt holds the
# targets at tt alone, a band and a least Q for some branches. Branch a runs
# from a_p to a_n (to c_p and c_n in a star), b from b_p to b_n through the
# common node, and v is the trunk from c_p through the supply pad to c_n.
#
# The vco set is the starting point of the architecture, Ls_a 7.6 nH and
# Ls_b and Ls_v 0.9 nH, repaired under finding L9 of the design review: its
# l_nh are the figures before the repair, which the repair keeps within 3 %
# at tt, and its targets are Q 8 of b and v at 2.6 GHz at tt and 5.2 at ss,
# and Q 6.5 of a at 1.6 GHz at tt and 4.2 at ss (doc/primitives.rst, Spiral
# levers).
return {
    vco   {kind star turns 4 width 11.6 branch_width 24 spacing 2.4 size 420 stack {b v} stack_turns 3 clearance 20
           l_nh {a {7.821 8.585 10.69} b {0.999 1.008 1.025} v {0.880 0.895 0.924}} l_tolerance 5
           q_min {a {4.2 3.9 3.1} b {2.7 5.2 5.6} v {2.6 5.2 4.9}} q_tt {a {1g6 6.5} b {2g6 8} v {2g6 8}}
           axis x=0 ring ptap}
    plain {kind plain turns 3 width 10 branch_width 10 spacing 2 size 200 clearance 20
           l_nh {a {2.718 2.777 2.900}} l_tolerance 5 q_min {a {2.1 3.1 4.1}} axis x=0 ring ptap}
    large {kind star turns 3 width 20 branch_width 36 spacing 3 size 500 clearance 20
           l_nh {a {4.129 4.297 4.668} b {1.068 1.077 1.094} v {0.900 0.922 0.961}} l_tolerance 5
           q_min {a {3.9 5.2 5.4} b {3.8 5.7 7.3} v {3.6 4.9 5.2}} axis x=0 ring ptap}
}
