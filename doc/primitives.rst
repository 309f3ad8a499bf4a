Primitives
==========

Every primitive is drawn flat by its generator in ``tilco/``. The transistors are rows of nfet_01v8
fingers in one diffusion strip. Source and drain columns carry li and met1, and met2 tracks inside the
finger width join the columns of each net. Poly straps above the fingers join the gates of each finger
group and reach met1 gate bars through li. Vertical met3 straps at both ends of the rows join the tracks
and bars of every row and carry the port labels, except in the mode switches, whose drain and source
are plates over the rows. A p-tap ring on met1, labelled ``b``, encloses the cell 1 um clear of the
wiring. Cells with a mirror axis are drawn about x = 0.

The parameter file ``params/NAME.tcl`` returns a dictionary of named sets, and each set becomes the cell
``tilco_NAME_SET``. Lengths are in um on the 5 nm grid. The check procedure of each primitive rejects a
missing or unknown key, a value that is not a positive number, a value off the grid and a value below
the limits in the tables, and names the parameter in its message.

ring
----

Guard rings, drawn around a box by ``tilco::ring_around KIND x0 y0 x1 y1 NET``, which every primitive
with a guard ring calls. A ``ptap`` ring is a closed band of p-tap, li and met1, 0.6 um wide and 1 um
clear of the box, with licon and mcon along its whole length. An ``nwell`` ring is a deep n-well 2 um
beyond the box, an n-well band over its edge from 1.6 um inside to 0.5 um outside (rules nwell.5a and
nwell.7 ask for 1.03 and 0.4 um), and a closed n-tap ring on li and met1 inside the band, 1.2 um in from
the deep n-well edge. The net is labelled on met1 at the lower left corner of the tap ring. A
``ptap_open`` ring is a ``ptap`` ring with a 2 um gap through tap, li, met1 and both contact rows in the
middle of its bottom side. Only the spiral draws it, because a closed ring around a spiral is a shorted
turn (doc/spiral_model.rst, Shorted turns).

The cell ``tilco_ring_SET`` is a ring around an empty box centred on the origin. Its port is ``b`` for a
``ptap`` ring and ``w`` for an ``nwell`` ring. A ring alone holds no device, and signoff's LVS refuses a
cell whose schematic has none, so the ring cells are listed under a ``tool:`` row of the pending list.
Their ring is proved closed and contacted by ``checks/guardring.py``, and they pass DRC, extraction and
LEF.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - ring
     - kind of ring, which is also the guard ring that the check expects
     - ptap or nwell
   * - width, height
     - clear box inside the ring
     - at least 1 um (ptap) or 3 um (nwell), an even number of grid steps
   * - axis
     - mirror axis
     - ``x=0``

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
mirror image, with one gate ``g``. Each device is a block of rows of 5 um fingers with alternating source
and drain columns, a source column at each end. In every row a met2 track over the lower half of the
fingers joins the drain columns through via1, and one over the upper half joins the source columns. Each
track carries met3 in parallel, joined to it by via2 over every column of the other net. A drain plate
covers the outer half of the block and a source plate the inner half, each of met4 and met5 in parallel
with via4 row by row, and each plate is fed by via3 from the tracks of its own net beneath it. Current
therefore runs along a track for at most the length of a row and then straight up, and no strap beside
the rows carries it. The gate bars of all rows join met3 straps at both ends of the rows. A p-tap strip on
the axis keeps every finger within 15 um of a tap.

The ports ``d_p``, ``s_p``, ``d_n`` and ``s_n`` are labelled on met5 over the whole plate, which is the
pin of the LEF view. Signoff's resistance extraction drives a port at the centre of its label, so the
on-resistance is measured from the centre of each plate. A route that lands on a plate elsewhere adds its
own spreading resistance.

The generator sizes each device to the target on-resistance from an on-resistance-width product of
1600 ohm um at L = 0.15 um, gate at 1.8 V and source at 0 V, at ss and 125 C. The kit's device alone
gives 1063 ohm um. Magic's resistance extraction adds a licon resistance for every contact and the
diffusion between gate and contact, about 330 ohm um together, which no wiring can lower, and the plates
and vias add the rest. The product scales with L. The finger count is rounded up to fill whole rows of an
even count, so the drawn width is at least the width that the target needs.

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
   * - well
     - ``substrate`` draws the pair on the substrate with one gate ``g``, ``isolated`` draws each device
       in its own p-well over a deep n-well
     - substrate or isolated
   * - feed
     - biasnet set of the gate and body resistors of an isolated switch
     - a biasnet set of an even segment count
   * - axis, ring
     - mirror axis (``x=0``) and guard ring (``ptap``)
     -

With ``well isolated`` each device sits in a p-well of its own over a deep n-well. The p-well is bounded
by the library's nwell ring (an n-well band over the deep n-well edge with an n-tap ring inside it), and
a p-tap ring 1 um clear of the rows is the body of the device. The ring must stay within about 1.1 um of
the row ends, because Magic, reading the GDS, grows a p-well only around diffusion and tap, and the
rows' p-well must join the ring's. Each gate (``g_p``, ``g_n``) and each body (``b_p``, ``b_n``) is an
inner net fed through its own res_high_po resistor of the biasnet set named by ``feed``. The resistors
stand in two pairs on the axis, the body pair from ``vb`` below and the gate pair from ``vg`` above,
between two substrate tap strips that take their dummies. The gate bars leave the body ring on met2 to a
met3 strap over the n-tap ring. The two n-tap rings are joined on met2 across the top and labelled
``w``, and a p-tap ring ``b`` encloses the cell. The sizing rule is that of the substrate switch.

A gate and a body on 100 kohm float at the tank's frequencies, so the junction capacitances of the
drain and source reach ground only in series with the body's, and the gate overlaps only in series with
each other. Each device needs a gate and a body of its own, because a node shared by devices P and N is a
virtual ground under differential drive and the series connection would vanish. The on-resistance is
that of the substrate switch (0.2 % higher), and the off capacitance of tilco_modesw_sz_iso is 32 % below
that of tilco_modesw_sz at tt (Sign-off results). With the gate floating, the on capacitance that the
mid mode sees falls from 1.81 to 0.11 fF per um of width at tt (design/parasitics.tcl). The lever study
of ``benches/isolated.tcl`` (the kit's device and p-well junction without the layout) gave 42 % for the
device alone and 24 % with a finger wiring share taken as half of the substrate switch's off
capacitance. Magic extracts the p-well to deep n-well junction as a linear 0.12 fF/um2 capacitor rather
than the kit's diode, 174 fF a device. With the kit's junction over the drawn p-well (1324 um2, 165 um
of edge) in its place, the off capacitance rises by 3 to 4 %, so the signed-off figure is that much
optimistic.

.. list-table::
   :header-rows: 1

   * - Port (isolated)
     - Net
   * - d_p, s_p, d_n, s_n
     - drain and source plates, as in the substrate switch
   * - vg
     - common end of the gate resistors, met1 between the resistor pairs
   * - vb
     - common end of the body resistors, met1 at the bottom of the lower pair
   * - w
     - deep n-well, the n-tap rings
   * - b
     - substrate, the outer p-tap ring and the resistor bodies

biasnet
-------

Bias network: a res_high_po resistor from ``c`` to ``p`` left of the axis and its mirror image from
``c`` to ``n``. The p-tap ring ``b`` is the substrate and the body terminal of both resistors. One pair
biases the core gates (``c`` on vbias, ``p`` and ``n`` on the gates). In the MIM bank each switch drain
has a pair of its own, with ``c`` on the drain and the two ends on vdd_logic and vss, which forms the
drain-hold divider.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - c
     - common end of both resistors, met1 across the axis at the bottom
   * - p, n
     - far end of the left and the right resistor, met1 pad on the outer segment
   * - b
     - p-tap ring, substrate

Each resistor is a string of equal straight segments placed side by side, 0.48 um apart as in the
kit's own resistor arrays. Counting from the axis, segment k joins segment k + 1 at the top for even k
and at the bottom for odd k, on li and met1. One dummy segment of the same size closes each end of the
row, so that the outer segments have the same neighbours as the inner ones, and both its ends are
tied to the ring. The cell holds no diffusion other than the ring, so no tap is needed inside.

Every segment is drawn by the kit's Magic generator (``sky130::sky130_fd_pr__res_high_po_0p35_draw`` and
its siblings for the other widths) without its guard ring. The generator always draws at the origin of
the edit cell, whatever the box, so one segment is drawn in a scratch cell and copied flat to each place
with Magic's ``dump``. The scratch cell is deleted afterwards.

The check sizes the segments from the kit's continuous model at tt. The body has a sheet resistance of
325 ohm per square over a width weff = w - 0.001 - 0.0672 max(0.69 - w, 0) and a length l + 0.247 um.
One head resistor of 345.83 ohm per square over weff + 0.1558 um stands for both contacts, 409 ohm at
w = 0.69 and 718 ohm at w = 0.35. The segment length l is solved from::

   value = segments * (325 * (l + 0.247) / weff + 345.83 / (weff + 0.1558))

The model's temperature coefficient is referred to 30 C and makes the body 0.15 % lower at 27 C, which
the check leaves out. Because the generator centres a segment on its origin, l is rounded to 10 nm so
that every edge stays on the 5 nm grid. The check adds ``l``, the total ``length`` and the tt
``estimate`` in ohm to the parameters.

The schematic holds one device of the whole length for each resistor, the kit's generic
``sky130_fd_pr__res_high_po`` with W = w and L = segments x l, because a symbol cannot choose the
fixed-width model name for each cell. LVS merges the drawn segments in series and drops the shorted
dummies. The schematic device takes one head and one end length of 0.247 um, where the layout takes
them for each segment, so a simulation of the schematic reads low by (segments - 1) heads and
(segments - 1) end lengths. For the gate set (4 segments of l = 9.49 um) the sum above, taken at 27 C,
gives 18404 ohm for the schematic against 19982 ohm for the drawn segments (19981 ohm extracted in the
sign-off results). The schematic reads 7.9 % low, 6.1 % from the three heads and
1.75 % from the three end lengths. The figures below come from the extracted netlist.

The MIM bank reuses the drawing through ``tilco::biasnet_body params x y``. It draws the pair with its
dummies, without ring or labels, centred on x with its lower edge at y, both in internal units (5 nm).
It returns a dictionary whose ``extent`` is the box ``{x0 y0 x1 y1}`` of the painted layers, and whose
``c``, ``p`` and ``n`` each list the met1 rectangles where a connection can land. The rpm and implant
layers that Magic writes to GDS reach up to 0.29 um beyond the extent at the sides and 0.2 um at the
ends (measured on tilco_biasnet_gate). The entry ``b`` lists
the four met1 pads of the dummies, which the caller must tie to its substrate net. ``tilco::biasnet_draw``
is this body, a p-tap ring 1 um clear of the extent, met1 from the dummy pads to the ring and the
labels.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - value
     - target resistance of each resistor at tt, in ohm
     - positive, and segments of at least 0.5 um (the generator's minimum)
   * - w
     - width of the resistor
     - a PDK width, 0.35, 0.69, 1.41, 2.85 or 5.73
   * - segments
     - segments in series in each resistor
     - at least 1
   * - tolerance
     - percentage by which the sign-off figures may stray from value at any corner
     - above 0 and below 100
   * - axis, ring
     - mirror axis (``x=0``) and guard ring (``ptap``)
     -

mimarray
--------

Differential array of cap_mim_m3_1 units in common centroid. Half p lies left of the axis and half n is
its mirror image. Each half holds ``rows`` by ``columns`` positions for four groups of units, the bits of
a bank, and a ring of dummy units runs around both halves. The units are drawn by the kit's generator
(``sky130::sky130_fd_pr__cap_mim_m3_1_draw``). It always draws at the origin and puts the bottom-plate
contact on the right, so one unit is drawn in a scratch cell and placed as an instance, flipped for half
n, and every instance is flattened.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - top_p, top_n
     - top plates of half p and half n, joined on met4 and met5
   * - bot_p0 to bot_p3, bot_n0 to bot_n3
     - bottom plates of group k of each half, on a met3 bus below the array
   * - b
     - dummy units, plates shorted, on the met3 ring of the dummies

The positions of a half pair up through its centre, and the pairs are taken nearest the centre first.
The smallest group takes the innermost positions. A group of even count takes whole pairs, so its
centroid is the centre of the half. An odd group takes the middle position when the half has one, and
otherwise one half of a pair, whose other half goes to the next odd group or becomes a spare. Spares
have their plates shorted on met4 and stay on the top plate net. For the vco set (4 by 4, groups 1, 2, 4
and 8) the bit-0 unit is half a pitch from the centre in each direction and the other groups are exactly
centred.

A met2 channel right of every column carries one track for each group that the column holds. Each unit
reaches its track with a met3 stub 1.2 um tall and a via2 array, and each track runs down to the bus of
its group, where a second via2 array lands it. A group of four units or more has a track of ``track``
width (0.8 um in the vco and large sets) with met1 beneath, joined by via1 between the via2 landings.
Smaller groups, and every group of the small set, keep a 0.4 um track of met2 alone, because their
current is small and their drain capacitance sets the bank's ratio. The channel keeps the stubs 1.34 um
from the capm of the next column (rule capm.11). The buses are as tall as 0.4 um per unit, at least
0.8 um, with the largest group on top, so that its tracks are the shortest.

The top plates join on a met4 spine down every column, 1.6 um wide, and one met4 bar above the active
rows, 0.3 um from the upper dummy row and 1.5 um from the active units. A met5 stripe over every spine and
a met5 bar, 2.6 um tall, that fills the gap above the active rows carry the current, and each stripe
meets its spine through a via4 in every row gap. Via4 cannot sit on a unit's own met4, because Magic would
put it in place of the unit's mimcc. The port is labelled on the met5 bar, whose middle is where signoff
drives it. Top-plate metal beside an active plate or over a track adds to the capacitance of that one
group, so the bars keep clear of the active rows, the tracks, which run down, never pass under them, and
every spine runs half a row gap past the lowest active plate, so that each unit sees the spine cross both
of its edges.

Magic extracts the met4 over the met3 plate through the capm as coupling between the plates. A lone unit
from the kit's generator carries 4.9 % (6 um), 5.5 % (2 um) and 4.7 % (8 um) of its model capacitance in
this way, and the array's wiring adds about 1 % more. The coupling lies between the plates of one group
and grows with its units, so it adds to each bit and barely moves the ratios. The sign-off netlist holds
it, so every simulation of the tank does. A fixed coupling of about 0.2 fF between neighbouring groups
remains, which is 1 % of a unit at ff below 4 um, so units must be at least 4 um.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - unit
     - side of one square unit
     - 4 to 30 um, on a 10 nm grid so that a unit centres on the 5 nm grid
   * - rows, columns
     - positions of one half
     - at least 1
   * - groups
     - units of each of the four groups in one half, bit 0 first
     - four positive counts whose sum fits the positions
   * - unit_ff
     - capacitance of one unit at tt from the PDK model, 2 fF/um2 over (unit + 0.15 um) squared
     - positive
   * - tolerance
     - percentage by which the extracted unit may stray from unit_ff at any corner
     - positive
   * - track
     - width of the track of a group of four units or more, with met1 beneath when above 0.4 um
     - at least 0.4 um
   * - axis, ring
     - mirror axis (``x=0``) and guard ring (``none``)
     -

mimbank
-------

Differential 4-bit bank of the tank. Group k of a mimarray set sits in series with an nfet_01v8 switch
from its bottom plate to ``b``, and code bit ``ck`` turns both halves of the bit on. When a bit is off,
a res_high_po divider from ``vl`` to ``b`` holds its switch drain at half of ``vl``, 0.9 V with vdd_logic
at 1.8 V. The drain then swings about 0.9 V with the tank and stays inside 0.6 to 1.1 V at rest, where
a drain held at 1.8 V would reach about 2.4 V (design review R5).

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - top_p, top_n
     - tank nodes on the top plates, met5 bar of each half
   * - c0 to c3
     - code bits, the switch gates of both halves, met1 on the axis
   * - vl
     - vdd_logic, the top of the drain dividers, met2 on the axis
   * - b
     - ground, the p-tap ring and the switch sources

The array sits at the top, with its buses below it and each bus ending at its outermost tracks. Under
the buses is one row of switches, bit 3 next to the axis and bit 0 outermost, so that the largest
currents take the shortest paths across the axis. Switch k has the k-th count of ``fingers`` of
``finger_width``, with drain and source alternating from a source at the outer end, and half n runs in
the mirror order. The switch drains join on a met2 track inside the finger width. Up to 1, 2, 8 and 32
drain columns of bits 0 to 3, those nearest the switch centre that keep clear of the tracks reaching or
passing the bit's bus, rise on 0.6 um of met2 to the bus, each with a via2 array. The gates join on met1
bars above the row, bit 3 lowest, that cross the axis to the mirror switch. Every poly contact of a gate
strap has its own li riser to the bar, because a single riser and the li strap along a wide switch put
hundreds of ohms in the path of the gate current of an off switch.

The sources run down on met1 to a p-tap strip 2 um tall below the row, with contacts over its whole area.
Met2 and met3 lie over the strip, joined to it by via1 along its lower edge and via2 along its upper edge,
and the met3 carries the source current across the axis. Magic keeps one contact type per place on the
met2 plane, so the two via arrays cannot overlap. Under that strip lies one biasnet pair for every drain,
centred on its switch, with ``c`` on the drain, one end on ``vl`` and the other on ``b``. The drain
column nearest the switch centre also drops on met2 to the divider tap, and the met3 over the strip is
cut around every drop. Below the dividers run the ``vl`` bus on met2 and a second p-tap strip, which
takes the divider ends on ``b``. Both strips reach the p-tap ring at its sides, and the dummies of the
array reach the ring through a met2 bridge beside the lower bar.

Every drain carries fixed capacitance in its divider, drop, connector and bus, a larger share of the off
capacitance of bit 0 than of the other bits, so the fingers of each bit are set one by one until every
bit steps within 2 % of its units of bit 0 at tt, ss and ff (rows ``ratio_SET``), on the extraction
with wiring resistance. Bit 0 must keep enough fingers for its on-resistance to stay small against its
unit at ss. With 2 fingers of 3 um, the small bank's bit 0 stepped 2.6 % shorter at ss than at tt, and
the ratio could not be held at every corner. The fingers of bits 1 to 3 also fix the LSB, which
the small set holds with 0.7 % to spare at ff.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - array
     - mimarray set of the capacitors
     - a set of params/mimarray.tcl
   * - l, finger_width
     - gate length and finger width of the switches
     - l at least 0.15, fingers wide enough for one met2 track
   * - fingers
     - switch fingers of bits 0 to 3
     - four whole numbers of at least 2
   * - lsb_ff
     - differential LSB at tt, (C(15) - C(0)) / 15 at 2.6 GHz, in fF
     - positive
   * - tolerance
     - percentage by which the LSB may stray from lsb_ff at any corner
     - above 0 and below 100
   * - hold
     - biasnet set of the drain dividers
     - a set of params/biasnet.tcl with an even number of segments, so that both ends lie at the bottom
   * - axis, ring
     - mirror axis (``x=0``) and guard ring (``ptap``)
     -

varactor
--------

Varactor pair of the tank: cap_var_lvt fingers with the gates of half p on ``p`` left of the axis and
half n its mirror image on ``n``. The wells of both halves are one n-well on ``vtune``, so the well is an
AC ground of the differential tank and its junction to the substrate loads only ``vtune``. Each finger is
drawn by the kit's generator (``sky130::sky130_fd_pr__cap_var_lvt_draw``, nf 1, no guard ring) in a
scratch cell, placed as an instance and flattened. The generator's extent is checked against the
expected well, so that a change of the generator cannot move a finger off the pitch.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - p, n
     - gates of half p and half n, the tank nodes, met2 straps on the outer sides
   * - vtune
     - wells of both halves, met2 strap on the axis, and the n-tap ring
   * - b
     - substrate, the p-tap ring around the n-well band

A row holds ``fingers / rows`` fingers at a pitch of l + 0.68 um, so that neighbouring fingers share a
diffusion contact column, and the rows are w + 0.55 um apart, so that neighbouring rows share a row of
poly contacts. Gate contacts lie at both ends of every finger. A met1 bar 0.3 um high runs along each
row of poly contacts and out to the gate strap, and the met1 sheet that the generator draws over each
row's contacts runs in to the ``vtune`` strap. The n-well fills the whole deep n-well of an ``nwell``
ring (tilco::ring_around), whose n-tap ring the ``vtune`` strap reaches with via1 at the bottom and the
top. A p-tap ring 1 um outside the n-well band ties the substrate, which is also the body terminal of
every finger in the extraction.

Magic's full rules count the gate of every cap_var_lvt as a tap of its own and report it under licon.16
(all taps must be contacted), for the kit generator's finger drawn alone as well. In the GDS the tap
under the gate is one polygon with the contact columns on both sides, and the kit's KLayout deck reports
nothing. The DRC items of the varactor cells therefore stand under a ``tool:`` row of the pending list,
and ``make tapcontact`` runs ``checks/tapcontact.py``, which checks that every tap polygon of each
varactor cell holds a licon, as rule licon.16 is written.

Every varactor row (capacitance, ratio, span and least Q) stands on the capacitance-only extraction
(parasitics "c"), in which the wiring has no resistance and the only loss is that of the kit's model.
Magic's resistance extraction crashes on every cell that holds a cap_var_lvt and a labelled substrate
(finding L11 of the design review). By hand, with the default extraction section of the kit's Magic tech
file, a finger of tilco_varactor_vco holds 3.42 fF at vtune 0 V and tt (656.8 fF a half over 192
fingers), 17.9 kohm at 2.6 GHz, so its Q of 13.6 stands for 1316 ohm of model resistance in series. The
poly licon (152 ohm) and mcon (9.3 ohm) at each end, each shared with the finger of the next row, add 161
ohm, and two columns of five licon (185 ohm) and five mcon, each column shared with the next finger, add
39 ohm, which alone take the Q to 17.9 kohm / (1316 + 200) ohm = 11.8.

For the whole half the contacts are 1.04 ohm. The met1 gate bars add 0.38 ohm in effect (9.2 ohm each
end to end), their via1 0.17 ohm, the met2 gate strap 0.85 ohm (2.6 ohm end to end, fed from the port at
its top), and the poly beside the gates, the n+ diffusion and the well sheets 0.23 ohm. That is about
2.7 ohm against the model's 6.85 ohm, so the least Q of the vco set would be about 93.2 / 9.5 = 9.8
instead of 13.6. The testbench reads the capacitance as C / (1 + 1 / Q^2), so the wiring would lower it by
only 0.5 %, and the capacitance, ratio and span rows hold. The least Q of every varactor row is an upper
bound.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - w, l
     - finger width and gate length
     - w from 1 to 20, l from 0.18 to 2, both multiples of 10 nm
   * - fingers, rows
     - fingers of each half, and the rows they fill evenly
     - at least 1, fingers a multiple of rows
   * - vg
     - gate voltage of the testbench, the tank's mean level
     - 0 to 1.8 V
   * - c_ff
     - differential capacitance at 2.6 GHz with vtune at 0, 0.9 and 1.8 V, at tt, in fF
     - three positive values
   * - tolerance
     - percentage by which each point may stray from c_ff at any corner
     - three positive values
   * - ratio, span_ff
     - least ratio and least difference of the 0 V point to the 1.8 V point at any corner
     - positive
   * - axis, ring
     - mirror axis (``x=0``) and guard ring (``nwell``)
     -

route
-----

Shielded differential route. Line p runs along y left of the axis and line n is its mirror image, both on
met4 over one met3 shield that spans the whole length and reaches 2 um beyond the outer edge of each
line. Each line carries the rm4 marker over its length except a 1 um pad at each end, so Magic extracts
it as a ``sky130_fd_pr__res_generic_m4`` device with w the line width and l the length less 2 um, and LVS
compares both. The testbench places the partial inductance of each line beside that resistor (design
review S3, below). The schematic holds one res_generic_m4 for each line and brings the shield
out as a port with no device, which signoff's LVS accepts. Pads and shield stop at the ends of the cell,
so routes can be abutted end to end.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - a_p, a_n
     - lower end of line p and line n (y = 0), met4 pad
   * - b_p, b_n
     - upper end of line p and line n, met4 pad
   * - s
     - shield, met3, tied to ground where the route is placed

Magic writes no LEF shape for met4 under the marker, so the LEF of a route is written with
``lef write -hide``. Everything outside the pins is then an obstruction, including the met4 between
the lines.

Magic gives the metal under the marker a node of its own, which holds the body capacitance of the line
and no device. signoff ties such a floating node to ground through 1e15 ohm and names it after its lower
left corner in um, with ``n`` for a minus sign (``net_n15_1_m4`` for line p of the vco set). The
testbench ``benches/route.tcl`` takes a body left of the axis as that of line p and splits each resistor
into two halves of l / 2 that meet at its body, a T section. It refuses a netlist without
res_generic_m4, a floating net that is not a met4 body, a line with no body or two, and a resistor line
it cannot read.

The testbench holds 10 mV along each line for the resistance. It then drives one line at both ends in AC
at 1 MHz with the other line, the shield and the substrate at AC ground, and takes the capacitance from
the imaginary part of the currents. A coupling below 1e-9 of the line capacitance reads as zero, because
lines with no coupling capacitor still pass about 1e-19 of it through the 1 mohm tie of the substrate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - r_ohm
     - resistance from the outer edge of pad a to that of pad b of the higher line
   * - r_ohm_per_mm
     - r_ohm over the whole length
   * - c_af_per_um
     - capacitance of the larger line over the whole length, coupling to the other line included
   * - cc_af_per_um
     - coupling between the lines over the whole length, the larger of the two directions
   * - l_nh
     - loop inductance at 2.6 GHz, line p against line n at ``a`` with the ``b`` ends joined

Magic extracts no inductance. The testbench reads both lines from the GDS through ``model/segments.py``,
stretches each into its end pads up to their middles and cuts it at its middle
(``annotate::route_halves``). Each half resistor of the T section takes the partial inductance of its
half line in series, from the same partial-inductance sum as the spiral (Grover's self term of a bar of
the line's width and met4 thickness, mutual terms at the strips' geometric mean distance), with K lines
between all four halves. The resistors keep the kit's model and Magic's width, so the corner and the
temperature coefficient still apply. A further copy drives line p against line n at ``a`` with both
``b`` ends joined at 2.6 GHz and prints the loop inductance as ``l_nh``. The inductors change the
printed resistance and capacitance by less than 1e-8 of their values (test
``route_inductors_leave_rc_vco``).

The met3 shield carries no current in the model. A solid shield under a differential pair carries eddy
currents that cancel part of the loop's flux. A probe that split the shield of the vco set into 1 um
strips gave 0.036 nH with the strip ends shorted and 0.065 nH with one square of sheet between them,
against the model's 0.0776 nH, and added about 0.4 ohm to the loop. The inductance rows and the link
figures of the design code are therefore upper bounds, and the loss of a route is understated. The route
resistors take no skin factor (1.23 for met4 at 2.6 GHz).

The pads carry no marker, so the capacitance-only extraction gives them no resistance, and Magic's
resistance extraction crashes on every cell that holds a metal resistor (finding L11 of the design
review). The testbench therefore reaches each end of a line through a res_generic_m4 of the pad's size
(1 um long, the line's width), which adds 0.1 square at each end of a vco line and 0.5 square at each
end of a small line (10 % of its resistance).

Every route row stands on the capacitance-only extraction (parasitics "c"). The resistance figures are
nevertheless those of the drawn metal, because the line under the marker is the kit's res_generic_m4 and
the testbench adds the pads. By hand, a vco line is 100 / 10 = 10 squares of met4 at the tech file's
0.047 ohm, 0.47 ohm against 0.4612 ohm at tt from the kit's model (the small and large sets give 0.47
and 0.94 ohm against 0.4658 and 0.9215 ohm). The resistance extraction would add only the spread of that
resistance along the line. With about 102 fF on a vco line, omega R C at 2.6 GHz is
2 pi * 2.6e9 * 0.47 * 102e-15 = 8e-4, and the T section of the testbench already holds that spread.

The targets are budgets that every figure must stay below at every corner (rows ``route_r_SET``,
``route_c_SET``, ``route_cc_SET`` and ``route_l_SET``). r_max is the kit's met4 at ss and 125 C over the whole length, 0.053
ohm per square over w - 0.09 um and 32 % above its value at 30 C, rounded up. c_max is Magic's met4 over met3 in the
kit's tech file (84.03 aF/um2 over the width and 70.52 aF/um of fringe at each edge) plus the sidewall
coupling to the other line, 94.0 aF/um over (spacing + 0.57 um), all plus 10 % for the fringe to the
substrate beyond the shield. cc_max is the sidewall coupling plus 10 %. Magic extracts sidewall coupling
only within its side halo of 8 um, so the lines of the vco set, 10 um apart, show none, and row
``route_cc_vco`` cannot fail. The extracted capacitance is the same at every corner. l_max is Grover's
loop inductance of two bars of the drawn length, twice the self inductance of one bar less the mutual
inductance at the strips' geometric mean distance, plus 5 %, which covers the testbench's shorter lines
(4.4 % below Grover's figure for the small set) and its body capacitance (0.2 % above for the large
set). The figures by hand are 0.07762 nH (vco), 0.013444 nH (small) and 0.19623 nH (large).

The kit's metal resistor models refer tc1 and tc2 to tref = 30 C. ngspice 45 ignores tref on an r model
and refers them to tnom, 27 C, so every simulated metal resistance reads high against the kit's intent,
by 1.0 % at 27 C, 0.7 % at 125 C and 1.4 % at -40 C. The figures below include this error.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - length
     - length of each line, pads included
     - at least 3 um
   * - width
     - width of each line
     - at least 0.3 um (met4.1)
   * - spacing
     - gap between the lines
     - at least 0.3 um, or 0.4 um for lines wider than 3 um (met4.2 and met4.5b), a multiple of 10 nm
   * - r_max
     - budget of r_ohm at every corner, in ohm
     - positive
   * - c_max, cc_max
     - budgets of c_af_per_um and cc_af_per_um at every corner, in aF/um
     - positive
   * - l_max
     - budget of l_nh at every corner, in nH
     - positive
   * - axis, ring
     - mirror axis (``x=0``) and guard ring (``none``)
     -

spiral
------

Differential square spiral in met5 under the rm5 marker, centred on the origin and mirrored about x=0.
Its turns are concentric square tracks, each split into a left and a right half at a gap on the axis. The
A winding starts at the bottom of its outer turn and runs inward, and adjacent turns swap sides at a
crossover in the gap, at the top after an even turn and at the bottom after an odd one. Both paths enter
and leave a crossover through bare met5 pads of the track's width. One path crosses on met5 and the other
passes under it on met4 under rm4, with a via4 array in each of its pads. The p path crosses on met5 at
the top and the n path at the bottom, so the underpasses are shared out between the paths.

Every marked stretch between two pads is one ``sky130_fd_pr__res_generic_m5`` or ``_m4`` device whose l
is the length of its centre line, bends included, and LVS compares w and l of each. The symbol writes
these devices in LVS mode from the same plan that the generator draws (``tilco::spiral_devices``).
Magic's l agrees with it exactly on all three sets. Netgen merges the two met5 segments on either side of
a bare pad into one, so the extracted netlist names such a pad after its corner (``net_n17_90_m5``), and
every other node by the schematic (``x1_x0a_n``). In simulation the symbol writes the lumped model of
the same plan (doc/spiral_model.rst). A p-tap ring (``b``) surrounds the spiral at the clearance. It is
open at the axis below the ports (kind ``ptap_open``), and ``make loops`` proves that no closed loop in
the spiral's field takes more than 1 % of a mode's Q.

A plain spiral starts at the pads ``a_p`` and ``a_n`` at the bottom of its outer turn and closes its
innermost turn across the axis. A star starts its A winding in the same way and ends it in the
common-node columns ``c_p`` and ``c_n``, beside the axis at the end where its innermost turn arrives.
Each column also starts the B winding, ``b_turns`` turns of the branch width that begin ``separation``
um further in, run back along the same side and on inward with crossovers of their own, and end in the
pads ``b_p`` and ``b_n`` at the end of the innermost turn. The trunk is two wires, a branch width long
and wide, from the columns to the supply pad ``v`` on the axis in the middle of the separation. Both
ports therefore lie on the axis, ``a_p`` and ``a_n`` on the outer turn and ``b_p`` and ``b_n`` in the
hollow, which the B side of the tank occupies.

Current that flows from either port towards the common nodes circulates in one sense in every turn it
passes, so the two windings aid each other and the trunk adds to both (design review B6). A star drawn
with its windings in the opposite sense, as the earlier drawing ran its trunk against the B loop and
the A winding, cancels flux between paths whose resistances add. The separation sets the coupling of
the two windings, and with it M, which the design code asks to be about a fifth of the geometric mean
of L_AA and L_BB.

A twin is a met4 wire under rm4 drawn under a met5 wire along the same centre line and between the same
two pads, so that the two carry the current in parallel. ``stack`` names the short branches of a star
whose met5 has a twin (``b`` for every turn of the B winding, ``v`` for the trunk), and ``stack_turns``
counts the turns of the A winding, from the inside, that have one. The pads at both ends of a twin hold
met4 and a via4 array, and the crossover underpasses and their met5 counterparts have none. Each twin is
a ``res_generic_m4`` device of the same w and l as its met5 wire, extracted and compared by LVS like
every other segment, and the model couples it to its met5 wire through the strips' own mean distance
and drops the capacitance between the two bodies (doc/spiral_model.rst). The inner turns of the A
winding lie next to the common node, near ground in every mode, and the outer turns carry the largest
voltage, so twins on the inner turns lower the resistance of branch a with the least rise of its
capacitance.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - a_p, a_n
     - ends of the A winding (port A of the tank), met5 pads at the bottom of the outer turn
   * - c_p, c_n
     - common nodes of a star, met5 columns from the innermost turn of A to the outer turn of B
   * - v
     - supply tap of a star, met5 pad on the axis in the separation
   * - b_p, b_n
     - ends of the B winding of a star (port B of the tank), met5 pads at the end of its innermost turn
   * - b
     - p-tap ring

A crossover cannot be its own mirror image layer by layer, because one path must pass under the other.
``checks/symmetry.py`` therefore compares met4, via4 and met5 as one layer, and rm4 and rm5 as one, in a
strip about the axis that holds the crossovers and their pads (``crossover``, the gap plus the wider
track, 20.9 um for the vco set), and every layer alone outside it. The common-node columns reach beyond
the strip and are compared layer by layer. The tests plant a turn 5 nm longer on one side and an
underpass that stops short of its pad, and both fail. The underpasses are balanced where the crossovers
of a path fall as often at the top as at the bottom, as the vco set's four do. The large set's two both
lie at the top, so its n path passes under twice and its p path never, which the model sees as a small
difference in the met4 length of the two paths.

Magic writes no LEF shape for metal under a resistor marker, so the LEF is written with
``lef write -hide``, as for the route.

The inductance and Q come from the lumped model of doc/spiral_model.rst. The testbench
``benches/spiral.tcl`` reads the geometry from the GDS that signoff checked, annotates the extraction once
for each band at 1.6, 2.6 and 3.9 GHz, and runs one AC analysis at each band with the ring and the supply
pad at ground. A plain spiral is driven from ``a_p`` to ``a_n``. A star is driven at port a
(``a_p``, ``a_n``), b (``b_p``, ``b_n``) and c (``c_p``, ``c_n``) in turn, each in a copy of its own,
and its branches come from the differential impedances of the three ports. With Z_XY the voltage of port
X with port Y driven by 1 A, branch a is Z_aa - Z_ac - Z_ca + Z_cc, branch b is Z_bb - Z_bc - Z_cb + Z_cc
and the trunk v is Z_cc. Each figure is L = Im(Z) / omega and Q = Im(Z) / Re(Z) of its branch, and the
coupling coefficients k_ab, k_av and k_bv come from the mutual terms of the same matrix.

The modes of the tank see the port matrix of a star, not its branches. With the supply pad grounded and
the common nodes free, ports a and b form a two-port, and the testbench prints its self inductances
L_AA = Im(Z_aa) / omega and L_BB = Im(Z_bb) / omega and the mutual inductance M = Im(Z_ba) / omega at
each band. Three more copies are wired as the mode switches wire the ports: the low mode with port b
shorted and driven at a, the high mode with port a shorted and driven at b, and the mid mode with
``a_p`` joined to ``b_p`` and ``a_n`` to ``b_n``. Each is measured at its own band (1.6, 3.9 and 2.6 GHz)
and gives the mode's inductance and Q. For a lossless two-port they are L_AA - M^2 / L_BB, L_BB -
M^2 / L_AA and (L_AA L_BB - M^2) / (L_AA + L_BB - 2M). A positive M means that a current into ``a_p``
raises ``b_p`` above ``b_n``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - l_aa_BAND_nh, l_bb_BAND_nh, m_BAND_nh
     - port matrix at each band (``1g6``, ``2g6``, ``3g9``)
   * - l_low_nh, q_low
     - low mode at 1.6 GHz, port b shorted
   * - l_mid_nh, q_mid
     - mid mode at 2.6 GHz, ports a and b joined
   * - l_high_nh, q_high
     - high mode at 3.9 GHz, port a shorted

The rows of a star hold each mode's inductance at its band within ``mode_tolerance`` and its Q at every
corner, which are the figures the tank sees, and the port matrix at each band within ``l_tolerance``.
The vco set takes its modal inductances from the design code (build/design/matrix.tcl, doc/tank_design.rst)
within 3 %, and its mid mode must reach the design code's Q of 6.5 at tt. The port matrix rows and the
rows of branches a and b hold the figures of the tt run as regression guards of the drawing. They mean
most at 1.6 and 2.6 GHz. At 3.9 GHz L_AA, M and branch a are taken with port B open, near the A
winding's own resonance, which no mode sees, since the high mode shorts port A. The trunk, a stub in the
separation of about 0.02 nH, carries no row.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - kind
     - ``plain`` or ``star``
     -
   * - turns
     - turns of the A winding
     - at least 1
   * - width, branch_width
     - track of the A winding, and of the B winding and the trunk of a star
     - at least 1.6 um (met5.1), a multiple of 10 nm
   * - spacing
     - gap between adjacent turns
     - at least 1.6 um (met5.2)
   * - size
     - outer edge of the outer turn
     - a multiple of 10 nm, room for the pads of the innermost turn
   * - b_turns, separation
     - turns of the B winding of a star, and the gap between the A and B windings
     - at least 1; at least branch_width plus twice the spacing, a multiple of 10 nm
   * - clearance
     - outer edge to the p-tap ring
     - at least 1 um
   * - l_nh, l_tolerance
     - inductance of each guarded branch (a, and b of a star) at the three bands in nH, from the tt
       run, and the percent it may stray at any corner
     - three positive values for each guarded branch
   * - stack
     - short branches of a star with a met4 twin under their met5: ``b`` for every turn of the B
       winding, ``v`` for the trunk
     - each once, none for a plain spiral
   * - stack_turns
     - turns of the A winding, from the inside, with a met4 twin
     - 0 to turns
   * - q_min
     - least Q of each guarded branch at the three bands at every corner, 95 % of the ss figure unless
       a target sets it
     - three positive values for each guarded branch
   * - q_tt
     - targets at tt alone: a band (``1g6``, ``2g6``, ``3g9``) and a least Q for some guarded
       branches, each a row of prims.toml with ``corners = ["tt"]``
     - a guarded branch, a band and a positive value
   * - matrix_nh
     - L_AA, L_BB and M of a star at the three bands in nH, from the tt run, within l_tolerance
     - three values for each, L_AA and L_BB positive; empty for a plain spiral
   * - modes_nh, mode_tolerance
     - inductance of each mode of a star at its band (``low``, ``mid``, ``high``) and the percent it
       may stray at any corner
     - a positive value for each mode; empty for a plain spiral
   * - mode_q_min, mode_q_tt
     - least Q of each mode at every corner, and at tt alone for some modes
     - positive values; empty for a plain spiral
   * - loop_q
     - Q against which the loop check judges a loop, for each mode of a star or branch a of a plain
       spiral at the three bands, the highest figure of the sign-off's corners rounded up
     - a positive value for each mode, or three for branch a
   * - axis, ring
     - mirror axis (``x=0``) and guard ring (``ptap_open``)
     -

Spiral levers
~~~~~~~~~~~~~

The vco set is drawn to the design code's modal inductances (doc/tank_design.rst), and its mid mode must
reach a Q of 6.5 at tt. The drawing was first chosen on the lumped model of the schematic
(``tilco::spiral_model``) and then tuned on the extraction with ``signoff sim``, because the schematic
model has no capacitance between turns and reads the modes 5 to 8 % low. On the extraction the mid and
high modes moved together with the width of A, the separation and the width of B, and only the twins
of the A winding moved them apart. With the A winding's turns all twinned the mid mode lay 3 % above
the high mode against the target, and with the inner two twinned it lies within 1 %.

The levers of the twins and of a shield were studied with ``make levers`` (``tclsh benches/levers.tcl``,
results in build/levers/levers.txt) on the schematic model at commit 1121511. Each variant is the
vco set with the parameters named, at signoff's tt and ss corners. The shielded variants put a grounded
met1 plane under the spiral in the model only; no cell draws it.

.. list-table::
   :header-rows: 1

   * - Variant
     - Change from the vco set
     - Low: L (nH), Q tt / ss
     - Mid: L (nH), Q tt / ss
     - High: L (nH), Q tt / ss
     - L_AA at 3.9 GHz (nH)
   * - ``start``
     - no twin
     - 7.732, 4.91 / 3.19
     - 2.096, 6.26 / 4.13
     - 2.240, 7.26 / 4.76
     - 9.278
   * - ``stack_b``
     - twins under the B winding
     - 7.717, 4.97 / 3.21
     - 2.071, 8.38 / 5.67
     - 2.218, 9.67 / 6.62
     - 9.285
   * - ``stack_bv``
     - twins under B and the trunk
     - 7.717, 4.97 / 3.22
     - 2.070, 8.48 / 5.74
     - 2.217, 9.75 / 6.67
     - 9.285
   * - ``stack_bv_a1``
     - and under the innermost turn of A
     - 7.678, 5.53 / 3.60
     - 2.070, 8.59 / 5.82
     - 2.216, 9.77 / 6.69
     - 9.305
   * - ``chosen``
     - and under the inner two turns of A
     - 7.676, 6.24 / 4.11
     - 2.079, 8.57 / 5.85
     - 2.216, 9.81 / 6.72
     - 9.557
   * - ``stack_all``
     - and under all three turns of A
     - 7.784, 6.96 / 4.66
     - 2.104, 8.24 / 5.69
     - 2.215, 9.85 / 6.75
     - 10.334
   * - ``shield``
     - no twin, met1 shield
     - 7.900, 5.10 / 3.25
     - 2.151, 6.81 / 4.33
     - 2.282, 7.84 / 4.98
     - 12.411
   * - ``chosen_shield``
     - the vco set with a met1 shield
     - 7.875, 6.65 / 4.25
     - 2.153, 10.00 / 6.42
     - 2.289, 11.54 / 7.41
     - 13.975

- Twins under the B winding raise the Q of the mid mode by 34 % and of the high mode by 33 %, and the
  mid mode's inductance falls by 1.2 %. Without them the mid mode reaches 6.26 at tt, short of 6.5. The
  trunk's twins add about 1 %.
- Twins under the A winding raise the Q of the low mode, by 11 % for the innermost turn and 26 % for
  the inner two. The outer turn carries the port's full swing, and its twin raises L_AA at 3.9 GHz by
  8 % and lowers the mid mode's Q, so it was left out.
- A grounded met1 shield removes the substrate resistance and raises the mid mode's Q by 17 %, but its
  capacitance raises L_AA at 3.9 GHz by 46 % and every modal inductance by 2.6 to 3.6 %, so no cell draws
  one.

The extracted figures of the vco set, from signoff, are in the table of the sign-off results below. The
last rows of the study repeat the sweep of finding L10 on the vco set at tt: with the substrate
resistivity at 1, 10, 100 and 1e5 ohm cm, and again with the shield, under which the figures do not
move with the resistivity (test ``levers_shield_ignores_resistivity``).

.. list-table::
   :header-rows: 1

   * - Resistivity (ohm cm)
     - Q low, bare / shielded
     - Q mid, bare / shielded
     - Q high, bare / shielded
   * - 1
     - 6.70 / 6.65
     - 10.00 / 10.00
     - 11.50 / 11.54
   * - 10
     - 6.24 / 6.65
     - 8.57 / 10.00
     - 9.81 / 11.54
   * - 100
     - 6.16 / 6.65
     - 9.06 / 10.00
     - 10.70 / 11.54
   * - 1e5
     - 7.07 / 6.65
     - 10.84 / 10.00
     - 12.43 / 11.54

Bare, the assumed 10 ohm cm gives the least Q of the mid and high modes, and the low mode is 1.4 %
lower at 100 ohm cm (6.16 against 6.24). The earlier drawing of the vco set, whose trunk ran against
the B loop, was studied in the same way at commit 0bc90ca for finding L9; the variants of that study
no longer apply to the present drawing.

Parameter sets
--------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Set
     - Use
   * - tilco_ring_ptap
     - ptap, 20 by 20 um
     - p-tap ring of the size of a small cell
   * - tilco_ring_nwell
     - nwell, 20 by 20 um
     - n-well over deep n-well, the ring of the varactors
   * - tilco_ring_small
     - ptap, 4 by 2 um
     - smaller ring
   * - tilco_ring_large
     - nwell, 100 by 60 um
     - larger ring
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
     - ron 1 ohm, 5 um fingers (1600 um, 8 rows of 40)
     - S_Z between the ports
   * - tilco_modesw_sxy
     - ron 4 ohm, 5 um fingers (400 um, 2 rows of 40)
     - S_X and S_Y across a port
   * - tilco_modesw_small
     - ron 20 ohm, 5 um fingers (80 um, 1 row of 16)
     - smaller switch
   * - tilco_modesw_sz_iso
     - ron 1 ohm, 5 um fingers (1600 um, 8 rows of 40), isolated, feed hold (100 kohm)
     - S_Z in isolated p-wells, the lever of design review B1
   * - tilco_modesw_tank_sz
     - ron 4 ohm, 5 um fingers (400 um, 2 rows of 40), isolated, feed hold
     - S_Z of tilco_vco (doc/tank_design.rst)
   * - tilco_modesw_tank_sx
     - ron 17.8 ohm, 5 um fingers (90 um, 1 row of 18)
     - S_X of tilco_vco
   * - tilco_modesw_tank_sy
     - ron 26.7 ohm, 5 um fingers (60 um, 1 row of 12, the least that draws)
     - S_Y of tilco_vco

   * - tilco_biasnet_gate
     - 20 kohm, w 0.69, 4 segments of 9.49 um
     - gate bias of the cores of tilco_vco
   * - tilco_biasnet_hold
     - 100 kohm, w 0.35, 4 segments of 24.12 um
     - the drain-hold divider of each bank drain
   * - tilco_biasnet_small
     - 3 kohm, w 0.35, 1 segment of 2.04 um
     - smaller network
   * - tilco_biasnet_large
     - 500 kohm, w 0.35, 16 segments of 30.39 um
     - larger network
   * - tilco_mimarray_vco
     - 6 um units, 4 by 4, groups 1, 2, 4 and 8
     - capacitors of the bank of port A
   * - tilco_mimarray_small
     - 4 um units, 4 by 4, groups 1, 2, 4 and 8
     - smaller array
   * - tilco_mimarray_large
     - 8 um units, 4 by 5, groups 1, 2, 4 and 8
     - larger array
   * - tilco_mimbank_vco
     - array vco, fingers 6, 17, 33 and 54 of 3.25 um, hold divider, LSB 30 fF
     - bank of port A of tilco_vco
   * - tilco_mimbank_small
     - array small, fingers 3, 13, 23 and 41 of 3 um, hold divider, LSB 13.5 fF
     - smaller bank
   * - tilco_mimbank_large
     - array large, fingers 10, 24, 47 and 78 of 3 um, hold divider, LSB 56.5 fF
     - larger bank
   * - tilco_varactor_vco
     - w 2, l 0.18, 192 fingers in 8 rows, vg 0.3 V
     - varactor of port A, span of 1.5 LSB of tilco_mimbank_vco at ss
   * - tilco_varactor_small
     - w 1, l 0.18, 160 fingers in 8 rows
     - smaller fingers, span of 1.5 LSB of tilco_mimbank_small
   * - tilco_varactor_large
     - w 3, l 0.25, 160 fingers in 8 rows
     - larger fingers, span of 1.5 LSB of tilco_mimbank_large
   * - tilco_route_vco
     - length 100, width 10, spacing 10 (20 um pitch), budgets 0.75 ohm, 1090 and 10 aF/um
     - 100 um tank link of design review S3
   * - tilco_route_small
     - length 20, width 2, spacing 2, budgets 0.75 ohm, 380 and 41 aF/um
     - smaller route
   * - tilco_route_large
     - length 300, width 15, spacing 5, budgets 1.5 ohm, 1560 and 19 aF/um
     - larger route
   * - tilco_spiral_vco
     - star, 3 turns of A of 12.5 um, 3 turns of B of 12.6 um 66.4 um inside them, spacing 2.4 um,
       420 um, twins under B, the trunk and the inner 2 turns of A
     - the tank inductor of tilco_vco, drawn to the modes of the design code's port matrix (L_AA 8.335,
       L_BB 2.476 and M 0.900 nH)
   * - tilco_spiral_plain
     - plain, 3 turns of 10 um, spacing 2 um, 200 um
     - two-port spiral, compared with Mohan's expression
   * - tilco_spiral_large
     - star, 2 turns of A and 2 of B of 20 um, 60 um apart, spacing 3 um, 500 um, no twin
     - larger star with wider tracks

Sign-off results
----------------

The figures below come from ``signoff run signoff/prims.toml`` at commit 1bb1a73, which ended SIGNOFF
OPEN. Every cell passed DRC (KLayout deck and Magic's full rules), extraction and LEF, every cell with a
device passed LVS, all 45 characterisation rows passed at tt, ss and ff, and the three library faults
were caught. The one open item is the LVS of the four ring cells, which signoff refuses because their
schematic holds no device (the ``tool:`` row of signoff/pending). make test ran the guard-ring check on
every cell with a ring and the symmetry check on every cell with an axis, and all passed. Mismatch was
not simulated.

The mode switches, pairs and tail switches are extracted with their wiring resistance (parasitics
"rc"). The on-resistance is that of the worse device, with the gate at 1.8 V and 10 mV across, driven at
the centre of each plate. The off capacitance is the capacitance at 2.6 GHz from each drain or source to
every other port with the gate at 0 V, the larger side, which the tank sees in the modes where the switch
is off. Both come from ``benches/ron.tcl`` in ``signoff run signoff/prims.toml`` at commit 6c1e97a, and
those of the isolated sets and the sets of tilco_vco from the run at commit 4a5ce93. An isolated set is
measured with its gates fed from ``vg`` (1.8 V on, 0 V off) and its bodies from ``vb`` (0 V) through the
feed resistors, and its deep n-well at 1.8 V. Its row ``coff_SET`` holds the larger side at 80 % of the
substrate switch of the same width at tt (1532 fF at 1600 um).

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Target (ohm)
     - tt 27 C (ohm)
     - ss 125 C (ohm)
     - ff -40 C (ohm)
     - Off, drain / source, tt (fF)
     - Area (um2)
   * - tilco_modesw_sz
     - 1600
     - 1
     - 0.765
     - 0.949
     - 0.615
     - 1516 / 1532
     - 2783
   * - tilco_modesw_sxy
     - 400
     - 4
     - 2.958
     - 3.690
     - 2.355
     - 386 / 391
     - 788
   * - tilco_modesw_small
     - 80
     - 20
     - 14.98
     - 18.66
     - 11.96
     - 78.6 / 81.7
     - 248
   * - tilco_modesw_sz_iso
     - 1600
     - 1
     - 0.767
     - 0.950
     - 0.616
     - 1036 / 1037
     - 4677
   * - tilco_modesw_tank_sz
     - 400
     - 4
     - 2.963
     - 3.695
     - 2.360
     - 262.4 / 262.7
     - 4547
   * - tilco_modesw_tank_sx
     - 90
     - 17.8
     - 13.22
     - 16.48
     - 10.53
     - 88.2 / 91.2
     - 266
   * - tilco_modesw_tank_sy
     - 60
     - 26.7
     - 20.07
     - 24.97
     - 16.02
     - 59.2 / 62.4
     - 214

Magic's default extraction style holds the typical sheet and contact resistances, so the wiring adds the
same resistance at every corner and the spread over the corners is the device's. The off capacitance is
about 0.95 fF per um of width, half of it the device (junction, overlap and intrinsic drain capacitance
from the kit's model) and half the finger wiring, where every drain column runs beside two source
columns.

Before the redraw (commit edb1baf) the switches were sized from 1100 ohm um and joined their tracks
through met3 straps beside the rows, with the labels at the top of the straps. The table gives their
figures from the same benches, run with signoff on the layout of edb1baf, with capacitance only and with
resistance, and the off capacitance from the capacitance-only run. The width grew by 40 % for sz, 43 % for
sxy and a third for small, and the off capacitance by about the same ratios. The area of sz grew by 13 %
and that of sxy by 3 %, and small, which lost its straps, shrank by 18 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - ss, capacitance only (ohm)
     - ss, with resistance (ohm)
     - Off, drain, tt (fF)
     - Area (um2)
   * - tilco_modesw_sz
     - 1140
     - 0.926
     - 2.007
     - 1078
     - 2457
   * - tilco_modesw_sxy
     - 280
     - 3.772
     - 5.723
     - 266
     - 765
   * - tilco_modesw_small
     - 60
     - 17.60
     - 24.70
     - 58.6
     - 304

Where the resistance of tilco_modesw_sz sits was measured by ``make split`` (``benches/split.tcl``). It
extracts the cell as signoff does, then again with the resistance of one layer or via set to 1 milliohm
per square or per cut in a copy of the kit's Magic tech file, and again with all of them. The share of a
layer is the fall of the on-resistance at tt when it is taken out. Because the paths share current, the
shares add up to 4 % (before) and 6 % (after) more than the whole wiring. The base figure is within
1e-5 ohm of signoff's. The redrawn layout is that of commit
6c1e97a, and the earlier one that of commit edb1baf, measured with the tool of commit f35a69c.

.. list-table::
   :header-rows: 1

   * - Share at tt (ohm)
     - edb1baf, w 1140
     - 6c1e97a, w 1600
   * - on-resistance
     - 1.7395
     - 0.7654
   * - every layer and via at 1 milliohm
     - 0.6884
     - 0.4800
   * - diffusion
     - 0.0478
     - 0.0313
   * - licon
     - 0.2508
     - 0.1681
   * - li
     - 0.0064
     - 0.0043
   * - mcon
     - 0.0125
     - 0.0085
   * - met1
     - 0.0038
     - 0.0026
   * - via1
     - 0.0131
     - 0.0089
   * - met2
     - 0.1540
     - 0.0031
   * - via2
     - 0.0397
     - 0.0101
   * - met3
     - 0.5635
     - 0.0113
   * - via3
     - 0
     - 0.0087
   * - met4
     - 0
     - 0.0057
   * - via4
     - 0
     - 0.0134
   * - met5
     - 0
     - 0.0277
   * - the model's nrd and nrs
     - 0.1196
     - 0.0808

The licon and the diffusion between gate and contact are the floor: 0.199 ohm of the 0.285 ohm of wiring
in the redrawn cell, about 320 ohm um, which only width lowers. The columns of li, mcon, met1 and via1
add 0.024 ohm, and the tracks, plates and their vias the last 0.080 ohm, against 0.757 ohm in the
straps and tracks before. At the old width of 1140 um the floor alone is 0.30 ohm, which with the
device's 0.93 ohm at ss is beyond the 1 ohm target, so no wiring could meet the row without more width.

Part of the floor is counted twice. The kit's nfet_01v8 subcircuit puts rsh times nrd at the drain and
rsh times nrs at the source, with nrd and nrs 0.14 / w by default and rsh near 443 ohm, which stands for
the contact and diffusion of each finger. Magic writes neither nrd nor nrs, so the model keeps its term,
and the extraction adds its own licon and diffusion beside it. Setting nrd and nrs to zero on every
device of the extracted netlist lowers the on-resistance by 0.081 ohm at tt (0.120 ohm before the
redraw), which is the share that the model already holds. The rows stay on the figure with both, the
conservative one, so the switch of the signed-off figure is about 0.08 ohm worse than the drawn one.

The testbench ``benches/res.tcl`` holds ``c`` at 0.9 V and ``p`` and ``n`` at 0.89 V and divides the
10 mV by the current of each side. The kit's model has no voltage coefficient, so the step does not
change the figure. With 20 % tolerance the larger side must stay below 1.2 times value (row
``res_SET``) and the smaller side above 0.8 times value (row ``res_low_SET``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Target (ohm)
     - tt 27 C (ohm)
     - ss 125 C, res high (ohm)
     - ff -40 C, res low (ohm)
   * - tilco_biasnet_gate
     - 20000
     - 19981
     - 23637 (+18.3 %)
     - 16887 (-15.5 %)
   * - tilco_biasnet_hold
     - 100000
     - 99845
     - 116522 (+16.5 %)
     - 85669 (-14.3 %)
   * - tilco_biasnet_small
     - 3000
     - 2993.0
     - 3449.3 (+15.0 %)
     - 2592.4 (-13.6 %)
   * - tilco_biasnet_large
     - 500000
     - 499194
     - 582769 (+16.6 %)
     - 428204 (-14.4 %)

The testbench ``benches/cap.tcl`` drives each top plate in AC with every other port at AC ground and
takes each group's capacitance from the current in its bottom plate. It runs the same measurement on the
netlist with the MIM devices removed, which gives the extracted coupling between the plates, and a lone
PDK unit in the same deck gives the reference at the corner. The unit is the capacitance of a group over
its units, the largest of the eight groups in the table. Coupling is the largest over the groups, in
percent of the lone unit. Match is the drawn MIM against the lone unit, and spread the largest over the
smallest unit of the eight groups. The rows hold the unit within unit_ff and its tolerance (30 %),
match within 1 %, coupling within 12 % and spread within 1 %. The array and bank figures come from
``signoff run signoff/prims.toml`` at commit 280f7aa, which ended SIGNOFF OPEN with the bank's Q rows
below, the LVS of the ring cells and the DRC of the varactor cells as its open items. The met5 feed and the
wider spines raised the coupling of each unit by 0.3 to 0.7 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Unit (fF)
     - Coupling (%)
     - Match (%)
     - Spread (%)
   * - tilco_mimarray_vco
     - tt / ss / ff
     - 80.11 / 91.44 / 69.73
     - 5.91 / 5.14 / 6.85
     - 0 / 0 / 0
     - 0.38 / 0.34 / 0.44
   * - tilco_mimarray_small
     - tt / ss / ff
     - 36.89 / 42.63 / 31.72
     - 7.11 / 6.09 / 8.36
     - 0 / 0 / 0
     - 0.64 / 0.55 / 0.75
   * - tilco_mimarray_large
     - tt / ss / ff
     - 140.2 / 159.0 / 122.9
     - 5.57 / 4.88 / 6.41
     - 0 / 0 / 0
     - 0.38 / 0.34 / 0.44

The testbench ``benches/bank.tcl`` holds the top plates at 0.3 V, drives them differentially at 2.6 GHz,
the highest band in which the bank of port A is used, and steps the code from 0 to 15 with ``vl`` at
1.8 V. The LSB is (C(15) - C(0)) / 15 of the differential capacitance. The ratio is the largest error
of bits 1 to 3 against bit 0 scaled by their units, and DNL the largest error of the 15 steps against
the LSB. Hold is the lowest and highest DC voltage of the eight switch drains at code 0. The rows hold
the LSB within lsb_ff and 25 %, the ratio within 2 %, DNL within 0.5 LSB and hold between 0.6 and 1.1 V.
Every bank set is extracted with its wiring resistance (parasitics "rc"). Q is the imaginary over the
real part of the differential admittance at code 0 (no switch on) and code 15 (every switch on). Rows
``q0_SET_CORNER`` and ``q15_SET_CORNER`` hold it at 90 % of the capacitance-only figure of the same set
and corner on the layout of commit edb1baf, from ``signoff sim signoff/prims.toml bank_SET --corner
CORNER`` at that commit.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - LSB (fF)
     - Ratio (%)
     - DNL (LSB)
     - Hold (V)
   * - tilco_mimbank_vco
     - tt / ss / ff
     - 29.67 / 34.26 / 25.30
     - 0.48 / 0.93 / 0.40
     - 0.248 / 0.239 / 0.253
     - 0.900 / 0.900 / 0.900
   * - tilco_mimbank_small
     - tt / ss / ff
     - 12.29 / 14.60 / 10.20
     - 0.95 / 1.13 / 1.28
     - 0.350 / 0.342 / 0.363
     - 0.900 / 0.900 / 0.900
   * - tilco_mimbank_large
     - tt / ss / ff
     - 54.45 / 61.48 / 47.30
     - 1.16 / 1.68 / 0.97
     - 0.258 / 0.259 / 0.255
     - 0.900 / 0.900 / 0.900

At ss transistors and 125 C with the kit's low resistor and capacitor corner, a crossing of passives
against transistors that none of the sign-off corners reaches, the LSB of tilco_mimbank_small falls
below its row ``lsb_low_small`` (10.125 fF, lsb_ff less 25 %) and the set fails, a case that stands in
signoff/pending as ``tilco:corners:mimbank_small``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Q at code 0, capacitance only at edb1baf
     - Q at code 0, rc
     - Q at code 15, capacitance only at edb1baf
     - Q at code 15, rc
   * - tilco_mimbank_vco
     - tt / ss / ff
     - 64.26 / 66.47 / 62.17
     - 48.00 / 47.55 / 48.40
     - 26.48 / 16.61 / 52.01
     - 11.83 / 8.53 / 15.57
   * - tilco_mimbank_small
     - tt / ss / ff
     - 37.24 / 38.02 / 36.68
     - 42.07 / 41.62 / 42.62
     - 26.92 / 15.99 / 43.04
     - 18.22 / 12.70 / 24.83
   * - tilco_mimbank_large
     - tt / ss / ff
     - 81.21 / 84.14 / 78.48
     - 52.93 / 52.06 / 53.60
     - 21.27 / 13.47 / 40.14
     - 7.62 / 5.66 / 9.81

On the layout of commit edb1baf the rc extraction gave tilco_mimbank_vco a Q of 19.7 at code 0 and 5.95
at code 15 at tt. Only q0_small meets its rows. The others stand in signoff/pending with their best
figures (finding L4 of the design review).

Where the resistance sits was measured by ``make split`` on tilco_mimbank_vco at tt: the differential
series resistance G / (G^2 + B^2) from the testbench's C and Q at codes 0 and 15, as signoff extracts the
cell, and again with one layer or contact type at 1 milliohm per square or per cut. A share is the fall
that one such variant gives. Shares overlap where two paths run in parallel, as the tap diffusion does
with the met1 of the tap strip, so they do not add up to the wiring share, which sets every group at 1
milliohm at once. The model share sets nrd and nrs to zero on every switch. The split of the layout of
commit edb1baf was run with the tool of commit 280f7aa on that layout's GDS.

.. list-table::
   :header-rows: 1

   * - Share (ohm)
     - Code 0, edb1baf
     - Code 0, 280f7aa
     - Code 15, edb1baf
     - Code 15, 280f7aa
   * - whole extraction
     - 18.60
     - 6.95
     - 15.81
     - 7.62
   * - all wiring
     - 12.06
     - 1.75
     - 12.27
     - 3.89
   * - li (gate straps, risers, columns)
     - 4.77
     - 0.16
     - 3.63
     - 0.39
   * - poly and its contacts (gates)
     - 1.30
     - 0.47
     - 0.00
     - 0.00
   * - met4 (top-plate bar and spines)
     - 1.91
     - 0.03
     - 2.02
     - 0.03
   * - met5 and via4 (top-plate feed)
     - 0
     - 0.17
     - 0
     - 0.20
   * - met2 (tracks, connectors, drain tracks)
     - 1.04
     - 0.32
     - 2.67
     - 0.84
   * - via2 (stubs, landings, connectors)
     - 0.74
     - 0.10
     - 2.01
     - 0.28
   * - met3 (plates, stubs, buses)
     - 0.16
     - 0.04
     - 0.45
     - 0.18
   * - met1 (columns, tap strip, gate bars)
     - 0.27
     - 0.26
     - 3.84
     - 1.12
   * - p-tap diffusion and contacts
     - 1.01
     - 0.47
     - 3.45
     - 0.24
   * - mcon and via1
     - 0.12
     - 0.02
     - 0.14
     - 0.12
   * - switch licon and diffusion
     - 0.16
     - 0.13
     - 1.26
     - 1.43
   * - MIM contacts (mimcc) and via3
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - held by the kit's model (nrd, nrs)
     - 0.07
     - 0.06
     - 0.57
     - 0.64

The licon and diffusion of the switch fingers are the floor at code 15. They are 1.43 ohm of the
differential 7.62 ohm, and the kit's model already holds 0.64 ohm of them through its default nrd and
nrs, which Magic does not write. Ninety percent of the capacitance-only Q at tt leaves 0.43 ohm for all
wiring (3.83 ohm at Q 26.48 and 602.9 fF), so the q15 rows cannot be met by wiring while the switches keep
the widths that set the tuning range. At code 0 the rest of the wiring lies in the gate poly of the off
switches, whose Cgd current it carries, the p-tap contacts, which Magic puts between each switch body and
the tap strips and ring, and the met1 and met2 of the drain and source paths.

The cells have these areas in um2 at commit 280f7aa: tilco_ring_ptap 549.9, tilco_ring_nwell 625.0,
tilco_ring_small 40.6, tilco_ring_large 6825, tilco_xpair_vco 249.8, tilco_xpair_small 129.9,
tilco_xpair_large 416.9, tilco_tailsw_vco 140.2, tilco_tailsw_small 101.6, tilco_tailsw_large 250.7,
tilco_modesw_sz 2783, tilco_modesw_sxy 787.9, tilco_modesw_small 248.3, tilco_biasnet_gate 250.9,
tilco_biasnet_hold 357.6, tilco_biasnet_small 60.7, tilco_biasnet_large 1185, tilco_mimarray_vco 7411,
tilco_mimarray_small 4406, tilco_mimarray_large 12400, tilco_mimbank_vco 13676, tilco_mimbank_small 9594
and tilco_mimbank_large 20941. The bank redraw added 11.5, 10.6 and 10.2 % to the three bank sets
(12266, 8671 and 19007 um2 at commit edb1baf).

The varactor figures come from ``signoff run signoff/prims.toml`` on the sources of commit 21c0d84, and
the run at commit 00a0e20 gave the same figures. The first run ended SIGNOFF OPEN with the ring cells' LVS and the varactor cells' DRC (licon.16 from Magic, see
the varactor section) as the only open items. The other checks of the varactor cells passed: the KLayout
deck, LVS, extraction and LEF, the 24 varactor rows at tt, ss and ff, and make guardring, make symmetry
and make tapcontact on all three cells. The testbench ``benches/var.tcl`` holds both gates at vg (0.3 V)
and the wells at vtune, drives the gates differentially at 2.6 GHz and takes the series capacitance of
the two halves from the imaginary part of the differential current. Q is the least of the three points.
Each row holds one point within c_ff and its tolerance (40 % at 0 V, 10 % at 0.9 and 1.8 V), and the
ratio and span above their least values.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - C at 0 / 0.9 / 1.8 V (fF)
     - Ratio
     - Span (fF)
     - Least Q
   * - tilco_varactor_vco
     - tt
     - 328.4 / 197.5 / 197.4
     - 1.663
     - 131.0
     - 13.6
   * -
     - ss
     - 233.1 / 184.2 / 184.2
     - 1.265
     - 48.9
     - 14.5
   * -
     - ff
     - 430.3 / 211.6 / 211.5
     - 2.034
     - 218.7
     - 20.0
   * - tilco_varactor_small
     - tt
     - 181.9 / 125.4 / 125.4
     - 1.451
     - 56.5
     - 16.2
   * -
     - ss
     - 138.7 / 117.7 / 117.7
     - 1.178
     - 21.0
     - 16.4
   * -
     - ff
     - 228.4 / 133.6 / 133.6
     - 1.710
     - 94.9
     - 24.1
   * - tilco_varactor_large
     - tt
     - 448.6 / 219.8 / 219.7
     - 2.042
     - 228.9
     - 8.5
   * -
     - ss
     - 292.6 / 204.1 / 204.1
     - 1.433
     - 88.5
     - 9.6
   * -
     - ff
     - 609.7 / 236.4 / 236.3
     - 2.580
     - 373.4
     - 12.4

With the gates at 0.3 V the whole small-signal span lies between vtune 0 and 0.9 V, where the gate is
0.3 V to -0.6 V from the well and the curve of the kit's model turns from accumulation to depletion. The
ss corner moves that turn 0.112 V higher in gate-to-well voltage and leaves 37 % of the tt span, and the least
Q falls at the 0 V point, where the model puts a resistance peak of the n-well on the turn (finding L5
of the design review). The varactor cells have these areas in um2: tilco_varactor_vco 1779,
tilco_varactor_small 1152 and tilco_varactor_large 2101.

The figures come from the capacitance-only extraction, and the least Q leaves out the wiring (about 9.8
in place of 13.6 for the vco set at tt by the estimate in the varactor section).

The route figures come from ``signoff run signoff/prims.toml`` at commit 00a0e20, which ended SIGNOFF OPEN
with the LVS of the ring cells and the DRC of the varactor cells as its only open items, both under
``tool:`` rows. The three route cells passed DRC, LVS, extraction and LEF, and the nine route rows passed
at tt, ss and ff. The resistance includes the end pads. make test ran the symmetry check on
the route cells, and all passed. The capacitance is the same at every corner because one extraction
serves them all. The route cells have areas of 3400 (vco), 200 (small) and 11700 um2 (large).

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Resistance (ohm)
     - Per length (ohm/mm)
     - Capacitance (aF/um)
     - Coupling (aF/um)
   * - tilco_route_vco
     - tt / ss / ff
     - 0.4612 / 0.7103 / 0.2980
     - 4.612 / 7.103 / 2.980
     - 1016.4
     - 0
   * - tilco_route_small
     - tt / ss / ff
     - 0.4658 / 0.7371 / 0.2933
     - 23.29 / 36.85 / 14.67
     - 356.1
     - 36.58
   * - tilco_route_large
     - tt / ss / ff
     - 0.9215 / 1.4163 / 0.5968
     - 3.072 / 4.721 / 1.989
     - 1432.8
     - 16.88

The spiral figures come from ``signoff run signoff/prims.toml`` at commit 702a28f, run by ``make
parasitics``, which ended SIGNOFF OPEN with the two ``tool:`` items and the 15 bank Q rows of the pending
list open. The three spiral cells passed DRC, LVS, extraction and LEF, and the 62 spiral rows passed at
tt, ss and ff. make test ran the symmetry check with the crossover strip and the guard-ring check on
every spiral set, and all passed. The inductances move by less than 4 % between corners (0.4 % for the
modes), so the tables give them at tt. Q falls at ss, where the kit's sheet resistance is high and the
metal is at 125 C. The spiral cells have areas of 212936 (vco), 58298 (plain) and 293168 um2 (large),
the p-tap ring included. The vco set's hollow, inside the innermost turn of B, is 117.4 um square.

.. list-table::
   :header-rows: 1

   * - Cell
     - Mode
     - L at its band (nH)
     - Target (nH)
     - Q tt / ss / ff
   * - tilco_spiral_vco
     - low, 1.6 GHz
     - 8.016
     - 8.008 +-3 %
     - 6.19 / 4.03 / 9.76
   * -
     - mid, 2.6 GHz
     - 2.214
     - 2.200 +-3 %
     - 8.58 / 5.74 / 12.88
   * -
     - high, 3.9 GHz
     - 2.365
     - 2.378 +-3 %
     - 9.87 / 6.60 / 14.83
   * - tilco_spiral_large
     - low, 1.6 GHz
     - 4.200
     - as drawn +-5 %
     - 5.39 / 3.49 / 8.71
   * -
     - mid, 2.6 GHz
     - 1.740
     - as drawn +-5 %
     - 8.24 / 5.49 / 12.65
   * -
     - high, 3.9 GHz
     - 1.873
     - as drawn +-5 %
     - 8.38 / 5.56 / 12.91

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
   * - tilco_spiral_large
     - 1.6 / 2.6 / 3.9
     - 4.532 / 4.838 / 5.464
     - 1.925 / 1.974 / 2.075
     - 0.810 / 0.888 / 1.052

.. list-table::
   :header-rows: 1

   * - Cell
     - Branch
     - L at 1.6 GHz (nH)
     - Q tt / ss / ff
     - L at 2.6 GHz (nH)
     - Q tt / ss / ff
     - L at 3.9 GHz (nH)
     - Q tt / ss / ff
   * - tilco_spiral_vco
     - a
     - 8.273
     - 6.63 / 4.32 / 10.42
     - 9.856
     - 6.55 / 4.65 / 9.03
     - 14.82
     - 2.83 / 2.34 / 3.28
   * -
     - b
     - 2.203
     - 5.93 / 3.81 / 9.49
     - 2.290
     - 8.48 / 5.54 / 13.22
     - 2.512
     - 8.49 / 6.06 / 11.65
   * - tilco_spiral_plain
     - a
     - 2.721
     - 3.61 / 2.28 / 5.99
     - 2.781
     - 5.30 / 3.37 / 8.72
     - 2.904
     - 6.73 / 4.36 / 10.73
   * - tilco_spiral_large
     - a
     - 4.422
     - 6.12 / 3.96 / 9.87
     - 4.713
     - 7.31 / 5.00 / 10.74
     - 5.310
     - 5.61 / 4.34 / 7.02
   * -
     - b
     - 1.845
     - 5.14 / 3.29 / 8.44
     - 1.889
     - 7.40 / 4.81 / 11.85
     - 1.978
     - 8.57 / 5.87 / 12.60

Branch a of the vco set keeps the targets of finding L9 at 1.6 GHz, 6.63 against 6.5 at tt and 4.32
against 4.2 at ss. At 2.6 GHz and tt the coupling coefficients of tilco_spiral_vco are k_ab 0.219,
k_av 0.124 and k_bv 0.106 (printed by benches/spiral.tcl in the same run; no row). Branch a is taken
from ``a_p`` to the common node, branch b from ``b_p`` to the common node and the trunk from ``c_p`` to
``c_n``, so a positive k means that the currents of two branches in these directions circulate in one
sense. The earlier drawing had k_av -0.490 and k_bv -0.570. The plain set's 2.721 nH at 1.6 GHz is 3.1 %
below Mohan's expression for its geometry (2.808 nH).
