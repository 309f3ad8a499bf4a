# no l_v
return {
    l_a 4.0 l_b 1.0 k_ab 0 k_av 0 k_bv 0 r_a 0 r_b 0 r_v 0
    link {l_nh 0 r_ohm 0}
    modes {low {c_a 2.0 c_b 1.0} mid {c_a 2.0 c_b 1.0} high {c_a 2.0 c_b 1.0}}
}
