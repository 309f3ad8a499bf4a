# Lossless, with La = 8 nH and Lb = 2 nH to the supply and a link Lk = 10 nH
# between the ports (delta form). With S_X open, port B resonates on its
# own near 3.9 GHz.
return {
    l_a 4.0 l_b 1.0 l_v 0.8 k_ab 0 k_av 0 k_bv 0 r_a 0 r_b 0 r_v 0
    link {l_nh 0 r_ohm 0}
    modes {low {c_a 2.0 c_b 1.0} mid {c_a 2.0 c_b 1.0} high {c_a 2.0 c_b 1.0}}
}
