# the architecture's starting tank in star form (La = Lk = 16 nH and
# Lb = 1.9 nH in delta form), every branch at Q 10 at 2.6 GHz
set omega [expr {2 * acos(-1) * 2.6}]
set q 10.0
return [dict create \
    l_a 7.6 l_b 0.9 l_v 0.9 k_ab 0 k_av 0 k_bv 0 \
    r_a [expr {$omega * 7.6 / $q}] r_b [expr {$omega * 0.9 / $q}] r_v [expr {$omega * 0.9 / $q}] \
    link {l_nh 0 r_ohm 0} \
    modes {low {c_a 1.24 c_b 0.99} mid {c_a 1.24 c_b 0.99} high {c_a 1.24 c_b 0.99}}]
