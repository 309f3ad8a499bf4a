# kind is plain or star, turns the turns of the A winding, width its track
# and branch_width that of the B winding and the trunk of a star, spacing the
# gap between turns and size the outer edge of the outer turn, in um. A star
# has b_turns turns in its B winding, separation um inside the A winding.
# clearance is the distance from the outer edge to the p-tap ring. stack
# names the short branches (b, v) of a star whose wires have a met4 twin
# under their met5, and stack_turns counts the turns of the A winding, from
# the inside, that have one.
#
# l_nh holds the differential inductance of each guarded branch at 1.6, 2.6
# and 3.9 GHz from the tt run of the bench, and l_tolerance the percent it
# may stray at any corner. q_min is the least Q of each guarded branch at
# those bands at every corner, 95 % of the ss figure unless a target sets
# it. q_tt holds the targets at tt alone, a band and a least Q for some
# branches. Branch a runs from a_p to a_n (to c_p and c_n in a star) and b
# from b_p to b_n through the common nodes. The trunk of a star, v, is a
# stub in the separation and carries no rows.
#
# matrix_nh holds the port matrix of a star with the supply pad grounded,
# L_AA, L_BB and M at the three bands, from the tt run of the bench, within
# l_tolerance. modes_nh holds the inductance of each mode at its own band
# (low at 1.6, mid at 2.6 and high at 3.9 GHz) within mode_tolerance at
# every corner, mode_q_min the least Q of each mode at every corner and
# mode_q_tt the least at tt alone.
#
# loop_q is the Q against which the loop check (checks/loops.py) judges a
# closed loop in the spiral's field, for each mode of a star and for branch
# a of a plain spiral at each band. It is the ff figure of the sign-off run
# at 656823f rounded up, the highest of the corners, because a loop takes a
# share of Q that grows with Q.
#
# The vco set is drawn to the design code's matrix (build/design/matrix.tcl,
# L_AA 8.335, L_BB 2.476 and M 0.900 nH), whose modes are its modes_nh within
# 3 % at every corner, and its mid mode must reach the design code's Q of
# 6.5 at tt. Branch a keeps its targets under finding L9 of the design
# review, 6.5 at tt and 4.2 at ss at 1.6 GHz.
return {
    vco   {kind star turns 3 width 12.5 branch_width 12.6 spacing 2.4 size 420 b_turns 3 separation 66.4
           stack {b v} stack_turns 2 clearance 20
           l_nh {a {8.273 9.856 14.82} b {2.203 2.290 2.512}} l_tolerance 5
           q_min {a {4.2 4.42 2.22} b {3.61 5.26 5.75}} q_tt {a {1g6 6.5}}
           matrix_nh {l_aa {8.380 9.995 15.06} l_bb {2.266 2.360 2.603} m {0.9156 1.145 1.893}}
           modes_nh {low 8.008 mid 2.200 high 2.378} mode_tolerance 3
           mode_q_min {low 3.83 mid 5.45 high 6.26} mode_q_tt {mid 6.5} loop_q {low 10.0 mid 13.2 high 15.2}
           axis x=0 ring ptap_open}
    plain {kind plain turns 3 width 10 branch_width 10 spacing 2 size 200 clearance 20
           l_nh {a {2.718 2.777 2.900}} l_tolerance 5 q_min {a {2.1 3.1 4.1}} loop_q {a {6.1 8.9 11.0}}
           axis x=0 ring ptap_open}
    large {kind star turns 2 width 20 branch_width 20 spacing 3 size 500 b_turns 2 separation 60
           stack {} stack_turns 0 clearance 20
           l_nh {a {4.422 4.713 5.310} b {1.845 1.889 1.978}} l_tolerance 5
           q_min {a {3.75 4.75 4.12} b {3.12 4.56 5.57}}
           matrix_nh {l_aa {4.532 4.838 5.464} l_bb {1.925 1.974 2.075} m {0.8104 0.8876 1.052}}
           modes_nh {low 4.200 mid 1.740 high 1.873} mode_tolerance 5
           mode_q_min {low 3.31 mid 5.21 high 5.28} loop_q {low 8.9 mid 12.9 high 13.2}
           axis x=0 ring ptap_open}
}
