Tank design
===========

The tank of tilco_vco is designed from the port matrix of the spiral. With the supply pad grounded the
spiral is a two-port with self inductances L_AA and L_BB and a mutual inductance M, and each mode sees
one combination of them:

.. list-table::
   :header-rows: 1

   * - Mode
     - Band
     - Switch on
     - Port sees
     - Inductance
   * - 1
     - low, 1.55 to 1.65 GHz
     - S_X across port B
     - port A with C1
     - L_AA - M^2 / L_BB
   * - 3
     - mid, 2.55 to 2.65 GHz
     - S_Z from A to B
     - both ports with C1 + C2
     - (L_AA L_BB - M^2) / (L_AA + L_BB - 2M)
   * - 2
     - high, 3.85 to 3.95 GHz
     - S_Y across port A
     - port B with C2
     - L_BB - M^2 / L_AA

These are the three resonance equations of the triple-mode paper (section II.A) with the paper's L1
and L1 parallel L2 replaced by the modal inductances. The design code in design/ chooses the mid mode's
inductance and M, solves the equations for L_AA, L_BB, C1 and C2 with the parasitics of every mode and
corner, and sizes the three mode switches against the mid-band power and the capacitance that the
switches leave for C1 and C2. Every value is differential.

The design code is Tcl in design/. ``make`` runs ``design/resonance.tcl`` on ``design/targets.tcl`` and the
committed parasitic table ``design/parasitics.tcl`` and writes build/design/tank.tcl,
build/design/matrix.tcl, build/design/prediction.tcl and the report build/design/resonance.txt.
``make parasitics`` runs the library sign-off and records the table from it, and ``make trade`` runs the
mode-switch trade of ``design/trade.tcl``. CI runs neither.

Port matrix of the drawn spiral
-------------------------------

``benches/spiral.tcl`` measures the port matrix of every star set at each band, and each mode at its own
band in a copy whose ports are wired as the mode switches wire them (doc/primitives.rst, spiral). The
vco set is drawn to the target below, with both windings aiding each other (design review B6). The
figures come from ``signoff run signoff/prims.toml`` at commit 702a28f, which ``make parasitics`` ran
and recorded in design/parasitics.tcl.

.. list-table::
   :header-rows: 1

   * - Cell
     - Band (GHz)
     - L_AA (nH)
     - L_BB (nH)
     - M (nH)
   * - tilco_spiral_vco
     - 1.6 / 2.6 / 3.9
     - 8.380 / 9.995 / 15.06
     - 2.266 / 2.360 / 2.603
     - 0.916 / 1.145 / 1.893

.. list-table::
   :header-rows: 1

   * - Mode
     - L at its band (nH)
     - Target (nH)
     - Q tt / ss / ff
   * - low, 1.6 GHz
     - 8.016
     - 8.008
     - 6.19 / 4.03 / 9.76
   * - mid, 2.6 GHz
     - 2.214
     - 2.200
     - 8.58 / 5.74 / 12.88
   * - high, 3.9 GHz
     - 2.365
     - 2.378
     - 9.87 / 6.60 / 14.83

Each mode lies within 0.6 % of the design code's modal inductance, and the mid mode's Q of 8.58 at tt
is above the 6.5 that the power estimate assumes. The port matrix itself is not flat. L_AA rises from
8.38 to 15.06 nH between the low and high bands, because with port B open the B winding's own
resonance hangs on the common node, and M rises with it. No mode sees those figures, and the modes
move by less than 1 % between their bands and the target.

With C1 and C2 chosen for the drawn spiral's own modes, which hold its capacitance, and every other
load of the table, the tank needs C1 298.9 fF and C2 126.2 fF (tt the worst corner for both), and the
three ranges reach every window at every corner with the margin (``resonance.txt``, ``make`` at commit
1121511):

.. list-table::
   :header-rows: 1

   * - Band
     - tt: top / bottom (GHz)
     - ss
     - ff
   * - low
     - 1.7440 / 1.3988
     - 1.7034 / 1.3837
     - 1.7827 / 1.4082
   * - mid
     - 2.8150 / 2.2346
     - 2.7551 / 2.2124
     - 2.8742 / 2.2479
   * - high
     - 4.2510 / 3.5845
     - 4.1412 / 3.5210
     - 4.3535 / 3.6288

The test ``design_drawn_fit_reaches_every_band`` holds this. It takes each mode's inductance at the
centre of its band across the whole range, so it leaves out the rise of the inductance towards the top
of a range. The target solution instead takes the spiral's capacitance from the port matrix between 1.6
and 3.9 GHz (106.0 fF at port A and 114.2 fF at port B at tt), with the other port open. At port B that
holds the A winding's resonance, which the high mode shorts, so the target solution keeps only 8.7 fF
for C2, below the 50 fF reserve, while the drawn spiral's own modes leave 126.2 fF. Until the tank
testbenches of tilco_vco decide between the two, the drawn-spiral figures stand for the band cover and
the target solution for the switch trade. The mid mode of C1 and C2 that place the low and high modes
with no other load lies at 2.430 GHz (test ``design_drawn_mid_near_2g43``); the spiral before the
redraw put it at 3.097 GHz.

Targets
-------

``design/targets.tcl`` holds the band windows of the specification and the free choices, each with its
reason in the file.

.. list-table::
   :header-rows: 1

   * - Choice
     - Value
     - Reason
   * - range
     - 9 % either side of each centre at tt
     - the window (3.1 % low, 1.9 % mid, 1.3 % high), 1 % of margin and the corner spread of the MIM
       (+14.1 % at ss, -13.0 % at ff)
   * - margin
     - 1 % beyond each window edge at ss and ff
     - the error that a vco.toml row allows between a tank testbench and this prediction
   * - LSB, varactor span
     - 1.2 % of frequency, 1.5 LSB
     - 15 steps span the 18 % range, and adjacent codes overlap
   * - mid inductance
     - 2.2 nH
     - the least mid-band power on the trade's grid whose C1 and C2 keep their reserve (Trade)
   * - M
     - 0.9 nH
     - the same, and the architecture's starting point
   * - modal Q of the mid mode
     - 6.5 at tt
     - the power estimate assumes it, and the redrawn spiral reaches 8.58
   * - amplitude, power
     - 0.9 V, 4 mW, with 110 ohm of mid tank at that power
     - architecture, Risks
   * - banks, varactors, cores
     - port A: tilco_mimbank_vco, tilco_varactor_vco; port B: tilco_mimbank_small,
       tilco_varactor_small; two tilco_xpair_vco cores on each port
     - port B holds about half the capacitance of port A
   * - core bias
     - drains at 0.3 V, gates at 0.6 V
     - starting point of the gate network
   * - link
     - 300 um of a met4 pair, 10 um lines 10 um apart over a met3 shield, on port A
     - the port positions of today's floorplan, with S_Z placed beside port B
   * - reserve
     - 50 fF in C1 and C2 at every corner
     - wiring from the cells to the ports, which the table does not hold yet

Parasitics
----------

``design/parasitics.tcl`` holds the figures that the library's benches printed in the sign-off run
named in it, and the figures of small decks that ``design/record.tcl`` runs on the netlists that run
extracted. The committed table comes from ``signoff run signoff/prims.toml`` at commit 4a5ce93, run and recorded
by ``make parasitics``.

.. list-table::
   :header-rows: 1

   * - Part
     - Figures
     - Source
   * - mode switch, each tilco_modesw set
     - on-resistance times width at the bench's bias and at the tank's level (source at 0.3 V, drain
       10 mV above), off capacitance per um (the larger of drain and source), on capacitance per um
     - benches/ron.tcl, and an op and AC deck with gate at 1.8 V on the rc netlist
   * - banks
     - differential C at codes 0 and 15, Q at both
     - benches/bank.tcl (rc)
   * - varactors
     - C at vtune 0, 0.9 and 1.8 V, least Q
     - benches/var.tcl
   * - cores
     - differential C of one tilco_xpair_vco, gates coupled to the opposite drains
     - AC deck on the rc netlist, drains at 0.3 V, gates at 0.6 V; an estimate until tilco_vco is
       extracted
   * - links
     - C per um and R per mm of tilco_route_vco
     - benches/route.tcl
   * - fixed capacitors
     - MIM unit at each corner, which scales C1 and C2
     - benches/cap.tcl
   * - spiral
     - port matrix and modes at each band, and its own capacitance at each port
     - benches/spiral.tcl

The table also lists the loads of each port in each mode. A mode switch puts its off capacitance on each
tank node, half of it differentially. An off S_Z in the low and high modes has its far terminal on the
shorted port, and the joined sources of S_X and S_Y are a virtual ground. An S_Z that is on joins the
ports, so half its on capacitance counts on each. The on-resistance at the tank's level is 17 to 20 %
above the signed-off figure at 0 V, by the body effect of the source at 0.3 V. With the chosen switches
at the top of each range (code 0, varactor at its least capacitance), the loads in fF are:

.. list-table::
   :header-rows: 1

   * - Mode, port
     - Bank
     - Varactor
     - Cores
     - S_X / S_Y
     - S_Z
     - Link
     - Spiral
     - Total tt / ss / ff
   * - low, A
     - 162.7
     - 197.4
     - 64.9
     - 31.2 (S_Y off)
     - 131.4 (off)
     - 152.5
     - 109.8
     - 849.8 / 855.1 / 845.3
   * - mid, A
     - 162.7
     - 197.4
     - 64.9
     - 31.2 (S_Y off)
     - 15.1 (on)
     - 152.5
     - 109.8
     - 733.6 / 728.5 / 736.7
   * - mid, B
     - 99.3
     - 125.4
     - 64.9
     - 45.6 (S_X off)
     - 15.1 (on)
     -
     - 64.5
     - 414.8 / 410.0 / 416.2
   * - high, B
     - 99.3
     - 125.4
     - 64.9
     - 45.6 (S_X off)
     - 131.4 (off)
     -
     - 64.5
     - 531.0 / 536.7 / 524.8

The figures in the table are at tt. The spiral's own capacitance is left out when the code runs on a
drawn spiral's measured matrix, which already holds it.

Resonance
---------

``design/resonance.tcl`` solves the three equations at the top of each band's range, with the bank at
code 0 and the varactor at its least capacitance, where the fixed capacitors are smallest. The top must
reach the centre plus the range at tt and the window's top edge plus the margin at ss and ff. For a
trial L_AA, L_BB follows from the chosen mid inductance and M, C1 is the capacitance that the low mode
may hold at the top of its range less the loads of port A, and C2 the same for the high mode at port B.
Each is the least over the corners, referred to its tt value through the MIM corner, so the worst corner
sets it. The mid mode joins both ports through the links, and its frequency is the in-phase root of
det(inverse(L) + G_link - w^2 C) = 0, which without links is 1 / sqrt(L_mid (C_A + C_B)). L_AA is
scanned upward over 400 steps until the top of the mid range first reaches its requirement at its worst
corner, and then bisected 80 times. Without parasitics and links the solve gives the paper's equations:
with M = 0 the ratio L_AA / L_BB is (1/f3^2 - 1/f1^2) / (1/f2^2 - 1/f3^2) = 2.95, and every f0 agrees with
the equations by hand to 0.1 % (tests ``design_solve_m0_ratio``, ``design_solve_m0_f0_hand`` and
``design_solve_m09_f0_hand``).

The target matrix of the vco spiral, written to build/design/matrix.tcl, and the tank (``make`` at
commit 9d78988 on the table of 4a5ce93):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - L_AA, L_BB, M
     - 8.335, 2.476, 0.900 nH
   * - modes low, mid, high
     - 8.008, 2.200, 2.378 nH
   * - star Ls_a, Ls_b, Ls_v
     - 7.435, 1.576, 0.900 nH
   * - C1, C2 (tt value of the MIM)
     - 190.1 fF, 58.4 fF, both set at tt
   * - link
     - 0.245 nH loop, 1.383 ohm a line at tt
   * - bank LSB for 1.2 % steps at the centres
     - port A 32.2 fF, port B 17.2 fF

The matrix lies near the architecture's starting point (L_AA 8.45, L_BB 1.79 and M 0.90 nH), with a
larger L_BB, because the mid mode takes 2.2 nH in place of 1.70 nH. The capacitance left for each fixed
capacitor at the top of its range, at the corner and referred to the tt value of the MIM:

.. list-table::
   :header-rows: 1

   * - Band
     - tt (fF)
     - ss (fF)
     - ff (fF)
   * - low, C1
     - 190.1
     - 283.8 (248.6)
     - 293.7 (337.4)
   * - high, C2
     - 58.4
     - 132.5 (116.1)
     - 144.4 (165.9)

Both capacitors stay above the reserve of 50 fF at every corner, and no band is short. tt sets both,
because the top of the range must reach 9 % above the centre there and only the window's edge plus 1 %
at ss and ff. C2 is the tighter of the two. Of the 531 fF on port B at the top of the high range at tt,
the off S_Z takes 131 fF, the bank and varactor at their least 225 fF and the cores 65 fF.

The prediction in build/design/prediction.tcl holds f0 of every mode, code 0 to 15, corner and vtune
end. The top of each range at code 0 and the bottom at code 15, over both vtune ends, reach every window
with its margin at every corner:

.. list-table::
   :header-rows: 1

   * - Band
     - Top tt / ss / ff (GHz)
     - Bottom tt / ss / ff (GHz)
   * - low
     - 1.744 / 1.718 / 1.769
     - 1.399 / 1.391 / 1.402
   * - mid
     - 2.834 / 2.808 / 2.863
     - 2.249 / 2.244 / 2.249
   * - high
     - 4.251 / 4.202 / 4.302
     - 3.582 / 3.554 / 3.596

The bottoms lie 10 to 14 % below the centres, beyond what the range asks, because the banks were sized
for the starting point. tilco_mimbank_vco steps 29.7 fF and tilco_mimbank_small 12.3 fF against the
32.2 and 17.2 fF that 1.2 % steps ask for, and their fixed capacitance at code 0 (162.7 and 99.3 fF at
tt) is what takes the room at the top. Banks sized to the tank's LSB with less fixed capacitance would
return capacitance to C1 and C2, which is the bank's next step.

Mid-band power
--------------

S_Z carries the difference of the reactive currents of the two ports in the mid mode. At the code of
the highest power, code 15 with the most varactor capacitance, and 0.9 V of differential amplitude at
tt, the current through S_Z is 13.9 mA at 2.249 GHz. With the on-resistance at the tank's level, the
tank's conductance is the spiral at the assumed modal Q, the banks and varactors at their Q, and I^2 R of
S_Z and of the two links referred to the amplitude:

.. list-table::
   :header-rows: 1

   * - Part
     - Figure
   * - S_Z, 3.48 ohm a device
     - 0.669 mW
   * - links, 1.38 ohm a line
     - 0.266 mW
   * - mid tank
     - 114.9 ohm
   * - power, scaled from 4 mW at 110 ohm
     - 3.83 mW

The test ``design_sz_share_review`` repeats the review's figure of 0.24 mW per ohm of each device in
the M = 0 tank, and ``design_sz_power_hand`` holds the S_Z power against I^2 R by hand. The estimate
rests on a modal Q of 6.5 at tt, which the redrawn spiral exceeds (8.58 at tt, 5.74 at ss), and on the class-D scaling of the
architecture, and it leaves out the cores and the tail switches.

Mode-switch sweep
-----------------

``design/ronsweep.tcl`` runs an AC analysis of the passive four-port from 0.5 to 8 GHz at 2500 points a
decade, with the on-resistance of one mode's switch stepped from 0.1 ohm to 100 kohm a device, 10 steps
a decade. The four-port is the lumped star of the target matrix (Ls_a, Ls_b and Ls_v with no coupling)
with each branch's resistance from the branch Q of the earlier drawing at 2.6 GHz (a 8.10, b 10.88,
v 9.68, run at 0bc90ca), the port totals of each mode at code 8 and the middle of vtune at tt,
and the links. The other switches are off and their capacitance is in the port totals. For each
resistance it counts the phase zero-crossings of the driving-point impedance on every active port, and
in the mid mode also with both ports driven in phase, and gives the crossing nearest the peak of |Z| and
that peak. Every sign change counts, a series resonance included, as the single rows of vco.toml count
them.

The stability limit is the largest resistance that leaves exactly one crossing on every active port,
bisected 20 times between grid points. The sizing limit is the largest that keeps the crossing within
0.5 % and the peak within 12 % of the values at 0.1 ohm. The paper's 50 ohm (triple-mode paper, section
II.B) is printed beside them and used for nothing else. On the chosen tank (``make trade`` at commit
9d78988), per device:

.. list-table::
   :header-rows: 1

   * - Mode, switch
     - Stability limit
     - Sizing limit
     - Drawn switch at tt, tank level
   * - low, S_X
     - no limit up to 100 kohm
     - 4.76 ohm
     - 15.5 ohm (90 um)
   * - mid, S_Z
     - 143.2 ohm
     - 1.32 ohm
     - 3.48 ohm (400 um, isolated)
   * - high, S_Y
     - no limit up to 100 kohm
     - no limit up to 100 kohm
     - 23.5 ohm (60 um)

.. list-table::
   :header-rows: 1

   * - Mode
     - Port
     - Crossing at 0.1 / 1 / 3.98 / 10 ohm (GHz)
     - Peak at the same (ohm)
     - At the paper's 50 ohm
   * - low
     - A
     - 1.5017 / 1.5006 / 1.4956 / 1.4849
     - 381.8 / 376.5 / 362.8 / 350.4
     - 1.4671 GHz, 362.6 ohm, 1 crossing
   * - mid
     - A
     - 2.4554 / 2.4486 / 2.4194 / 2.3282
     - 298.7 / 272.4 / 213.4 / 155.3
     - 1.6701 GHz, 121.5 ohm, 1 crossing
   * - mid
     - B
     - 2.4673 / 2.4703 / 2.4849 / 2.5384
     - 267.0 / 242.8 / 187.7 / 132.0
     - 3.7649 GHz, 89.5 ohm, 1 crossing
   * - mid
     - A and B in phase
     - 2.4607 / 2.4586 / 2.4504 / 2.4279
     - 281.9 / 256.1 / 196.8 / 135.2
     - 2.0333 GHz, 54.5 ohm, 1 crossing
   * - high
     - B
     - 3.8487 / 3.8487 / 3.8489 / 3.8511
     - 887.4 / 882.5 / 867.3 / 846.7
     - 3.8600 GHz, 851.3 ohm, 1 crossing

S_X and S_Y keep one crossing at every resistance, as finding R1 of the review found for the starting
tank. Above 143 ohm the in-phase drive of the mid mode gains two more crossings, the low and high modes
of the joined tank, and from 1 kohm up it peaks at 4.2 GHz. At the paper's 50 ohm the mid mode has left
its band (2.03 GHz for the in-phase drive), so the paper's 50 ohm would not place the mid band in this
tank. On the architecture's starting tank the same sweep gives 2.5642, 2.5443, 2.3333 and
1.6089 GHz at port A for 1, 5, 25 and 100 ohm of differential S_Z, against 2.57, 2.55, 2.35 and 1.63 GHz
in the architecture's table, which took its loss another way (tests/test_ronsweep.tcl).

The sizing limits are not kept. S_Z at its sizing limit of 1.32 ohm would need about 1060 um, whose
off capacitance (0.66 fF per um on each terminal) would put about 220 fF more on port B in the high
mode, where 58 fF are left. S_X at 4.76 ohm would need about 300 um. The capacitance budget and the power row decide
instead, as the architecture asks. At the chosen S_Z (3.48 ohm at tt) the crossing of port A driven
alone moves down by 1.25 % and that of port B up by 0.7 %, against the 0.5 % of the sizing limit, while
the in-phase crossing, the mid mode with all four cores on, moves down by 0.36 %. The prediction of f0
takes ideal switches, so the f0_err rows of the tank testbenches must take the in-phase crossing, or the
prediction must take the switch resistance, before they can hold 1 %.

Trade
-----

``design/trade.tcl`` sizes the three switches together. For the chosen mid inductance and M it solves
the tank, sweeps it, and sizes S_X and S_Y from the sweep: the least width that keeps the resistance at
ss within the sizing limit and half the stability limit, no narrower than 60 um (12 fingers, the least
that tilco_modesw draws), and narrowed where the capacitance left for the other band's capacitor falls
below the reserve. It then solves the tank for every width of S_Z and takes the one of least mid-band
power whose C1 and C2 keep the reserve at every corner and whose resistance at ss stays within half the
stability limit. Two passes of sweep and sizing are run, each on the tank the last one chose. The
resistances are at the tank's level, the share is that of S_Z in the conductance of the mid tank, and
the shift is the largest crossing shift of the mid mode over its ports, from the sweep. Capacitances are
the least over the corners, referred to the tt value of the MIM. All figures come from ``make trade`` at
commit 9d78988 (build/trade/trade.txt).

.. list-table::
   :header-rows: 1

   * - S_Z (um)
     - R tt / ss (ohm)
     - P S_Z (mW)
     - Share (%)
     - P links (mW)
     - Shift (%)
     - C1 (fF)
     - C2 (fF)
     - Tank (ohm)
     - Power (mW)
   * - 200
     - 6.96 / 8.92
     - 1.308
     - 31.5
     - 0.260
     - 3.12
     - 135.6
     - 131.5
     - 97.4
     - 4.52
   * - 300
     - 4.64 / 5.94
     - 0.882
     - 23.6
     - 0.263
     - 1.80
     - 162.8
     - 95.0
     - 108.4
     - 4.06
   * - 400 (chosen)
     - 3.48 / 4.46
     - 0.669
     - 19.0
     - 0.266
     - 1.25
     - 190.1
     - 58.4
     - 114.9
     - 3.83
   * - 500
     - 2.80 / 3.58
     - 0.544
     - 16.0
     - 0.269
     - 0.95
     - 219.0
     - 21.9
     - 119.1
     - 3.70
   * - 600
     - 2.34 / 2.99
     - 0.453
     - 13.7
     - 0.268
     - 0.76
     - 234.8
     - -13.7
     - 122.4
     - 3.60
   * - 1000
     - 1.42 / 1.81
     - 0.249
     - 8.1
     - 0.242
     - 0.42
     - 219.0
     - -151.0
     - 131.5
     - 3.35
   * - 1600
     - 0.90 / 1.14
     - 0.133
     - 4.6
     - 0.206
     - 0.24
     - 199.5
     - -357.2
     - 138.4
     - 3.18

S_X is 90 um and S_Y 60 um in every row. Each ohm of each S_Z device costs about 0.19 mW at 0.9 V here,
against the review's 0.24 mW for a tank without parasitics, because the parasitics on port B raise its
share of the mid current. A wider S_Z lowers the power, but its off capacitance loads port B in the high
mode, and from 500 um C2 falls below its reserve, from 600 um below zero. The power row and C2 together
give 400 um. The sizing limit of 1.32 ohm would need about 1060 um and is missed.

The chosen switches and their signed-off figures (``signoff run signoff/prims.toml`` at commit 4a5ce93,
with parasitics "rc"):

.. list-table::
   :header-rows: 1

   * - Switch
     - Cell
     - Width (um)
     - On-resistance tt / ss / ff at 0 V (ohm)
     - At the tank's level, tt (ohm)
     - Off, drain / source, tt (fF)
   * - S_Z
     - tilco_modesw_tank_sz (isolated)
     - 400
     - 2.963 / 3.695 / 2.360
     - 3.48
     - 262.4 / 262.7
   * - S_X
     - tilco_modesw_tank_sx
     - 90
     - 13.22 / 16.48 / 10.53
     - 15.5
     - 88.2 / 91.2
   * - S_Y
     - tilco_modesw_tank_sy
     - 60
     - 20.07 / 24.97 / 16.02
     - 23.5
     - 59.2 / 62.4

The isolated S_Z has 0.11 fF per um of on capacitance against 1.81 fF for a switch on the substrate,
because its gate and body float at the tank's frequencies, and 32 % less off capacitance. It keeps the
full height of its resistor column, so it takes 4547 um2 against about 790 um2 for a substrate switch of
the same width (tilco_modesw_sxy), which the floorplan must find room for.

Levers
------

Each lever is solved, swept and sized as the chosen tank is, with every other choice as chosen.

.. list-table::
   :header-rows: 1

   * - Mid inductance (nH)
     - M (nH)
     - S_Z / S_X / S_Y (um)
     - C1 / C2 (fF)
     - Tank (ohm)
     - Power (mW)
   * - 1.5
     - 0 / 0.45 / 0.9
     - 600/60/60, 600/274/60, 600/739/71
     - 828.9/59.5, 660.2/117.6, 482.6/60.7
     - 92.0, 88.1, 84.1
     - 4.78, 5.00, 5.23
   * - 1.8
     - 0 / 0.45 / 0.9
     - 300/60/60, 500/151/60, 400/443/60
     - 509.3/71.7, 465.1/51.2, 316.4/62.9
     - 97.0, 102.3, 94.2
     - 4.54, 4.30, 4.67
   * - 2.0
     - 0 / 0.45 / 0.9
     - 200/60/60, 400/67/60, 400/236/60
     - 366.6/56.3, 345.8/52.7, 248.6/64.8
     - 97.2, 109.0, 104.7
     - 4.53, 4.04, 4.20
   * - 2.2
     - 0 / 0.45 / 0.9
     - 200/60/60, 200/60/60, 400/90/60
     - 277.8/7.5, 208.3/75.1, 190.1/58.4
     - 106.7, 102.1, 114.9
     - 4.12, 4.31, 3.83

At 2.2 nH and M = 0 no width keeps C2's reserve (7.5 fF). More mid inductance raises the tank, and a
larger M moves capacitance from port A to port B but asks a wider S_X, because the low mode then couples
the resistance of S_X into port A. S_X sits at the least width at M = 0 and is 90 um at 0.9 nH, where
its sizing limit is 4.76 ohm. Runs outside the grid with ``design/trade.tcl``'s procedures gave 3.61 mW at 2.4 nH and
M = 1.2 nH with C1 and C2 of 92.9 and 54.3 fF, and 3.92 mW at 2.2 nH and 1.2 nH. They were not taken,
because C1 falls below 100 fF and L_AA rises to 9.4 nH, which the spiral must still be drawn to.

.. list-table::
   :header-rows: 1

   * - Lever at the chosen sizes
     - C1 / C2 (fF)
     - P links (mW)
     - Power (mW)
   * - link 300 um, 10 um lines (chosen)
     - 190.1 / 58.4
     - 0.266
     - 3.83
   * - link 300 um, 20 um lines
     - 64.9 / 58.1
     - 0.134
     - 3.69
   * - link 110 um, 10 um lines (A winding ending at the top of the hollow)
     - 311.7 / 56.8
     - 0.103
     - 3.69
   * - every switch on the substrate
     - no tank
     -
     -
   * - S_Z isolated (chosen)
     - 190.1 / 58.4
     - 0.266
     - 3.83
   * - every switch isolated (S_X 129 um)
     - 201.7 / 61.6
     - 0.266
     - 3.83

Link lines of 20 um halve the links' loss, 0.13 mW, but put 125 fF more on port A over the shield and
leave C1 at 64.9 fF, close to its reserve. A link of 110 um, from an A winding that ends at the top of
the hollow, saves 0.16 mW and returns 120 fF to C1, and is the floorplan's lever. With every switch
on the substrate, the on capacitance of S_Z in the mid mode leaves no matrix that places the mid band at
this inductance, so the isolated S_Z is taken. Isolating S_X and S_Y as well gains 3 fF of C2 for the
area of two more resistor columns, and is not taken.

Limits of the design code
-------------------------

- The mid-band power assumes a modal Q of 6.5 at tt and the architecture's scaling of 4 mW at 110 ohm,
  and leaves out the cores and tail switches. The estimate of 3.83 mW holds 4 % of margin.
- The core capacitance is an estimate at a stated bias, small-signal, with ideal coupling capacitors.
- The links' inductance leaves out the shield's eddy currents, which lower it by up to about 2 times
  (doc/primitives.rst, route), and their resistance takes no skin factor.
- The wiring from the cells to the ports is not in the table. The reserve of 50 fF in C1 and C2 stands
  for it until tilco_vco is extracted.
- The ronsweep tank uses the lumped star of the target matrix, with no couplings and a fixed series
  resistance from the branch Q of the earlier drawing at 2.6 GHz. The redrawn spiral's modes reach Q
  6.19, 8.58 and 9.87 at tt, and its trunk is a stub, so the star's branches no longer stand for it. The
  sweep has not been run on the redrawn spiral's own model.
- The off capacitance of the isolated S_Z is about 3 to 4 % optimistic, because Magic extracts the
  p-well to deep n-well junction as a linear capacitor (doc/primitives.rst, modesw).
