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
return {
    vco   {length 100 width 10 spacing 10 r_max 0.75 c_max 1090 cc_max 10 axis x=0 ring none}
    small {length 20 width 2 spacing 2 r_max 0.75 c_max 380 cc_max 41 axis x=0 ring none}
    large {length 300 width 15 spacing 5 r_max 1.5 c_max 1560 cc_max 19 axis x=0 ring none}
}
