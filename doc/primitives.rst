Primitives
==========

Every primitive is drawn flat by its generator in ``tilco/``. The transistors are rows of nfet_01v8
fingers in one diffusion strip. Source and drain columns carry li and met1, and met2 tracks inside the
finger width join the columns of each net. Poly straps above the fingers join the gates of each finger
group and reach met1 gate bars through li. Vertical met3 straps at both ends of the rows join the tracks
and bars of every row and carry the port labels. A p-tap ring on met1, labelled ``b``, encloses the cell
1 um clear of the wiring. Cells with a mirror axis are drawn about x = 0.

The parameter file ``params/NAME.tcl`` returns a dictionary of named sets, and each set becomes the cell
``tilco_NAME_SET``. Lengths are in um on the 5 nm grid. The check procedure of each primitive rejects a
missing or unknown key, a value that is not a positive number, a value off the grid and a value below
the limits in the tables, and names the parameter in its message.

xpair
-----

Cross-coupled pair in common centroid. A unit is two fingers around one drain, and the units run ABBA
along a row, or BAAB on odd rows, between dummy fingers whose gate, source and drain are on ``s``.
Device A has its drain on ``d_p`` and device B on ``d_n``. The gate of B is ``g_p``, the gate that the
dc coupling ties to ``d_p``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - w
     - total gate width of each device
     - w / fingers at least 1.36 um, for three met2 tracks
   * - l
     - gate length
     - at least 0.15
   * - fingers
     - fingers of each device
     - a multiple of 4 in each row
   * - rows
     - rows of fingers
     - at least 1
   * - dummies
     - dummy fingers at each end of a row
     - even, at least 2
   * - coupling
     - ``dc`` ties each gate to the opposite drain, ``ac`` brings the gates out as ``g_p`` and ``g_n``
     - ac or dc
   * - axis, ring
     - mirror axis (``x=0``) and guard ring (``ptap``)
     -

tailsw
------

Tail switch: one device with alternating source and drain columns, ports ``d``, ``g``, ``s`` and
``b``. Its parameters are those of xpair without dummies and coupling. Each row holds an even number of
fingers, and w / fingers must be at least 0.86 um for two met2 tracks.

modesw
------

Mode switch pair: device P (``d_p``, ``s_p``) left of the axis and device N (``d_n``, ``s_n``) as its
mirror image, with one gate ``g``. The generator sizes each device to the target on-resistance from an
on-resistance-width product of 1100 ohm um at L = 0.15 um, gate at 1.8 V and source at 0 V. That is
the ss value at 125 C (1063 ohm um from ngspice), rounded up. The product scales with L. The finger count
is rounded up to fill whole rows of an even count, so the drawn width is at least the width that the
target needs. A p-tap strip on the axis keeps every finger within 15 um of a tap.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - ron
     - target on-resistance of each device at the slow corner, in ohm
     - positive
   * - l
     - gate length
     - at least 0.15
   * - finger_width
     - width of one finger
     - at least 5, where the product holds
   * - row_fingers
     - largest number of fingers of one device in a row
     - even, at least 2
   * - axis, ring
     - mirror axis (``x=0``) and guard ring (``ptap``)
     -

Parameter sets
--------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Set
     - Use
   * - tilco_xpair_vco
     - w 32, l 0.15, 16 fingers, 1 row, ac
     - cores of tilco_vco
   * - tilco_xpair_small
     - w 8, 4 fingers, 1 row, dc
     - smaller pair
   * - tilco_xpair_large
     - w 64, 32 fingers, 2 rows, ac
     - larger pair
   * - tilco_tailsw_vco
     - w 40, 16 fingers, 1 row
     - tail switch of tilco_vco
   * - tilco_tailsw_small
     - w 10, 4 fingers
     - smaller switch
   * - tilco_tailsw_large
     - w 100, 40 fingers, 2 rows
     - larger switch
   * - tilco_modesw_sz
     - ron 1 ohm, 5 um fingers (1140 um, 6 rows)
     - S_Z between the ports
   * - tilco_modesw_sxy
     - ron 4 ohm, 5 um fingers (280 um, 2 rows)
     - S_X and S_Y across a port
   * - tilco_modesw_small
     - ron 20 ohm, 5 um fingers (60 um, 1 row)
     - smaller switch

Sign-off results
----------------

The figures below come from ``signoff run signoff/prims.toml`` at commit 3981065, which ended SIGNOFF
PASS. Every cell passed DRC (KLayout deck and Magic's full rules), LVS, extraction and LEF. The
on-resistance is that of the worse device, from the capacitance-only extraction, with the gate at 1.8 V
and 10 mV across. It leaves out the wiring resistance (see finding L1 of the design review).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Target (ohm)
     - tt 27 C (ohm)
     - ss 125 C (ohm)
     - ff -40 C (ohm)
   * - tilco_modesw_sz
     - 2457
     - 1
     - 0.670
     - 0.926
     - 0.459
   * - tilco_modesw_sxy
     - 764.8
     - 4
     - 2.728
     - 3.772
     - 1.869
   * - tilco_modesw_small
     - 304.0
     - 20
     - 12.73
     - 17.60
     - 8.720

The other cells have these areas: tilco_xpair_vco 249.8, tilco_xpair_small 129.9, tilco_xpair_large
416.9, tilco_tailsw_vco 140.2, tilco_tailsw_small 101.6 and tilco_tailsw_large 250.7 um2.
