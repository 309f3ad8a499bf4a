Design review
=============

The table below records every finding against the tilco_vco plan. Each row gives the failing case, its
severity, the change made to the design and the test or run that must cover it. Rows R1 to R10 are the
findings of the Design review of the Tilco architecture, and their severities are the ones given there.
Rows S1 to S3 come from a second review of the plan, filed as an issue and done by reading only. Their
figures were recomputed from the stated values and were not simulated. Rows B1, B4 and B6 are findings of
the second round of the Design review of the Tilco architecture, on the block plan, that the design code
covers. Rows L1 and up are found while building the library.

The library holds the core primitives (xpair, tailsw, modesw), the guard rings, the bias networks, the
MIM array, the MIM bank, the varactor pairs, the shielded routes and the spiral with its lumped model. Their sign-off covers DRC, LVS,
extraction and LEF, the mirror-symmetry check runs on every cell with an axis and the guard-ring check on
every cell with a ring.
R5, R9 and the L rows that name library rows or tests are covered at the library level. Every other row waits for a part that is
not built yet and names the row of the pending list that keeps it open.

S1 and S2 are rated major because a core that stays dead at a listed code or at a corner crossing fails
the block while every binding row passes. S3 is rated major because the missing inductance moves the
high band by more than twice the 1 % allowed between the tank testbench and the design prediction, and no
simulation can show it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - The crossing sweep found no limit. In the starting tank (La = Lk = 16 nH, Lb = 1.9 nH, Q 10) the
       active port in modes 1 and 2 keeps one phase zero-crossing from 1 ohm to 100 kohm, and mode 3
       keeps one per port up to several hundred ohm. Sizing a switch to half the limit had no basis,
       and no single row could fail.
     - blocker
     - ronsweep reports the crossing count per port (and for in-phase drive in mode 3) with the crossing
       frequency and peak impedance, and prints "no limit up to 100 kohm" where there is none. Each
       switch keeps its resistance within half the stability limit, and the sizing limit (crossing
       within 0.5 %, peak impedance within 12 % of the zero-resistance tank) is reported where the
       capacitance and the power row size it instead (B1).
     - ``design/ronsweep.tcl`` and its tests in tests/test_ronsweep.tcl: a lumped tank with a second
       crossing above a known resistance (limit 2424 ohm against 2388 ohm by hand), one with none
       (``no limit up to 100 kohm``), the smaller limit over the ports in both orders, a parallel RLC
       against 1/(2 pi sqrt(LC)), and the refusals. The sweep of the chosen tank is recorded in
       doc/tank_design.rst (``make trade`` at commit 9d78988): S_X and S_Y have no stability limit up to
       100 kohm, S_Z has 143.2 ohm a device, set by the in-phase drive of the mid mode. The vco rows
       single_MODE are planned, pending row ``vco:*``.
   * - R2
     - In mode 3 S_Z carries the difference of the reactive currents of the two ports (about 18 mA
       peak). At 25 ohm differential the mid crossing falls to 2.35 GHz and the tank resistance from 260
       to 117 ohm, and cover_mid and power_mid fail. At the paper's 50 ohm the mid mode sits near
       1.9 GHz.
     - blocker
     - S_Z is sized near 2 ohm differential, and its on and off capacitance enters the resonance
       equations of each mode. The planted fault narrows S_Z.
     - Planned: single_mid, cover_mid and power_mid from tank_mid and tune_mid, and the modesw_narrow
       fault, which must fail cover_mid or single_mid. Not covered yet. Pending rows ``vco:*`` and
       ``tilco:fault:modesw_narrow``.
   * - R3
     - The design code needed the parasitics of the tank testbench, which exist only after sign-off,
       while CI runs make on a fresh clone. Without them the low band centres near 1.46 GHz and
       cover_low fails.
     - major
     - A per-mode parasitic table is committed. make parasitics records it outside CI and names the run
       that made it. A vco.toml row holds the f0 of every tank testbench within 1 % of the design
       prediction, so a stale table fails.
     - ``design/parasitics.tcl``, recorded by ``make parasitics`` from ``signoff run
       signoff/prims.toml`` at commit 4a5ce93 and naming that run, and ``design/resonance.tcl``, which
       ``make`` runs on it from a fresh clone (doc/tank_design.rst). Tests ``design_left_low_ss_hand``
       (the capacitance left against a hand sum of the table's parts), ``design_table_*`` (a missing,
       garbled or unreadable table fails). The f0_err_pct rows of the tank testbenches are planned,
       pending row ``vco:*``.
   * - R4
     - The annotator replaced the spiral resistor with its own value and lost the temperature
       coefficient of the PDK. At ss and 125 C the spiral resistance came out 33 % low (Q 8.4 instead of
       6.3), at the corner where start-up is hardest.
     - major
     - The PDK resistor element is kept, with its length scaled by the skin-effect factor, and the
       inductance is placed in series with it.
     - The tests ``annotate_segment_kit_resistance_125c`` and ``annotate_segment_follows_kit_temperature``
       in tests/test_annotate.tcl: an annotated segment at ss and 125 C against the kit's device of the
       same length within 1 %, and its ratio from tt at 27 C against the device's within 1 %. The
       ``spiral_q_*`` rows of signoff/prims.toml hold the Q of every branch at ss.
   * - R5
     - A bank switch drain held at 1.8 V follows the tank swing through the MIM capacitor to about
       2.4 V at code 0, in every mode and corner.
     - major
     - Off drains are held between 0.6 V and 1.1 V. stress_v is the largest voltage between any two
       terminals of a 1.8 V device, varactor gate to well included.
     - In the library: the rows ``hold_low_SET`` and ``hold_high_SET`` of every tilco_mimbank set in
       signoff/prims.toml hold the off drains between 0.6 and 1.1 V at tt, ss and ff (testbench
       ``benches/bank.tcl``). In the block: stress_MODE rows from tune_MODE.stress_v, planned, pending
       row ``vco:*``.
   * - R6
     - At the starting point the mid tank resistance is about 150 ohm at the highest code with an ideal
       S_Z. An amplitude of 1.05 V then costs about 4.05 mW, above the 4 mW limit.
     - major
     - vdd_core is chosen per mode from power at tt and amplitude at ss together, with the amplitude near
       0.9 V at tt. The short branches have a Q of at least 8, and La is as large as the area allows.
     - Planned: power_mid and amp_mid rows. Not covered yet. Pending rows ``tilco:design:resonance`` and
       ``vco:*``.
   * - R7
     - The CI budget rested on the timing of a toy run with the slow model library (5 to 8 s of model
       loading per run).
     - major
     - The sign-off header loads the models in 0.4 s, and a 60 ns ideal-tank transient takes 0.3 s. The
       budget is stated as about 130 core-minutes, and the first extracted start-up run is timed before
       Monte Carlo is enabled.
     - Planned: timing of one extracted start-up run, recorded with the step that builds the start-up
       testbench. Not covered yet. Pending row ``vco:*``.
   * - R8
     - purity_low searched 0.3 to 1.7 times the wanted tone and missed the only competitor of the low
       mode, near 3.9 GHz. A tone between FFT bins read up to 3.9 dB low (a real -27 dBc read
       -30.9 dBc).
     - minor
     - The search covers 0.5 to 8 GHz with the harmonics of the wanted tone excluded, and every other
       tone is summed over two bins either side of its peak.
     - Planned: purity tests in which a -28 dBc tone at half-bin offset must fail and a 3.9 GHz
       competitor in mode 1 must count. Not covered yet. Pending row ``vco:*``.
   * - R9
     - Layout faults written into parameter files were caught by the generator's check, not by DRC or
       LVS. An MSB mis-sized by less than 7 % does not reach 0.5 LSB.
     - minor
     - Layout faults are planted in the draw procedures, after the check procedure, and the MSB is
       mis-sized by a whole unit (7 or 9 units). make test confirms that every patched copy builds.
     - The library faults are [[fault]] entries of signoff/prims.toml, each planted by a patch in
       tests/faults/ in a draw procedure after the check: ``cap_spacing`` (a unit 0.8 um from the next,
       caught by DRC of tilco_mimarray_vco), ``bank_unit_short`` (LVS of tilco_mimbank_vco) and
       ``ring_deleted`` (the guard-ring check). tests/test_faults.tcl builds every patched copy. The
       block faults are planned, pending rows ``tilco:fault:xpair_shrunk``, ``tilco:fault:modesw_narrow``
       and ``tilco:fault:msb_missized``.
   * - R10
     - The phase-noise check compared the static linearisation with itself, which cannot catch a factor
       of 2 in Q, and a static point gives neither the amplitude nor the oscillating DC power.
     - minor (stretch)
     - Q comes from the phase slope of the cores-off tank, the noise factor from the operating point,
       and amplitude and power from a short transient. The .noise run keeps the cores below start-up,
       and the correction is stated.
     - Planned: pn_mid testbench test against a hand calculation. Not covered yet. Pending row
       ``vco:*``.
   * - S1
     - A core that cannot start from noise at high codes passes every row. startup_MODE runs one code
       per mode with a free kick size, and tune_MODE starts at code 0 and steps up while oscillating.
       In mid mode the tank is near 200 ohm at code 0 and about 150 ohm at code 15, so start-up needs
       a gm above 10 mS and 13.3 mS. A core with 12 mS of quiescent gm starts at code 0 and its large
       gate swing sustains it up to code 15, so amplitude, cover and purity pass. Enabled at code 15 it
       stays dead. A large kick hides the same fault at any code.
     - major
     - The small-signal loop gain (gm times the tank resistance over 2) must exceed 1 with margin at the
       quiescent point and the worst code, in every mode and at every corner, as a row of its own. The
       start-up kick is limited to a few millivolts, and startup_MODE includes code 15.
     - Planned: the loop-gain row, and startup_MODE at code 15 with a small kick. Not built yet and not
       covered. Pending row ``vco:*``.
   * - S2
     - The slow and cold crossing would be run on the cores-off tank testbench, which passes with a
       dead oscillator. vbias is a fixed voltage, and both ss and -40 C raise the threshold, so the
       cores have less overdrive there than at any sign-off corner.
     - major
     - startup_MODE runs with the cores on and a small kick at every crossing before the corners close.
       If start-up fails, vbias is made to track the threshold and the case is kept as a row.
     - Planned: startup_MODE at every crossing. Not built yet and not covered. Pending row
       ``tilco:corners:crossings``.
   * - S3
     - Tank wiring outside the spiral has no inductance in any simulation. Magic extracts only R and C,
       and the annotator adds inductance only to segments under the resistor markers. A 100 um
       differential route (10 um lines at 20 um pitch) has about 0.08 nH. Against the 1.7 nH of the
       high-band tank the real frequency is about 2.3 % (90 MHz) lower than simulated. In mid mode the
       same length in series with S_Z adds about 1.3 ohm of reactance, close to its 2 ohm sizing.
     - major
     - Every route that carries tank current, the S_Z links included, enters the partial-inductance
       sum, and the annotator adds its inductance and couplings.
     - The route testbench places the partial inductance of each half line and its couplings beside the
       kit's resistor and prints the loop inductance, held by the rows ``route_l_SET`` (tilco_route_vco
       0.0773 nH at tt against 0.0816 nH), and ``model/link.tcl`` gives the design code the inductance
       and resistance of an S_Z link of any path (0.245 nH and 1.38 ohm a line for 300 um at tt). Tests
       ``link_loop_grover_100um`` and ``route_l_matches_grover_vco`` (the 100 um route against Grover's
       formulas by hand within 5 %), ``link_r_sheet_hand`` and ``link_r_kit_tt`` (a link's resistance
       against its sheet resistance). The met3 shield carries no current in the model, which overstates
       the inductance by up to about 2 times (doc/primitives.rst, route). The tank_MODE rows are
       planned, pending row ``vco:*``.

   * - B1
     - The off capacitance of the mode switches leaves the low and high bands little room. tilco_modesw_sz
       (1 ohm a device, 1600 um) has 1.5 pF on each terminal when off, 0.76 pF on each port in the low and
       high modes, and 1.81 fF per um of on capacitance in the mid mode. Sized near 1 ohm, S_Z leaves no
       mid inductance of 1.5 nH or more whose capacitors close.
     - blocker
     - ``design/trade.tcl`` sizes the three switches together from the mid-band power and the
       capacitance left for C1 and C2 at every corner, with a reserve of 50 fF. S_Z is drawn in isolated
       p-wells with gate and body on 100 kohm (tilco_modesw_sz_iso: 32 % less off capacitance at equal
       on-resistance, on capacitance from 1.81 to 0.11 fF per um). The choice: S_Z 400 um isolated
       (tilco_modesw_tank_sz), S_X 90 um, S_Y 60 um, mid inductance 2.2 nH, M 0.9 nH. C1 and C2 are
       190.1 and 58.4 fF at tt, their worst corner, and the mid band is estimated at 3.83 mW. S_Z misses
       its sizing limit (3.48 ohm at tt against 1.32 ohm) and S_X its own (15.5 against 4.76 ohm),
       because the capacitance and the power row decide.
     - Tests ``design_left_low_ss_hand``, ``design_shortfall_one_ff``, ``design_shortfall_reported``,
       ``design_no_shortfall_at_zero``, ``design_least_order_*``, ``design_sz_power_hand``,
       ``design_sz_share_review`` and ``design_trade_*``; rows ``ron_tank_sz``, ``coff_tank_sz``,
       ``ron_tank_sx``, ``ron_tank_sy``, ``ron_sz_iso`` and ``coff_sz_iso`` of signoff/prims.toml; the
       trade in doc/tank_design.rst. tank_low and tank_high at code 0 and ff are planned, pending row
       ``vco:*``.
   * - B4
     - A closed loop in the spiral's field is a shorted turn that neither the extraction nor the lumped
       model sees. On the lumped model at a9153d5, the closed met1 of the vco spiral's guard ring lowered
       Q_b at 2.6 GHz from 10.67 to 9.24. Cutting only the met1 leaves the loop closed through the li
       under the gap, and a check that asks only whether a loop encircles the centre passes closed rings
       set off-centre in the hollow.
     - major
     - The spiral's ring is opened by 2 um at the axis through tap, li, met1 and both contact rows (ring
       kind ``ptap_open``, checked by ``make guardring``). ``checks/loops.py`` follows tap, li and the
       metals through their cuts, finds the least resistive path around every hole and estimates its
       loss from its mutual inductance with the winding currents of each mode (doc/spiral_model.rst,
       Shorted turns). ``make loops`` fails any loop above 1 % of a mode's Q on every spiral and on a
       trial placement of the hollow's primitives, whose worst loop (the varactor's ring) takes 0.69 %
       of the high mode's Q. With the new drawing the closed ring would take 5.6, 4.0 and 0.03 % of the
       low, mid and high modes' Q at tt (run at 656823f).
     - Tests ``closed_met1_ring_fails``, ``met1_cut_over_closed_li_fails``,
       ``closed_met1_ring_180um_off_centre_fails``, ``tap_li_ring_passes``,
       ``closed_met1_ring_40um_in_hollow_passes``, ``formula_against_lumped_model_closed_ring`` (the
       estimate against the lumped model of the closed ring within 10 %), ``closed_ring_*_by_hand``,
       ``mutual_by_partial_sum``, ``loop_just_past_limit_fails``, ``worst_mode_*`` and the refusals in
       tests/test_loops.py; the loop cases of tests/test_loop.tcl; the ``open_*`` cases of
       tests/test_guardring.py; ``make loops`` in CI.
   * - B6
     - The drawn resonator does not realize the three modes. The port matrix of tilco_spiral_vco at
       2.6 GHz and tt is L_AA 6.741, L_BB 0.809 and M -0.012 nH (benches/spiral.tcl on the extraction,
       run at 4a5ce93), because the trunk runs beside the B loop with its current in the opposite
       direction. C1 and C2 that place the low and high bands put the mid mode at 3.097 GHz, where it
       sees 0.720 nH at Q 4.18 (tt) and 2.70 (ss), although every branch row passes.
     - blocker
     - The spiral testbench prints the port matrix of every star at each band and each mode at its own
       band. The design code solves for the matrix from the chosen mid inductance and M and writes the
       target, L_AA 8.335, L_BB 2.476 and M 0.900 nH (modes 8.008, 2.200 and 2.378 nH). The star is
       redrawn so that the current of both windings runs towards the common node in one sense: the A
       winding runs inward from its ports on the outer turn, the B winding runs on 66.4 um further in to
       its ports in the hollow, and the trunk is a stub to the supply pad between them. The separation
       sets M. The vco set's modes are 8.016, 2.214 and 2.365 nH at tt, within 0.6 % of the target, and
       the mid mode's Q is 8.58 at tt and 5.74 at ss (run at 702a28f). With C1 and C2 chosen for its own
       modes, every band reaches its window at every corner. The B side of the tank moves into the hollow,
       117.4 um square, and the A side outside the ring, which the placement view of finding B2 must
       hold.
     - Tests ``star_opposed_m_small``, ``star_aiding_m_positive``, ``star_opposed_mid_small``,
       ``star_aiding_mid_large``, ``star_trunk_sense`` (the old and the new drawing told apart by M, the
       mid mode and k_bv), ``star_*_mode_hand``, ``design_bench_low_mode_hand``,
       ``design_bench_mid_mode_hand`` and ``design_bench_high_mode_hand`` (each mode against the matrix
       by hand to 1 %), ``design_modes_hand``, ``design_starting_point_bands``, ``design_solve_*``,
       ``design_drawn_mid_near_2g43`` and ``design_drawn_fit_reaches_every_band``; the spiral's matrix
       and modal rows in signoff/prims.toml (``spiral_l_low_vco``, ``spiral_l_mid_vco``,
       ``spiral_l_high_vco`` against the design code within 3 %, ``spiral_q_mid_vco_tt`` at 6.5, and
       ``spiral_l_aa_*``, ``spiral_l_bb_*``, ``spiral_m_*``); ``spiral_vco_modes_from_design``, which
       fails when the set's targets and the design code's matrix part.

   * - L1
     - The wiring of the mode switches was not in their on-resistance rows. With Magic's resistance
       extraction (parasitics "rc") the wiring added about 1.07 ohm to each device of tilco_modesw_sz,
       1.9 ohm to tilco_modesw_sxy and 7 ohm to tilco_modesw_small, and every row failed at ss, sz with
       2.007 ohm against 1 ohm. ``make split`` on that layout (commit edb1baf) put 0.56 ohm in the met3
       straps beside the rows, 0.15 ohm in the met2 tracks, 0.25 ohm in licon and 0.05 ohm in
       diffusion. The kit's model already holds 0.12 ohm of the last two through its default nrd and
       nrs, which Magic does not write, so that part is counted twice.
     - major
     - The switches are redrawn with met2 and met3 tracks in every row under a drain plate and a source
       plate of met4 and met5 over each device, fed by via3 from the tracks beneath, so no current runs
       along a strap. Licon and diffusion are a floor of about 320 ohm um that the old width could not
       carry within the target, so each device is sized from 1600 ohm um at ss in place of 1100 and
       is 40 % wider, with 40 % more off capacitance (doc/primitives.rst). The rows stay on the
       resistance extraction, with the twice-counted share in them.
     - Rows ``ron_sz``, ``ron_sxy`` and ``ron_small`` of signoff/prims.toml, each cell extracted with
       parasitics "rc": 0.949, 3.690 and 18.66 ohm at ss in the run at commit 6c1e97a. Tests
       ``ron_matches_gds_sxy`` and ``coff_matches_op_sxy`` (bench against the kit's device) and
       ``split_matches_hand_strap_met3`` and ``split_matches_hand_strap_track`` (extracted met3 share
       against sheet resistance and drawn geometry). The split is recorded by ``make split``.

   * - L2
     - Magic extracts met4 over the met3 plate of a MIM unit, through the capm, as coupling between the
       plates. A lone unit from the kit's generator carries 4.9 % (6 um unit) to 5.5 % (2 um) of its
       model capacitance in this way, and the first array, with met4 bars in every row gap 0.25 um from
       the plates, added 1 to 7 % more.
     - minor
     - The top mesh is a spine down each column and one bar above the active rows, 1.5 um from them,
       with no top-plate metal over a track, which leaves about 1 % of wiring coupling. The coupling
       lies between the plates of one group, so it scales each bit. About 0.2 fF differs between
       neighbouring groups, 1 % of a unit at ff below 4 um, so the array refuses smaller units. The
       extracted netlist keeps the coupling, so the tank simulations see it.
     - The rows ``cmatch_SET`` (drawn units against the PDK device), ``ccouple_SET`` (coupling of a
       unit, at most 12 %) and ``cspread_SET`` (units of every group within 1 %) of the tilco_mimarray
       sets in signoff/prims.toml.

   * - L3
     - With the bank switches scaled by the units of their bit, bit 0 of tilco_mimbank_vco stepped 5 %
       short of its share (ratio error 5.3 % at tt), because every drain carries 9 to 18 fF of fixed
       capacitance in its divider, bus and connector, a larger share of the off capacitance of bit 0.
       DNL stayed at 0.15 LSB.
     - minor
     - The switch fingers are set bit by bit (3, 9, 16 and 32 in the vco bank), which holds every bit
       within 2 % of its units of bit 0 at tt, ss and ff.
     - The rows ``ratio_SET`` and ``dnl_SET`` of the tilco_mimbank sets in signoff/prims.toml.

   * - L4
     - The wiring resistance of the bank was not in its rows, which used the capacitance-only extraction.
       A probe with parasitics "rc" on the layout of commit ec72d19 kept every row of tilco_mimbank_vco but
       failed ratio_small at ss (3.96 %) and ratio_large at every corner (5.3 to 9.5 %). At commit edb1baf
       the Q of tilco_mimbank_vco fell from 64.3 to 19.7 at code 0 and from 26.5 to 5.95 at code 15 at tt.
       ``make split`` on that layout put 12.1 of the 18.6 ohm of differential series resistance at code 0
       in the wiring, 4.8 ohm of it in the li of the gate straps and risers, 1.9 ohm in the met4 bar and
       spines and 1.8 ohm in the met2 tracks and single via2 cuts.
     - major
     - The bank was redrawn (doc/primitives.rst) in three steps, each signed off with "rc" at tt, ss and
       ff. First, a met5 feed of the top plates, via2 arrays, buses sized by their units, a connector at
       every clear drain column, bit 3 next to the axis and a met3 source return: Q at code 0 rose to 41.2
       and at code 15 to 14.4 at tt. Second, fingers of half the width and a li riser at every gate contact,
       which cut the gate current's path: 53.0 and 14.6 before the ratio trim. Third, met1 under the wide
       tracks, narrow tracks for the small groups, buses trimmed and stacked with the largest group on top,
       and the fingers trimmed on the "rc" extraction, which holds every ratio, LSB and DNL row: 48.0 and
       11.8 at tt at commit 280f7aa. The rows q0_SET and q15_SET, at 90 % of the capacitance-only figure of
       each corner at commit edb1baf, stay open except q0_small. At code 15 Magic adds the licon and
       diffusion of every switch finger, 1.43 ohm of 7.62 ohm at tt, of which the kit's model already
       holds 0.64 ohm through its default nrd and nrs, while 90 % of the capacitance-only Q leaves 0.43 ohm
       for all wiring. Only wider switches could meet those rows, and they would raise the off capacitance
       and cut the tuning range, which the design code must weigh against the tank.
     - Every tilco_mimbank set is extracted with parasitics "rc" in signoff/prims.toml, with the rows
       ``lsb_*``, ``ratio_SET``, ``dnl_SET`` and ``hold_*`` met on it, and the rows ``q0_SET_CORNER`` and
       ``q15_SET_CORNER``, open under signoff/pending with their best figures. Tests
       ``split_matches_hand_strap_bus`` (the met3 share of a bus of bus 3's width against sheet resistance)
       and ``split_bank_matches_hand`` (the series resistance from the printed C and Q). The split is
       recorded by ``make split``.

   * - L5
     - With the varactor gates on the tank nodes at 0.3 V and the wells on vtune, the small-signal span
       of tilco_varactor_vco lies wholly between vtune 0 and 0.9 V (197.5 fF at 0.9 V and 197.4 fF at
       1.8 V at tt). The ss corner moves the turn of the kit's curve 0.112 V higher and leaves 48.9 fF
       of the 131 fF tt span. The least Q, 13.6 at tt and 2.6 GHz, falls at vtune 0 V, on that turn.
       Run: signoff/prims.toml on the sources of commit 21c0d84.
     - minor
     - The vco set is sized for a span of 1.5 LSB of the bank at ss (row ``var_span_vco``, 45 fF). The
       tank's swing averages the curve, so the large-signal span and the tuning gain are open until
       the tune testbenches run. The design code must choose between gates on the tank nodes and gates
       biased apart from them through coupling capacitors, which would centre the turn in the vtune
       range.
     - The rows ``var_*_vco`` of signoff/prims.toml for the small-signal figures. The large-signal span
       is not covered yet. Pending rows ``tilco:design:resonance`` and ``vco:*``.

   * - L6
     - The kit's metal resistor models (res_generic_l1 and m1 to m5) refer tc1 and tc2 to tref = 30 C,
       which ngspice 45 ignores on an r model ("unrecognized parameter (tref) - ignored", seen in the
       route runs and in a deck of one resistor), so the coefficients are referred to tnom, 27 C. The
       met4 resistance reads high against the kit's intent by 1.0 % at 27 C, 0.7 % at 125 C and 1.4 % at
       -40 C, and the other metals by similar amounts.
     - minor
     - None in the design. The route budgets hold with the error included, and the rows use the kit's
       models as signoff loads them.
     - The test ``route_r_matches_sheet_small`` in tests/test_route.tcl, which compares the figure with
       the sheet resistance worked by hand from tref and allows 2 %.

   * - L7
     - Magic extracts sidewall coupling only within its side halo of 8 um. The lines of tilco_route_vco
       are 10 um apart and show no coupling, where the tech file's sidewall rule would give 8.9 aF/um
       without the shield. Row ``route_cc_vco`` cannot fail.
     - minor
     - None yet. No field solver is used, so the coupling of the vco lines is known only as Magic's
       zero.
     - Not covered.

   * - L8
     - Two mirrored paths that swap sides at a crossover cannot be mirror images layer by layer, because
       one must pass under the other. The per-layer symmetry check fails every spiral on met4, via4,
       met5, rm4 and rm5 at its crossovers.
     - minor
     - Both paths enter and leave each crossover through bare pads, so that everything but the layer
       of the crossing itself is mirrored. checks/symmetry.py compares met4, via4 and met5 as one layer,
       and rm4 and rm5 as one, in a strip about the axis named by each spiral set (the gap plus the wider
       track), and every layer alone outside it. The p path crosses on met5 at the top and the n path at
       the bottom. A winding with an odd number of crossovers still gives one path one underpass more.
     - The crossover cases of tests/test_symmetry.py (a turn 5 nm longer on one side and an underpass
       short of its pad must fail), and make symmetry on every spiral set.

   * - L9
     - The short branches of tilco_spiral_vco, sized for the starting point (Ls_b 1.0 nH and Ls_v 0.9 nH
       inside 420 um), reach a Q of 6.8 and 6.4 at 2.6 GHz and tt, and 4.4 and 4.1 at ss, below the Q of
       8 that the Risks section of the architecture asks for. Branch A has a Q of 5.3 at 1.6 GHz. A
       24 um track already takes a fifth of the spiral's half width.
     - major
     - Targets: b and v at least 8 at tt and 5.2 at ss at 2.6 GHz, a at least 6.5 at tt and 4.2 at ss at
       1.6 GHz, every branch inductance within 3 % of the figures before and the outer size at most
       420 um. The levers were studied on the lumped model (``make levers``, doc/primitives.rst, Spiral
       levers): wider short branches, met4 twins under the short branches and under the A winding, a
       grounded met1 shield and fewer, wider turns of A. The vco set now has met4 twins, each a
       ``res_generic_m4`` under rm4 in parallel with its met5 wire, under b, v and the outer three turns
       of A, whose track is 11.6 um at a spacing of 2.4 um. It reaches 10.88 / 7.13 (b) and 9.68 / 6.46
       (v) at 2.6 GHz and 7.03 / 4.53 (a) at 1.6 GHz, tt / ss, with every inductance within 1.93 % of the
       figures before (run at 0bc90ca). The inductance sum takes the strips' own mean distance for a
       stacked pair, and the annotator drops the capacitance between twin bodies
       (doc/spiral_model.rst). A shield and fewer turns were not taken: the shield's capacitance raises
       L_a at 3.9 GHz by 12 % and three turns lose 44 % of L_a inside 420 um. The design code may choose
       other inductances later.
     - The rows ``spiral_q_a_1g6_vco``, ``spiral_q_b_2g6_vco`` and ``spiral_q_v_2g6_vco`` at every
       corner (4.2, 5.2 and 5.2) and ``spiral_q_a_1g6_vco_tt``, ``spiral_q_b_2g6_vco_tt`` and
       ``spiral_q_v_2g6_vco_tt`` at tt (6.5, 8 and 8) of signoff/prims.toml; the tests
       ``inductance_stacked_gmd_hand``, ``inductance_stacked_twins_below_unity``,
       ``annotate_twin_coupling_hand``, ``annotate_twin_body_capacitance_dropped``, ``spiral_twins``
       and ``spiral_vco_matches_devices``.

   * - L10
     - The lumped model rests on two stated assumptions that no run on this machine can check: the
       one-sided skin factor of Yue and Wong, which tends to 1 + t/2δ instead of 1 at low frequency
       (1.0067 for met5 at 1 MHz, listed as a test miss), and a substrate resistivity of 10 ohm cm, for
       which the PDK gives no figure. Both lower Q, so the Q figures are conservative.
     - minor
     - The assumptions are stated in doc/spiral_model.rst. The inductance does not depend on them. With
       the resistivity set to 1, 10, 100 and 1e5 ohm cm in the annotator, the vco set at tt gives a Q of
       branch a at 2.6 GHz of 6.9, 6.4, 6.5 and 7.5, and the short branches move by less than 0.4, so
       10 ohm cm sits near the worst case. Repeated on the repaired vco set in the lumped model
       (``make levers`` at 0bc90ca), 10 ohm cm still gives the least Q at 2.6 GHz on every branch
       (branch a 8.51 against 9.25 to 11.99), and at 1.6 GHz branch a is 1.8 % lower at 100 ohm cm.
       Under a grounded shield the body capacitance ends on the shield, no substrate resistance is left
       and the Q does not depend on the resistivity (test ``levers_shield_ignores_resistivity``); no
       cell draws a shield, because its capacitance moves L_a at 3.9 GHz by 12 %.
     - The listed miss ``inductance_skin_met5_1mhz_unity``. The inductance of the plain set is held
       against Mohan's expression within 5 % (test ``spiral_plain_matches_mohan``).

   * - L11
     - Magic's resistance extraction, run as signoff runs it with parasitics "rc" (``split::launch`` in
       benches/split.tcl), stops with a segmentation fault on every varactor and route cell. The
       smallest layouts are tests/cases/varactor_body.tcl, one cap_var_lvt finger of the kit's
       generator beside a p-tap square labelled ``b``, and tests/cases/marked_line.tcl, a met4 line
       1 um wide and 3 um long with rm4 over its middle 1 um and a port at each end. Both extract with
       the same script less its extresist lines. gdb on Magic 8.3.629 names ResFixUpConnections for the
       varactor, reached from ResWriteExtFile on net ``b``. Magic makes the substrate the body of every
       cap_var_lvt, and the layout device it builds has three terminal slots, so the body is read from a
       fourth that does not exist. For the line gdb names ResNodeAddDevice, called by ResReadDevice
       with a null node. The device line of a metal resistor has no substrate name, so the resistor's
       own body node is read in its place and the parameter 0 after it is taken for the gate. The line
       crashes with or without its ports. The command ``tclsh tests/test_crash.tcl`` reproduces both,
       and ``gdb -batch -ex run -ex bt --args /usr/local/lib/magic/tcl/magicdnull -nowrapper -dnull
       -noconsole -rcfile /dev/null -T $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech extract.tcl`` in
       build/tests/crash/varactor_body/rc or build/tests/crash/marked_line/rc gives the trace. gdb needs
       that binary because ``magic`` on the PATH is a shell script.
     - major
     - None in the layout. Every labelled substrate net that holds a cap_var_lvt crashes, and port
       ``b`` and its p-tap ring must stay. An n-well on the p-substrate without the deep n-well
       (tilco_varactor_small) and a substrate cut (81/53) over a single finger both left the body on
       ``b`` and crashed in the same function. The varactor and route rows stay on the
       capacitance-only extraction. By hand the wiring that this leaves out lowers the least Q of
       tilco_varactor_vco from 13.6 to about 9.8 at tt, and adds nothing measurable to the routes, whose
       lines are already the kit's resistor (doc/primitives.rst).
     - The tests ``crash_varactor_body_rc`` and ``crash_marked_line_rc`` in tests/test_crash.tcl, listed
       misses until Magic is mended, and ``crash_varactor_body_c`` and ``crash_marked_line_c``, which
       extract the same layouts without the resistance step and pass.

   * - L12
     - At ss, 125 C with low resistors and capacitors, the LSB of tilco_mimbank_small falls below
       ``lsb_low_small``.
     - minor
     - Not mended yet.
     - Pending row ``tilco:corners:mimbank_small``.

Figures of the second review
----------------------------

The figures in S1 and S3 were recomputed from the stated values only.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Row
     - Calculation
     - Result
   * - S1
     - start-up gm, 2/Rp at 150 ohm and at 200 ohm
     - 13.3 mS and 10 mS
   * - S1
     - loop gain gm Rp/2 with 12 mS, at code 0 and at code 15
     - 1.2 and 0.9
   * - S3
     - loop inductance of two 100 um strips, 10 um wide at 20 um pitch, met4 thickness, Grover self and
       mutual terms, met3 shield ignored
     - 0.078 nH
   * - S3
     - frequency shift, 1 - sqrt(1.7/1.78), at 3.9 GHz
     - 2.3 % (89 MHz)
   * - S3
     - reactance of 0.08 nH at 2.6 GHz, 2 pi f L
     - 1.31 ohm

The review itself gave the high-band shift as about 2.4 %, and the calculation above gives 2.3 %.
