# Tilco

Tilco is a Tcl library of SKY130 layout primitives for switched LC tanks, drawn by Magic generators, and
its first block, tilco_vco, a four-core triple-mode class-D VCO with bands at 1.6, 2.6 and 3.9 GHz. The
library so far holds the guard rings, the active devices of the cores, the mode switches, the res_high_po
bias networks, the MIM capacitor bank, the varactor pair, the shielded routes and the spiral inductor
with its lumped model.

| Primitive | Cell | Ports |
|---|---|---|
| ring | p-tap ring, or n-well band over a deep n-well with an n-tap ring, around a box | b (ptap) or w (nwell) |
| xpair | cross-coupled nfet_01v8 pair, ABBA fingers between dummies, p-tap ring | d_p, d_n, s, b, and g_p, g_n with ac coupling |
| tailsw | nfet_01v8 tail switch, p-tap ring | d, g, s, b |
| modesw | nfet_01v8 pair sized to a target on-resistance, p-tap ring; or each device in its own p-well over deep n-well with gate and body fed through res_high_po | d_p, s_p, d_n, s_n, g, b; isolated: d_p, s_p, d_n, s_n, vg, vb, w, b |
| biasnet | mirrored pair of res_high_po strings sized to a target resistance, p-tap ring | c, p, n, b |
| mimarray | differential cap_mim_m3_1 array, four groups in common centroid, dummy ring | top_p, top_n, bot_p0 to bot_p3, bot_n0 to bot_n3, b |
| mimbank | 4-bit differential bank: a mimarray with an nfet_01v8 switch and a res_high_po drain divider per bit, p-tap ring | top_p, top_n, c0 to c3, vl, b |
| varactor | cap_var_lvt pair, gates on the ports, wells on vtune, n-well over deep n-well and a p-tap ring | p, n, vtune, b |
| route | differential pair of met4 lines, each a res_generic_m4 under the rm4 marker with its partial inductance in simulation, over a met3 shield | a_p, a_n, b_p, b_n, s |
| spiral | differential square spiral in met5 under rm5 with met4 underpasses under rm4, plain or star (A winding outside, B winding inside it, both aiding), met4 twins under chosen branches and turns, p-tap ring | a_p, a_n, b (plain), and c_p, c_n, v, b_p, b_n (star) |

The PDK has no inductor device. Magic extracts every marked stretch of a spiral as a res_generic_m5 or
res_generic_m4, and `model/annotate.tcl` turns the extraction into the simulation netlist of the stated
lumped model (doc/spiral_model.rst): the kit's resistor with its skin-scaled length in series with the
partial inductance of the stretch, K couplings, the body capacitance at the ends and a substrate
resistance. It reads the centre lines from the GDS through `model/segments.py`.

Each primitive has a generator in tilco/ (NAME_defaults, NAME_check, NAME_draw) and a parameter file in
params/ whose named sets each become a cell tilco_NAME_SET. Parameters are described in
doc/primitives.rst.

## Commands

On a fresh machine these two commands do all set-up and work:

    make          # every view: GDS, Magic views and LEF in build/, LVS netlists from xschem
    make test     # the tests, the symmetry, guard ring and loop checks of every cell, and the tap contact check

`make signoff` runs `signoff run signoff/prims.toml`, the library sign-off: DRC, LVS, extraction and LEF
of every cell, the characterisation rows at tt, ss and ff (on-resistance of the mode switches with their
wiring resistance, resistance of the bias networks, unit capacitance of the MIM arrays, LSB, bit ratios,
DNL, drain hold voltage and Q at codes 0 and 15 of the banks, capacitance, ratio and span of the
varactors, resistance,
capacitance and loop inductance of the routes, inductance and Q of the spiral branches at 1.6, 2.6 and
3.9 GHz, and of a star's port matrix at each band and each mode at its own band), and the
planted faults of tests/faults/. The mode switches, pairs, tail switches and banks are extracted with
their wiring resistance, every other cell with capacitance only. Only a run whose last line is SIGNOFF PASS is
signed off. What is not met yet is listed in signoff/pending. .ci/run is the CI script.

The design code of the tank is in design/ (doc/tank_design.rst). `make` also runs `design/resonance.tcl`,
which solves the three resonance equations of the triple-mode paper for the spiral's port matrix and the
fixed capacitors C1 and C2 from `design/targets.tcl` and the committed parasitic table
`design/parasitics.tcl`, and writes build/design/tank.tcl (the tank for the generators and the sweep),
build/design/matrix.tcl (the target matrix of the vco spiral), build/design/prediction.tcl (f0 of every
mode, code and corner) and the report build/design/resonance.txt, which also gives C1, C2 and the band
cover for the drawn spiral's own modes. Two targets that CI does not run
feed it:

    make parasitics   # runs the library sign-off and records design/parasitics.tcl from it
    make trade        # the mode-switch trade and the levers, results in build/trade/trade.txt

`tclsh design/ronsweep.tcl TANKFILE [FOLDER]` sweeps the on-resistance of each mode switch of a tank
from 0.1 ohm to 100 kohm and prints its stability and sizing limits.

`make levers`, which CI does not run, prints the lumped-model lever study of the vco spiral
(inductance and Q of each mode of each variant at tt and ss, and the substrate sweep of finding L10,
`benches/levers.tcl`, results in build/levers/levers.txt; doc/primitives.rst, Spiral levers).
`tclsh benches/twin.tcl` prints the proximity effect between a met5 wire and its met4 twin
(doc/spiral_model.rst, Limits of the model).

`make split`, which CI does not run, prints the on-resistance of tilco_modesw_sz at tt and ss, and the
differential series resistance of tilco_mimbank_vco at codes 0 and 15 at tt, as signoff extracts them,
again with each layer or contact in turn and with all of them at 1 milliohm per square or per cut, and
the share of each of them and of the kit's nfet_01v8 model (`benches/split.tcl`, results in
build/split/).

## Symmetry check

`make symmetry` mirrors every cell whose parameters name an axis and requires an empty XOR with the
original on every drawn layer, labels excluded: `checks/symmetry.py GDS CELL [CELL ...] x=VALUE|y=VALUE`.
Where two mirrored paths cross (the spiral), one must pass under the other, so the axis may carry
`,crossover=HALF`: in the strip of that half width about the axis, met4, via4 and met5 are compared as one
layer and rm4 and rm5 as one, and every layer alone outside it. The spiral sets give the strip as their
gap plus the wider track.

## Guard ring check

RC extraction cannot show whether a cell is enclosed by its guard ring, so `make guardring` checks it on
the GDS of every cell whose parameters name a ring (`ring ptap`, `ring ptap_open` or `ring nwell`). It runs
`checks/guardring.py GDS CELL [CELL ...] KIND` and prints `guardring CELL KIND: pass` or
`guardring CELL KIND: fail (REASON)` for each cell. Device shapes are diff, poly, capm, capm2, rpm and
urpm, plus the n-well and tap that are not part of the ring.

| Kind | Passes when |
|---|---|
| ptap | tap, psdm and li1 together form a closed ring with licon on it, and every device shape lies in its hole |
| ptap_open | the same band, with tap, li1 and met1, is one piece open at exactly one gap of at most 5 um that crosses x = 0; no layer and no pair of layers closes it |
| nwell | n-well covers the deep n-well edge by at least one 5 nm grid step on both sides, carries a contacted n-tap, and every device shape lies inside the deep n-well |

Tap that touches a p-tap ring belongs to the ring, so a tap strip on the axis that joins the ring splits
its hole in two. For the nwell kind, n-well away from the deep n-well edge is the well of a device, and a
closed and contacted p-tap ring whose hole holds the whole n-well and deep n-well ties the substrate and
is not counted as a device.

| Exit code | Meaning |
|---|---|
| 0 | every cell passes |
| 1 | a cell fails |
| 2 | the check cannot run: a missing or unreadable GDS, a missing cell, a cell with neither device nor ring shapes, an unknown kind or wrong arguments |

## Loop check

Every closed conductor loop in a spiral's field is a shorted turn, whose loss neither the extraction nor
the lumped model sees. `make loops` runs `checks/loops.py GDS CELL TARGETS` on every spiral cell, with the
targets that `tclsh scripts/loops.tcl SET` writes from the set's parameters, and on a trial placement of
the primitives of the vco spiral's hollow (`scripts/hollow.py`). The check follows tap, li1 and met1 to
met5 through licon, mcon and the vias, leaves out the conductors joined to a wire of the spiral (met5
under rm5 or met4 under rm4), and
prints each loop's place, layers, area, resistance, inductance, its mutual inductance with each mode and
the share of each mode's Q that it takes. It prints `loops CELL TARGETS: pass`, or `fail (REASON)` when a
loop takes more than 1 % of a mode's Q. The exit codes are those of the guard ring check, and a missing
or unreadable GDS, cell or targets file, a garbled line, a non-Manhattan conductor or a spiral that cannot
be traced means it cannot run. The estimate is stated in doc/spiral_model.rst, Shorted turns.

| Targets line | Meaning |
|---|---|
| `pins NAME ...` | the spiral's pins, among which a_p, a_n, b_p and b_n name its ports |
| `mode NAME HZ NH Q FLUX_A FLUX_B` | a mode of a star or a band of a plain spiral: its frequency, inductance and the Q a loop is judged against, and the flux of ports a and b per ampere of drive in nH |

`tclsh benches/loop.tcl [FOLDER [RUN]]`, which CI does not run, measures each mode and branch of the vco
spiral on the lumped model with the guard ring closed and open, on the schematic model and, with RUN, a
sign-off run folder of the spiral, on that run's extraction.

## Tap contact check

Magic's full rules report the gate of every cap_var_lvt as an uncontacted tap (licon.16), so the DRC of
the varactor cells stands under a `tool:` row of signoff/pending. `make tapcontact` checks the rule as the
kit states it on the GDS of every varactor cell: `checks/tapcontact.py GDS CELL [CELL ...]` prints
`tapcontact CELL: pass`, or `tapcontact CELL: fail (tap without licon at (X, Y))` when a tap polygon holds
no licon. It exits with 2 when it cannot run (a missing or unreadable GDS, a missing cell, a cell without
tap or no cell named).

## Tools

The flow uses the tools of the machine where they are installed: Magic 8.3, netgen, xschem 3.4, ngspice
45, KLayout's Python module ($PYTHON_EXE), Tcl 8.6 with tcllib, GNU make, the sky130A PDK in $PDK_ROOT, and
the machine's `signoff` command. The CACE datasheet comes with the block and is not installed yet.
