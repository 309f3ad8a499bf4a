# length, width and spacing in um, spacing being the gap between the lines.
# The targets hold at every corner: r_max is the resistance of either line in
# ohm, c_max the capacitance per um of either line with the shield, the
# substrate and the other line at ac ground, and cc_max the coupling per um
# between the lines, both in aF/um.
# r_max is the kit's met4 at ss and 125 C over the drawn length, end pads
# included, 0.053 ohm per square over w - 0.09 um, 32 % above its value at
# 30 C, rounded up. c_max is Magic's met4
# over met3 (84.03 aF/um2, 70.52 aF/um of fringe at each edge) plus the
# sidewall to the other line, plus 10 % for the fringe to the substrate beyond
# the shield. cc_max is that sidewall, 94.0 aF/um over (spacing + 0.57 um),
# plus 10 %. Magic couples nothing beyond its 8 um side halo, so the vco
# lines show none.
# vco, the 100 um link of design review S3: 0.705 ohm, 990 aF/um, 8.9 aF/um
# small: 0.731 ohm, 346 aF/um, 36.6 aF/um
# large: 1.405 ohm, 1418 aF/um, 16.9 aF/um
# l_max is the loop inductance in nH of the pair driven at a with the b ends
# joined, at 2.6 GHz. It is Grover's figure for two bars of the drawn length,
# twice the self inductance of one bar (w + t, t = 0.845 um of met4) less
# their mutual inductance at the strips' geometric mean distance, plus 5 %,
# rounded up. The margin covers the bench's own departures from that figure:
# its lines run between the middles of the end pads, and its body
# capacitance raises the figure at 2.6 GHz by up to 0.2 % (large), so it
# reads from 4.4 % below (small) to 0.2 % above (large) Grover's figure. The
# met3 shield carries no current in the figure or in the bench, so both
# overstate the inductance.
# vco: 0.07762 nH, small: 0.013444 nH, large: 0.19623 nH
return {
    vco   {length 100 width 10 spacing 10 r_max 0.75 c_max 1090 cc_max 10 l_max 0.0816 axis x=0 ring none}
    small {length 20 width 2 spacing 2 r_max 0.75 c_max 380 cc_max 41 l_max 0.0142 axis x=0 ring none}
    large {length 300 width 15 spacing 5 r_max 1.5 c_max 1560 cc_max 19 l_max 0.207 axis x=0 ring none}
}
