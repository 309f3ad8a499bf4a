# Tank targets of tilco_vco, read by design/resonance.tcl and design/trade.tcl.
# Frequencies in GHz, inductances in nH, capacitances in fF, resistances in
# ohm, every value differential.
#
# bands: the windows of the specification (Binding rows, frequency cover),
# the mode of the triple-mode paper and the port that is active.
#
# range_pct: the top and bottom of every band's range at tt, either side of
# its centre. The window takes 3.1 % (low), 1.9 % (mid) and 1.3 % (high) of
# it, margin_pct 1 %, and the rest, 4.9 % at least, is the corner spread: the
# MIM unit moves by +14.1 % at ss and -13.0 % at ff (tilco_mimarray_vco), so
# the fixed and bank capacitors alone would move a band by about -6 and +7 %.
# At ss and ff the range must still reach each window edge and the margin.
#
# margin_pct: the model error allowed beyond each window edge, the 1 % that
# a vco.toml row allows between a tank testbench and this prediction.
#
# lsb_pct and varactor_lsb: 15 steps of 1.2 % of frequency span the 18 % of
# the range, and the varactor spans 1.5 LSB so that adjacent codes overlap.
#
# mid_l_nh: the inductance that the mid mode sees, (L_AA L_BB - M^2) / (L_AA
# + L_BB - 2M). The mid band must hold 0.9 V within 4 mW, a tank of about
# 110 ohm at its highest-power code (architecture, Risks). At a modal Q of
# 6.5 the spiral alone is Q w L, 206 ohm at 2.2 nH and 2.29 GHz, which leaves
# the bank, varactor, S_Z and links about 4.2 mS. More inductance raises
# the tank in proportion, but takes capacitance from ports that the mode
# switches already crowd. 2.2 nH with M at 0.9 nH gives the least power on
# the trade's grid of mid inductance and M, 3.83 mW, with C1 and C2 above
# their reserve.
#
# mid_q_tt: the modal Q of the mid mode at tt that the power estimate
# assumes, which the spiral's row spiral_q_mid_vco_tt holds.
#
# m_nh: the mutual inductance of the port matrix. With M = 0 the bands close
# at L_AA / L_BB = 2.95, and a positive M, a trunk that both ports share with
# aiding currents, moves capacitance from port A to port B, where the high
# band is shortest of it, but asks for a wider S_X, whose off capacitance
# takes it back. 0.9 nH, the architecture's starting point, gives the least
# power at 2.2 nH (design/trade.tcl, the lever of mid inductance and M).
#
# amplitude_v, power_mw and tank_ohm: the amplitude that the loss budget
# aims at, the power row of the specification and the mid tank that holds
# that amplitude within it (architecture, Risks), which scales the power of
# any other tank resistance.
#
# banks, varactors and cores: the cells on each port. Port B has about half
# the capacitance of port A, so it takes the small bank and varactor sets.
# Two cores of tilco_xpair_vco sit on each port. Their gates are taken at
# gate_v, a starting point of the bias network, with the drains at vdd_v.
#
# link: each S_Z link, a met4 pair of the cross-section of tilco_route_vco,
# about 300 um long with today's port positions (architecture, Floorplan).
# S_Z sits beside port B in the strip outside the ring, so the links hang on
# port A, whose capacitance is the larger.
#
# switches and switch_kind: the tilco_modesw sets of each mode switch, sized
# by design/trade.tcl, and whether each sits on the substrate (plain) or in
# an isolated p-well.
#
# reserve_ff: the capacitance that C1 and C2 keep at every corner for the
# wiring from the cells to the ports, which the parasitic table does not
# hold until tilco_vco is extracted.
#
# branch_q: the branch Q of tilco_spiral_vco at 2.6 GHz and tt in its
# earlier drawing (run at 0bc90ca), which the lumped four-port of the sweep
# still uses. The redrawn spiral's trunk is a stub, so its own branches do
# not map onto the star.
return {
    bands {
        low  {mode 1 port a window {1.55 1.65} centre 1.6}
        mid  {mode 3 port ab window {2.55 2.65} centre 2.6}
        high {mode 2 port b window {3.85 3.95} centre 3.9}
    }
    range_pct 9
    margin_pct 1
    lsb_pct 1.2
    varactor_lsb 1.5
    mid_l_nh 2.2
    mid_q_tt 6.5
    m_nh 0.9
    amplitude_v 0.9
    power_mw 4
    tank_ohm 110
    banks {a tilco_mimbank_vco b tilco_mimbank_small}
    varactors {a tilco_varactor_vco b tilco_varactor_small}
    cores {a tilco_xpair_vco b tilco_xpair_vco}
    core_count 2
    vdd_v 0.3
    gate_v 0.6
    link {length 300 width 10 spacing 10}
    switches {sz tank_sz sx tank_sx sy tank_sy}
    switch_kind {sz isolated sx plain sy plain}
    reserve_ff 50
    branch_q {a 8.10 b 10.88 v 9.68}
}
