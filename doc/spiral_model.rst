Spiral model
============

The spiral model describes an inductor of the tank by the conductors of its layout. Each conductor is
cut into straight pieces, the partial inductances of the pieces are summed into a matrix over the
segments of the layout, and the matrix is reduced to the branches that the circuit sees. The inductance
part is written in plain Tcl 8.6 as the namespace ``inductance`` in ``model/inductance.tcl`` and is
loaded with ``source``. Lengths are in um and inductances in H.

Pieces and segments
-------------------

A piece is a straight conductor along x or y, given as the list ``{x0 y0 x1 y1 z width thickness}``.
The current flows from (x0, y0) to (x1, y1) along the centre line, and z is the height of the centre of
the conductor above the substrate. A segment is a list of pieces and stands for one bent resistor of the
layout, for example a C-shaped half turn. Pieces of a segment meet on their centre lines, either at a
corner or in a straight continuation.

Every procedure rejects an argument that is not a number, a width, thickness or length that is not
positive, a diagonal piece, a piece of zero length and overlapping pieces, and its message names the
procedure and the value.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Procedure
     - Result
   * - ``inductance::self_piece length width thickness``
     - self partial inductance of a straight bar
   * - ``inductance::mutual a b``
     - signed mutual partial inductance of two pieces
   * - ``inductance::segment_matrix segments``
     - partial inductance matrix of the segments, as a list of rows
   * - ``inductance::reduce matrix paths``
     - inductance matrix of the branches
   * - ``inductance::coupling matrix``
     - coupling coefficients of an inductance matrix
   * - ``inductance::mohan shape turns d_out d_in``
     - Mohan's current-sheet inductance of a planar spiral
   * - ``inductance::skin_factor thickness frequency sheet``
     - ratio of AC to DC resistance of a strip
   * - ``inductance::square_spiral turns d_out width spacing z thickness``
     - pieces of a standard square spiral

Segments from the layout
------------------------

The segments of a built spiral are read from its GDS by ``model/segments.py``, which runs in the
Python of KLayout as ``segments.py GDS CELL`` and flattens the named cell. Metal under a resistor
marker (met5 under rm5, met4 under rm4) is a wire, and Magic extracts every connected wire as one
``res_generic_m5`` or ``res_generic_m4`` device. Bare metal of both layers is a node, and via4 joins a
met4 piece to a met5 piece when it overlaps both. A node takes its label from a text on 72/5 or 71/5
that lies inside or on the edge of one of its shapes.

A wire must be a Manhattan strip of one width without a branch, and its two ends are the edges where it
abuts bare metal of its own layer. The centre line runs from the middle of one end to the middle of the
other through the centres of the corner squares, and its length is the l that Magic gives the device.
The script checks the centre line by drawing the strip along it and comparing the result with the wire.

The listing goes to stdout with one Tcl list per line, nodes first and then wires, each sorted by the
lower left corner of its box (y before x) and numbered in that order. Lengths are in um on the 5 nm grid.

.. code-block:: tcl

   node N1 label a_p box {-17 -100 -7 -90}
   wire W1 layer metal5 width 10 length 690 ends {N1 N3} points {{-17 -95} {-95 -95} ...} box {-100 -100 88 100}

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Meaning
   * - ``label``
     - text of the node's label, or ``-`` when it has none
   * - ``box``
     - bounding box ``{x0 y0 x1 y1}`` of the node or wire
   * - ``layer``
     - ``metal5`` or ``metal4``
   * - ``width``
     - width of the strip
   * - ``length``
     - length of the centre line
   * - ``ends``
     - nodes at the first and the last point
   * - ``points``
     - centre line, starting at the end whose middle is lower (or further left at equal height), with
       one point per corner

The script exits with status 2 and writes nothing to stdout when the GDS file or the cell is missing or
unreadable, when the cell has no wire, when a wire is not one strip of one width or branches, when an
end of a wire touches no node or two nodes, when both ends touch the same node, when a node carries two
different labels and when a label on met5 or met4 lies on no node. The message names the GDS file.

Self inductance
---------------

The self partial inductance of a bar of length l, width w and thickness t is Greenhouse's form

.. math::

   L = \frac{\mu_0 l}{2\pi} \left[ \ln\frac{2l}{w+t} + 0.50049 + \frac{w+t}{3l} \right]

from H. M. Greenhouse, "Design of planar rectangular microelectronic inductors" (IEEE Transactions on
Parts, Hybrids, and Packaging, 1974). It rests on the geometric mean distance of a rectangle given in
F. W. Grover, "Inductance Calculations". The partial inductance of an open conductor, which lets the
loop inductance be assembled from pieces, is the one defined by A. E. Ruehli, "Inductance calculations
in a complex integrated circuit environment" (IBM Journal of Research and Development, 1972).

Mutual inductance
-----------------

Perpendicular pieces have no mutual inductance. Two parallel pieces are treated as filaments on their
centre lines. With the ends of the first piece at a0 < a1 and those of the second at b0 < b1 along
their common direction, and d the distance between the filaments, Grover's formula for parallel
filaments of any lengths and offset is

.. math::

   M = \pm \frac{\mu_0}{4\pi} \left[ F(a_1 - b_0) + F(a_0 - b_1) - F(a_1 - b_1) - F(a_0 - b_0) \right],
   \qquad F(x) = x \,\operatorname{asinh}\frac{x}{d} - \sqrt{x^2 + d^2}

The sign is positive when both currents point the same way and negative when they are opposite. F is
even, and the four terms are added in a fixed order, so ``mutual a b`` and ``mutual b a`` return the
same number to the last bit.

The distance d is measured between the centres in the plane perpendicular to the pieces, so it
includes the difference in height (met4 under met5, for example). The cross-sections of two pieces
overlap when their lateral offset is below the mean width and their height difference is below the mean
thickness. The distance is then chosen as follows.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Pieces
     - Distance d
   * - side by side at the same height, equal widths
     - geometric mean distance of the two strips, below
   * - at different heights, one over the other (lateral offset below the mean width)
     - geometric mean distance of two thin strips in parallel planes, below
   * - otherwise with cross-sections apart
     - centre-to-centre distance
   * - cross-sections overlap, no common length (collinear pieces)
     - the larger of the centre distance and 0.2235 (w + t), w and t being the means of both pieces
   * - cross-sections overlap over a common length above 1e-6 um
     - rejected as overlapping pieces

For two strips of width w side by side at centre distance d, Greenhouse's correction is

.. math::

   \ln \mathrm{GMD} = \ln d - \left[ \frac{1}{12}\left(\frac{w}{d}\right)^2
   + \frac{1}{60}\left(\frac{w}{d}\right)^4 + \frac{1}{168}\left(\frac{w}{d}\right)^6
   + \frac{1}{360}\left(\frac{w}{d}\right)^8 + \frac{1}{660}\left(\frac{w}{d}\right)^{10} \right]

and the series is stopped after the (w/d)^10 term. Because the strips do not overlap, w/d is at most 1,
and the terms left out then change the GMD by less than 0.35 %. The value 0.2235 (w + t) is the geometric
mean distance of a rectangular cross-section from itself, so two collinear pieces that touch end to end
give the self inductance of the whole bar. With the self formula above, a 200 um met5 bar of width
10 um cut in two halves is rebuilt within 0.2 %.

A met4 strip under a met5 strip of a stacked pair (a twin, below) lies 1.5575 um below it, less than the
strip's own mean distance, so filaments at the two centres would couple the pair by more than either
self term and the matrix would not be positive definite. For two thin strips of widths w_a and w_b in
parallel planes a height h apart, their centres offset by s across the strips, the geometric mean
distance g is the mean of ln r over both widths:

.. math::

   \ln g = \frac{F(s + \tfrac{w_a + w_b}{2}) + F(s - \tfrac{w_a + w_b}{2})
            - F(s + \tfrac{w_a - w_b}{2}) - F(s - \tfrac{w_a - w_b}{2})}{w_a w_b},
   \qquad F(u) = \frac{u^2 - h^2}{4} \ln(u^2 + h^2) - \frac{3u^2}{4} + h u \arctan\frac{u}{h}

F is a double primitive of ln(u^2 + h^2) / 2. For equal widths and no offset this is Grover's distance of
two parallel lines face to face, ln g = (1 - h^2/w^2) ln(w^2 + h^2) / 2 + (h^2/w^2) ln h +
2 (h/w) arctan(w/h) - 3/2, which tends to the line's own 0.22313 w as h goes to 0 and to the centre
distance far apart. The thickness is left out of this distance, so a twin of 10 um strips couples with
k = 0.909 over 100 um and of 24 um strips with k = 0.963 over 400 um (``inductance::stacked_gmd``, tests
``inductance_stacked_gmd_hand`` and ``inductance_stacked_twins_below_unity``). Pieces at different
heights that are apart in plan keep the centre distance.

Segments and branches
---------------------

The partial inductance matrix of the segments has on its diagonal the sum of the self terms of the
pieces of a segment and of the mutual terms between its own pieces. The entry between two segments is
the sum of the mutual terms over every pair of their pieces. Pieces meeting at a corner are
perpendicular and add nothing, and pieces continuing straight are collinear. The matrix is symmetric.

A branch is a list of ``{segment_index sign}`` pairs, where the sign is +1 or -1 for the direction in
which the branch current passes through the segment. The inductance matrix of the branches is

.. math::

   L_{ij} = \sum_{k \in i} \sum_{l \in j} s_k s_l M_{kl}

and the coupling coefficient of two branches is

.. math::

   k_{ij} = \frac{L_{ij}}{\sqrt{L_{ii} L_{jj}}}

A segment index outside the matrix, a sign other than +1 or -1, an empty branch, a matrix that is not
square and, for the coupling, a diagonal entry that is not positive are rejected.

Skin effect
-----------

The resistance of a strip of thickness t at frequency f is its DC resistance times

.. math::

   \frac{R_{ac}}{R_{dc}} = \frac{t}{\delta \left(1 - e^{-t/\delta}\right)}, \qquad
   \delta = \sqrt{\frac{\rho}{\pi f \mu_0}}, \qquad \rho = R_\square t

where the resistivity comes from the DC sheet resistance. This is the one-sided effective thickness used
by C. P. Yue and S. S. Wong, "Physical modeling of spiral inductors on silicon" (IEEE Transactions on
Electron Devices, 2000). Below t/δ = 1e-4 the factor is taken from its series 1 + t/2δ + (t/δ)^2/12,
and it is never returned below 1. Note that the factor approaches 1 only as 1 + t/2δ, so for met5 it is
still 1.0067 at 1 MHz and 1.3818 at 2.6 GHz.

The layer figures used by the tests are the following.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Layer
     - Centre height (um)
     - Thickness (um)
     - Sheet resistance (ohm/sq)
   * - met5
     - 6.0011
     - 1.26
     - 0.0275
   * - met4
     - 4.4436
     - 0.845
     - 0.046

Check against Mohan's expression
--------------------------------

The sums are checked against the current-sheet expression of S. S. Mohan, M. del Mar Hershenson,
S. P. Boyd and T. H. Lee, "Simple accurate expressions for planar spiral inductances" (IEEE Journal of
Solid-State Circuits, 1999):

.. math::

   L = \frac{\mu_0 n^2 d_{avg} c_1}{2} \left[ \ln\frac{c_2}{\rho} + c_3 \rho + c_4 \rho^2 \right],
   \qquad d_{avg} = \frac{d_{out} + d_{in}}{2}, \qquad \rho = \frac{d_{out} - d_{in}}{d_{out} + d_{in}}

with the coefficients of that paper.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Shape
     - c1
     - c2
     - c3
     - c4
   * - ``square``
     - 1.27
     - 2.07
     - 0.18
     - 0.13
   * - ``hexagonal``
     - 1.09
     - 2.23
     - 0.00
     - 0.17
   * - ``octagonal``
     - 1.07
     - 2.29
     - 0.00
     - 0.19
   * - ``circle``
     - 1.00
     - 2.46
     - 0.00
     - 0.20

``inductance::square_spiral`` draws the centre lines of a standard square spiral of n whole turns, with
the outer port at the upper left corner and the inner port at the centre, and leaves out the underpass.
The spiral runs clockwise inward in 4n pieces. The centre line side is d_out - w, the first three pieces
have that length and every further pair of pieces is one pitch (w + s) shorter, so the spiral's inner
diameter is d_in = d_out - 2nw - 2(n - 1)s. The pieces can be passed as one segment or as one segment
each, and both give the same sum. The test requires the Greenhouse sum to lie within 5 % of Mohan's
expression for met5 spirals of width 10 um and spacing 2 um. The last run gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 20 20 15

   * - Turns
     - d_out (um)
     - d_in (um)
     - Greenhouse (nH)
     - Mohan (nH)
     - Difference
   * - 3
     - 200
     - 132
     - 2.730
     - 2.808
     - -2.79 %
   * - 5
     - 200
     - 84
     - 4.753
     - 4.867
     - -2.35 %
   * - 3
     - 300
     - 232
     - 5.250
     - 5.368
     - -2.19 %
   * - 5
     - 300
     - 184
     - 10.467
     - 10.653
     - -1.75 %

Lumped model of a segment
-------------------------

Every metal resistor of the extraction is one segment. The annotator replaces it by the PDK's own
resistor in series with its partial inductance, couples every pair of segments with a K line, and moves
the segment's body capacitance to its ends. The PDK element is kept so that the corner's sheet
resistance, the width offset and the temperature coefficient still apply (design review R4).

Resistance
   The resistor keeps its model and width. Its length is Magic's l, plus the bare pads at its ends, times
   the skin factor of its layer at the band frequency. A pad adds the stretch from the wire's end to
   the pad's middle, in squares of the pad measured across the wire, so a square pad of the wire's own
   width adds half a width. The skin factor takes the typical sheet resistance of the table above.
   The via4 arrays are left out. A 10 um pad holds 25 cuts, about 0.02 ohm by Magic's figure of
   0.38 ohm per cut.

Inductance
   The centre line of each segment is read from the GDS and stretched into its pads up to their
   middles, so that the pieces of adjacent segments meet. The partial inductance matrix of all segments
   gives each inductor its value and each pair its coupling coefficient. The inductors are oriented from
   the first node of the extracted resistor to the second.

Capacitance
   Magic gives the body of a marked wire a node of its own, which carries its capacitance and no
   device. The annotator finds the wire from the name of that node (signoff writes its lower left
   corner in um, net_n7_78_m4 being x = -7 um, y = 78 um on met4) and splits every capacitor of the
   body in two halves, one at each end of the segment. A capacitor between two bodies is split in four.
   Capacitors of the pads stay as extracted.

Twins
   A twin is a met4 wire under rm4 drawn under a met5 wire along the same centre line and between the
   same two pads, each pad joining both layers with a via4 array, so that the two marked strips carry
   the branch current in parallel. Magic extracts each as its own device with its own body, and the
   annotator gives each its own resistor, inductor and couplings. The capacitance between the two
   bodies of a twin (68.33 aF/um2 of overlap in Magic's style) joins points that face each other along
   the same centre line and are at nearly one potential, so split end to matching end it carries no
   current; the annotator drops it. A capacitor between the bodies of two segments that do not share both end
   nodes is split in four as before. The schematic model gives a met5 wire over its twin only the edge
   term to the substrate, since the met4 beneath screens its area.

Substrate
   The share of the body capacitance that ends on the substrate node reaches it through a resistor,
   one at each end of the segment. Each is the spreading resistance of a thin strip of half the
   segment's length on a uniform substrate,

   .. math::

      R_{sub} = \frac{\rho \ln(4 l' / w)}{\pi l'}, \qquad l' = l / 2

   with the substrate resistivity ρ taken as 10 ohm cm. The PDK states no substrate resistivity, so
   this value is an assumption of the model. It lies near the value of greatest loss, because the
   resistance then matches the reactance of the oxide capacitance in the bands. The substrate
   capacitance under the oxide is left out.

Shield
   A patterned ground shield under the spiral, slotted across the current so that it carries no loop
   current, changes the model: the oxide capacitance then ends on the grounded shield, and no
   substrate resistance carries it. The annotator takes this with its argument ``shield 1``: the share
   of each body's capacitance that ends on the substrate node (the shield tied to it) is written
   straight to that node at each end of the segment, with no substrate resistor. The shield's own
   sheet resistance is left out; a met1 shield at 0.125 ohm per square adds a few ohm along a strip,
   far below the reactance of the oxide capacitance in the bands. With a shield the Q no longer
   depends on the assumed substrate resistivity (finding L10 of the design review), but the
   capacitance of each wire rises, by 50 % for met5 and 78 % for met4 over met1 in Magic's
   coefficients (met5 9.48 aF/um2 and 43.19 aF/um of edge, met4 15.03 aF/um2 and 42.56 aF/um), which
   lowers the self resonance. The schematic model takes ``shield 1`` in the lever study of
   doc/primitives.rst; no cell draws a shield.

Annotator
---------

``tclsh model/annotate.tcl NETLIST GDS CELL FREQUENCY`` writes the simulation netlist to stdout. The
geometry comes from ``model/segments.py``, run on the GDS that signoff checked. The annotator then
matches segments to wires. It starts at the labelled nodes and walks from a matched node along a wire of
the same layer, width and length (within 0.1 %), so the internal node names of the extraction never
matter. A segment that no walk reaches is an error. A body node's name can read as two points
(``net_124_5_217_m5`` as (124.5, 217) or (124, 5.217)), and each wire holds one body, so a node that
lies on two wires takes the one that no other node has settled. A floating body node that lies on no
wire, or on two that remain open, is an error.

The annotator refuses a netlist without a metal resistor, a resistor that matches no wire, a line that
is not a comment, a control line or an element with its nodes, a number it cannot read (SPICE scale
suffixes are read), a frequency that is not positive and a shield argument other than 0 or 1.

Schematic model
---------------

The spiral symbol has two netlist formats. In LVS mode it writes the res_generic_m5 and res_generic_m4
devices that Magic extracts, one for each wire of the generator's plan. In simulation it writes the
lumped model of the same plan: the annotator runs on the generator's own wires and pads in place of the
GDS, at the band frequency given by the symbol's ``frequency`` parameter (2.6 GHz unless set). With no
extraction, the body capacitance of each wire to the substrate comes from Magic's coefficients of the
kit's default extraction style (met5 6.32 aF/um2 and 38.85 aF/um of edge, met4 8.42 aF/um2 and
36.68 aF/um), without the shielding of neighbouring turns or any coupling between turns. It is
therefore larger than the extracted figure (48.8 fF against 38.3 fF to the substrate for the outer half
turn of the plain set). The inductors of the schematic model equal those of the annotated extraction, which the test
``spiral_schematic_model_matches_layout`` checks on the plain set.

The star
--------

The star of tilco_spiral_vco is one symmetric winding with a tap. The A winding runs inward from the
port pads on its outer turn to the common-node columns, and the B winding runs on from the columns,
``separation`` um further in, to its own port pads in the hollow. The short trunk from the columns to
the supply pad carries the current of both. A current that flows from either port towards the common
nodes circulates in one sense in every turn it passes, so every mutual term between the two windings
and the trunk is positive in the directions that the testbench takes (port to common node, common node
to supply). With the supply pad grounded, the port matrix is

.. math::

   L_{AA} = L_a + L_v + 2 M_{av}, \qquad L_{BB} = L_b + L_v + 2 M_{bv}, \qquad
   M = L_v + M_{ab} + M_{av} + M_{bv}

in the branch inductances and their mutual terms, and the modes are those of the architecture
(section Resonator). The separation sets M_ab, which carries most of M, because the trunk is about
0.02 nH. A star with its trunk run against both windings, as drawn before, has M near zero and a mid
mode of a third of the inductance (tests ``star_opposed_m_small`` and ``star_aiding_mid_large`` on the
segment listings of both drawings in tests/cases).

The windings are near their own resonance at 3.9 GHz when the other port is open: on the extraction
L_AA of the vco set rises from 8.38 nH at 1.6 GHz to 15.06 nH at 3.9 GHz. No mode sees that figure,
because the high mode shorts port A. The modal inductances move by less than 0.4 % over the corners.

Shorted turns
-------------

A closed conductor loop in the field of a spiral carries the current that the spiral's flux through it
induces, and it reflects a loss into every mode that links it. Neither the extraction nor the lumped
model sees this, because Magic extracts no inductance and the model couples only the spiral's own
segments. A loop of resistance R and self inductance L_loop that links a mode by the mutual inductance M
adds to the mode's port impedance

.. math::

   Z_{loop} = \frac{\omega^2 M^2}{R + j \omega L_{loop}}
            = \frac{\omega^2 M^2 R}{R^2 + \omega^2 L_{loop}^2} - j \frac{\omega^3 M^2 L_{loop}}{R^2 + \omega^2 L_{loop}^2}

A mode of inductance L and quality Q has the series resistance ωL / Q, so the loop lowers its Q by the
fraction

.. math::

   \frac{\Delta Q}{Q} = 1 - \frac{\omega L + \operatorname{Im} Z_{loop}}{Q \left(\omega L / Q + \operatorname{Re} Z_{loop}\right)}

A loop well above its own reactance (R >> ωL_loop, any guard ring of tap, li or met1) takes the share
ωM²Q / (LR) of the mode's Q, which grows with Q and with the square of M and falls with R.
The fraction is evaluated with the highest Q that the mode reaches over the sign-off's corners
(``loop_q`` of the spiral set), because a loop takes the larger share of the larger Q.

M is the loop's flux per ampere of the mode's drive. The currents in the windings are not the port
currents: near a winding's self resonance its capacitance draws current that also flows in the turns,
and L_AA rises from a geometric 7.61 nH to 9.995 nH at 2.6 GHz in the vco set. The estimate takes that
capacitance as lumped at the ports. The flux of each port per ampere of drive comes from the set's port
matrix at the mode's band (low: L_AA - M^2 / L_BB at port A with port B shorted; high: L_BB - M^2 /
L_AA at port B; mid: (L_AA L_BB - M^2) / (L_AA + L_BB - 2M) at both ports), and the winding currents
are those that the geometric inductance matrix of the ports needs for that flux. The geometric matrix
comes from the partial-inductance sum of the wires, as the lumped model takes them, each port carrying
its dc current distribution with the other port open. M is then the sum over the ports of the winding
current times the flux of that port's distribution through the loop. That flux is the line integral of
the vector potential of the spiral's wires along the loop's centre line, each leg of a wire being three
filaments across its width, each with a third of the current. A straight filament of length l carrying
one ampere has, at a point at distances r_a and r_b from its ends, the potential

.. math::

   A = \frac{\mu_0}{4\pi} \ln \frac{r_a + r_b + l}{r_a + r_b - l}

along the filament. Four Gauss points on every 2 um of the loop integrate it.

The loop's resistance is that of the path of least resistance that winds once around its hole. The
conductors are cut into rectangles no longer than their width (0.5 to 5 um), neighbours in one piece are
joined by the resistance between their centres, and a cut joins the rectangles of two layers by its
resistance divided by the number of cuts. The sheet and cut resistances are those of the extract section
of the kit's Magic technology file (tap 120, li 12.8, met1 and met2 0.125, met3 and met4 0.047 and met5
0.029 ohm per square; licon 185, mcon 9.3, via 4.5, via2 and via3 3.41 and via4 0.38 ohm per cut). Tap
takes the n+ figure and licon the n+ contact, the lower ones, so a loop through tap is never estimated
cheaper than it is. L_loop is the mutual inductance between the loop's centre line and a copy raised by
its geometric mean distance 0.2235 (w + t).

For the vco set, at tt, the old guard ring closed in tap, li and met1 (460.6 um on its centre line,
0.6 um wide, 383.8 ohm through met1 and 2.54 nH) links the low mode by 1.71 nH, the mid mode by 0.51 nH
and the high mode by 0.04 nH. The high mode shorts port A, whose winding lies between the B winding and
the ring, and its current cancels nearly all the flux that reaches the ring. The hollow sees the
opposite: the low mode shorts port B, whose winding surrounds the hollow, so a loop there links the mid
and high modes and hardly the low one.

The estimate is compared with the lumped model of the same ring (``tclsh benches/loop.tcl``), which adds
the ring to the model as one more inductor of the partial-inductance matrix, closed through its
resistance and coupled to every segment. On the schematic model at tt, with the model's own modes and
port matrix as targets, the estimate gives Q drops of 5.455, 3.826 and 0.031 % for the low, mid and high
modes where the simulation gives 5.50, 3.81 and 0.028 % (test
``formula_against_lumped_model_closed_ring``). A trial that took the port currents as the winding
currents gave about 4.5 and 2.1 % for the low and mid modes against the 5.6 and 4.0 % of the lumped
model on the extraction.

On the extraction of the sign-off run at 656823f (signoff/prims.toml), the ring closed and open gives
each mode of the vco set the Q below. The open ring is the signed-off figure, the same as with the ring
closed, because the extraction sees no loop, and the closed ring is the lumped model with the ring added.

.. list-table::
   :header-rows: 1

   * - Mode
     - Q tt, closed / open
     - Q ss, closed / open
     - Q ff, closed / open
   * - low
     - 5.84 / 6.19
     - 3.88 / 4.03
     - 8.93 / 9.76
   * - mid
     - 8.24 / 8.58
     - 5.58 / 5.74
     - 12.14 / 12.88
   * - high
     - 9.87 / 9.87
     - 6.60 / 6.60
     - 14.82 / 14.83

Branch a loses most, 11.3 % at 2.6 and 3.9 GHz at tt, because the A winding runs next to the ring.
The inductances move by less than 0.13 %.

The loop check
~~~~~~~~~~~~~~

``checks/loops.py`` applies the estimate to every closed loop of a cell. It takes every piece of tap,
li1 and met1 to met5 and joins the pieces through their cuts. A group of joined pieces that holds a
wire of the spiral (met5 under rm5 or met4 under rm4) is the spiral's own and is left out, whatever the
labels say. In every other group a loop can wind around a
hole of one layer, of two adjacent layers taken together or of the whole group, and for each such hole
the check finds the path of least resistance that winds once around a point of the hole that no
conductor of the group covers. The rectangles form
a graph whose edges cross a ray from the point an odd or even number of times, and the least odd closed
path is a shortest path in the graph doubled by that parity. Loops found from several holes are counted
once. A loop fails when it lowers the Q of any mode by more than 1 %.

``make loops`` runs the check on every spiral cell and on a trial placement of the primitives that sit
in the hollow of the vco set (``scripts/hollow.py``): tilco_varactor_vco, tilco_modesw_sxy, two
tilco_tailsw_vco and two tilco_xpair_vco, each within 38.7 um of the centre, which keeps 20 um from the
innermost turn. Their rings are closed in tap, li and met1. Each passes, and the varactor's ring is the
worst, a 36.1 ohm met1 loop of 1703 um2 that takes 0.69 % of the high mode's Q and 0.39 % of the mid
mode's. The nine loops of the placement add up to 1.26 % of the high mode's Q and 0.72 % of the mid
mode's. The limit holds for each loop, so the sum is printed and not judged, and a sum above 1 % is a
listed test miss (``hollow_loops_together_within_one_percent``).

The estimate is first order in the coupling and takes each loop alone, so loops that share a conductor
or link each other are not solved together. Only the least resistive path counts, and layers in
parallel with it (li and tap under a met1 ring) are left out, which overstates R by their share of the
conductance, 1 % for the guard ring. The resistance is the dc one. A loop through three or more layers
whose every plan-view hole is covered by a joined conductor of another layer is not found. Loops
through the spiral's own nets belong to the tank and are left to the extraction of the block that holds
it. Eddy currents in the substrate and in wide plates are not estimated.

Limits of the model
-------------------

The skin factor overstates the loss below a few hundred megahertz (a listed test miss) and is the
one-sided form, so the Q figures are conservative. The model has no eddy currents in the substrate and
no current crowding at the inner edges of a turn beyond the skin factor. Inside the common-node
columns of a star, the current between the three branches crosses part of the column, which the
stretch of each wire to the column's middle covers only in its horizontal part. Near a winding's self
resonance the branch inductance rises steeply, and the figures there depend on the body capacitance
that Magic extracts. In a twin the current divides by the two resistors and the partial inductances
alone: each strip keeps its own one-sided skin factor, the crowding of current towards the faces of
the pair (the proximity effect) is left out, and the capacitance between the two bodies is dropped.

``tclsh benches/twin.tcl`` estimates the proximity effect across the thickness of a wide met5 strip
over its met4 twin at the stack's spacing (0.5045 um of oxide), from the diffusion equation in each metal
with the pair's field outside it. The pair's resistance rises above that of its two strips taken alone
by 0.44 % at 1.6 GHz, 1.14 % at 2.6 GHz and 2.47 % at 3.9 GHz, and met5 carries 62 % of the current.
The model charges the pair 25, 32 and 40 % above DC at the same bands through the one-sided skin
factor, while the same equation puts a strip alone within 0.2 % of DC, since both metals are thinner
than a skin depth. The one-sided factor therefore covers the proximity effect through the thickness,
and if the factor were exact, the effect would lower the Q of a twinned wire by at most 1.1 % at the mid
band and 2.5 % at the high band. The modal Q of the vco set is overstated by no more than these
fractions on this account, because part of each mode's loss lies in wires without a twin and in the
substrate. The crowding towards the edges of a strip, across its width, is left out of both the
estimate and the model.

Tests
-----

tests/test_inductance.tcl holds the hand calculations of the formulas above, the symmetry of the
mutual terms in both orders and Greenhouse's sum of standard square spirals against Mohan's
expression. tests/test_segments.py checks the centre lines on drawn and built layouts.
tests/test_annotate.tcl checks one straight segment worked by hand (length, inductance, oxide and
substrate elements), the annotated segment against the PDK device at ss and 125 C within 1 % and its
temperature ratio against that of the device (design review R4), the refusals of the annotator, the
inductance of the plain spiral set against Mohan's expression within 5 %, and its Q at 1.6 GHz against
omega L over the sheet resistance worked by hand within 10 %. For twins it checks a met5 segment over
its met4 twin: the capacitance between the bodies dropped, a body's capacitance to a pad still split,
and the coupling coefficient against the hand figure 0.911624 within 1e-5. For the shield it checks
one segment annotated with ``shield 1`` (its oxide capacitance straight to the shield, no substrate
resistor) and, driven at one end with the other end open at 2.6 GHz, the Q of the shielded and the
unshielded segment, each against a hand calculation within 0.5 % (tests
``annotate_shield_segment_q_hand`` and ``annotate_unshielded_segment_q_hand``; the two Q differ by four
orders of magnitude).


tests/test_star.tcl runs the spiral testbench at tt on the segment listings of two stars in tests/cases,
the vco set as drawn before, with its trunk against both windings, and as drawn now. M and the mid
mode's inductance tell them apart (about -0.02 against 0.81 nH and 0.69 against 1.97 nH at 2.6 GHz,
without oxide capacitance), and each mode of the new star agrees with the port matrix of its band by
the formulas of the architecture within 1 %. A missing or garbled listing fails. tests/test_twin.tcl
checks the proximity estimate: a strip alone against the closed form (x/2)(sinh x + sin x)/(cosh x -
cos x) at 2.6 GHz within 1e-6, the pair's current and its division at 1 MHz, the band of the largest
loss picked from unequal values in both orders, and the refusal of a thickness, resistivity or
frequency that is not a positive number. tests/test_annotate.tcl checks a body name that reads onto two
wires, settled by another body in either order of the names, and refused when nothing settles it.

tests/test_loops.py runs the loop check on copies of the built tilco_spiral_vco with loops planted in
its field (tests/cases/loops_layouts.py). The guard ring closed in met1, its met1 cut at the axis over
tap and li closed under the cut, and a closed met1 ring of 180 um set 10 um off the centre of the hollow
fail, and so does that ring labelled with a pin's name or with a met2 plate joined to it over part of
its hole; the ring closed in tap and li with no met1 and a closed met1 ring of 40 um in the hollow pass,
as does the cell as built. The closed ring's resistance is checked against its squares by hand within 1 %,
its inductance against the partial-inductance sum of its sides within 3 %, and the vector potential
against Grover's sum for two offset squares within 0.5 %. The estimate is compared with the lumped model
as above within 10 % for each mode that loses more than 1 %. A loop set just past and just within the
limit by its targets fails and passes, the worst mode is picked from unequal drops in three orders, the
port fluxes of the vco set are checked against its port matrix by hand, and a missing or garbled GDS,
cell, targets file or listing cannot run. tests/test_loop.tcl checks the loop in the lumped model: the
elements it adds, a K only where M is not zero, the guard ring by hand and against Grover's square loop,
a loop 1 mm away that moves no Q by 0.1 %, one segment and one loop whose added resistance and
inductance agree with the formula above by hand, and the refusal of bad loops. tests/test_guardring.py
checks the open spiral ring: one gap at the axis passes, and a closed ring, two gaps, a gap off the
axis, a gap past 5 um and a ring cut in one layer only fail.
