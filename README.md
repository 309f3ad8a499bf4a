# Tilco

Tilco is a Tcl library of SKY130 layout primitives for switched LC tanks, drawn by Magic generators, and
its first block, tilco_vco, a four-core triple-mode class-D VCO with bands at 1.6, 2.6 and 3.9 GHz. The
library so far holds the active devices of the cores, the mode switches and the res_high_po bias
networks.

| Primitive | Cell | Ports |
|---|---|---|
| xpair | cross-coupled nfet_01v8 pair, ABBA fingers between dummies, p-tap ring | d_p, d_n, s, b, and g_p, g_n with ac coupling |
| tailsw | nfet_01v8 tail switch, p-tap ring | d, g, s, b |
| modesw | nfet_01v8 pair sized to a target on-resistance, p-tap ring | d_p, s_p, d_n, s_n, g, b |
| biasnet | mirrored pair of res_high_po strings sized to a target resistance, p-tap ring | c, p, n, b |

Each primitive has a generator in tilco/ (NAME_defaults, NAME_check, NAME_draw) and a parameter file in
params/ whose named sets each become a cell tilco_NAME_SET. Parameters are described in
doc/primitives.rst.

## Commands

On a fresh machine these two commands do all set-up and work:

    make          # every view: GDS, Magic views and LEF in build/, LVS netlists from xschem
    make test     # the tests and the symmetry check of every cell that names an axis

`make signoff` runs `signoff run signoff/prims.toml`, the library sign-off (DRC, LVS, extraction, LEF and
the on-resistance rows of the mode switches and the resistance rows of the bias networks at tt, ss and
ff). Only a run whose last line is SIGNOFF PASS is signed off. What is not met yet is listed in signoff/pending. .ci/run is the CI script.

## Tools

The flow uses the tools of the machine where they are installed: Magic 8.3, netgen, xschem 3.4, ngspice
45, KLayout's Python module ($PYTHON_EXE), Tcl 8.6 with tcllib, GNU make, the sky130A PDK in $PDK_ROOT, and
the machine's `signoff` command. The CACE datasheet comes with the block and is not installed yet.
