..
   ------------------------------------------------------------------------
   tiles.rst                         layout primitive library datasheet
   ------------------------------------------------------------------------

Layout primitive library
========================

1 Design
--------

The Tcl package ``tiles`` draws the layout primitives of the project in Magic
for the sky130A devices nfet_01v8, pfet_01v8 and res_high_po. It is loaded
into Magic with the kit's magicrc and paints into the current edit cell with
Magic's ``box``, ``paint``, ``label`` and ``port`` commands. The kit's own
device generators are not called.

Each procedure first builds a plan, which holds its shapes, labels, terminals
and bounding box in whole nanometres. Only a complete plan is painted, so a bad
argument raises an error before anything is drawn. The shapes are painted in a
fixed layer order with the contact and via cuts last, so that no later paint
covers a cut. The planning procedures (``tiles::plan_mos`` and the others)
need no Magic and can be run in a plain tclsh.

Every coordinate, width and length is given in micrometres and converted to
nanometres on the 5 nm manufacturing grid. A value that is not a number or lies
off the grid is an error. The design rules are held in one table in
rules.tcl, where each value in nanometres names the SkyWater periphery rule it
comes from (for example poly.1a, licon.5a and via.4a). The same file records
the kit devices. nfet_01v8 and pfet_01v8 take a width of at least 0.42 µm and a
length of at least 0.15 µm. res_high_po is drawn only at the widths the kit
models (0.35, 0.69, 1.41, 2.85 and 5.73 µm).

The MOS rows use the fixed dimensions below, which are set in mos.tcl.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Dimension
     - Value
     - Made of
   * - Source/drain region width
     - 0.29 µm
     - licon 0.17 µm with 0.06 µm to the gate on each side
   * - Gate lane pitch
     - 0.46 µm
     - li lane 0.17 µm, pad growth 0.06 µm twice, li space 0.17 µm
   * - Gate pad
     - 0.29 µm
     - square li to m1 pad
   * - m2 track width
     - 0.32 µm
     - via 0.26 µm with 0.03 µm of m2 each way
   * - m2 track space
     - 0.14 µm
     - m2.2

Every procedure returns a dict with the keys ``bbox`` and ``terminals``.
``bbox`` is the bounding box {x1 y1 x2 y2} in micrometres. ``terminals`` maps
each terminal name to a dict holding its ``net``, its ``layer`` and its
``box`` in micrometres. Routing and pins are meant to use only these boxes.
The matched arrays (pair, quad and mirror) also return ``centroids``, which maps
each device letter to its gate-area weighted centroid {x y}, and ``centre``,
the middle of the box around every real gate, both in micrometres.
The MOS rows name their terminals after their nets, with gates on m1 pads and
drains and sources on m2 tracks.

2 Procedures
------------

The procedures below form the library. Every option is given as a name and
value pair, and an option shown without a default is required.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Procedure
     - Options (defaults)
     - Draws
   * - ``tiles::mos``
     - ``-device``, ``-w`` (one width), ``-l``, ``-fingers`` (1),
       ``-dummies`` (1, may be 0), ``-nets`` ({D G S}), ``-origin`` ({0 0})
     - One row of fingers of one device with alternating source and drain
       regions, starting with a source. The drain track lies above the row,
       the source track through its middle and the gate lane below it.
   * - ``tiles::pair``
     - ``-device``, ``-w`` (one width, or two for A and B), ``-l``,
       ``-fingers`` (4 for each device), ``-pattern`` (ABBA), ``-dummies`` (1),
       ``-nets`` ({DA DB GA GB S}, five different nets), ``-centroid``
       (any), ``-origin`` ({0 0})
     - A matched pair A and B with a common source, interdigitated by the
       pattern, with dummies at both ends.
   * - ``tiles::quad``
     - ``-device``, ``-w`` (one width, or four for A to D), ``-l``,
       ``-fingers`` (4 for each device), ``-pattern`` (ABCDDCBA),
       ``-dummies`` (1), ``-gates`` ({GA GB GC GD}), ``-drains``
       ({DA DB DC DD}), ``-sources`` ({SA SB}), ``-centroid`` (any),
       ``-origin`` ({0 0})
     - Two pairs in one row, A and B on source SA and C and D on source SB.
       A drain net named by two devices is one track, so the cross coupling
       of the pre-amplifier is drawn in the row.
   * - ``tiles::mirror``
     - ``-device``, ``-w`` (one finger width), ``-l``, ``-ratio`` (N of 1:N),
       ``-pattern`` (from the ratio), ``-dummies`` (1), ``-nets``
       ({DA DB G S}, G may equal DA), ``-centroid`` (any), ``-origin``
       ({0 0})
     - A current mirror of reference A and output B in rows
       stacked by the pattern, with dummy fingers at the row ends and dummy
       rows above and below.
   * - ``tiles::ladder``
     - ``-width`` (a modelled width), ``-length`` (the kit's l), ``-units``
       (1), ``-dummies`` (1, may be 0), ``-nets`` (one tap net more than the
       units), ``-origin`` ({0 0})
     - res_high_po units in series as vertical stripes, with every tap on
       m1 and dummy stripes at both ends.
   * - ``tiles::guard_ring``
     - ``-kind`` (p or n), ``-box``, ``-net``, ``-width`` (0.29, at least
       0.29)
     - A closed tap ring of the given width outside the box, with tap
       contacts, li and m1 along each side. Kind p is a p+ tap ring, kind n
       an n+ tap ring with n-well over it and the box it encloses.
   * - ``tiles::via_stack``
     - ``-from``, ``-to`` (poly, li, m1, m2, m3, m4 or m5, with ``-to``
       above ``-from``), ``-box``, ``-net`` (empty)
     - Every layer from ``-from`` to ``-to`` over the box, with one cut of
       each step inset in the box.
   * - ``tiles::pin``
     - ``-name``, ``-layer`` (li, m1, m2, m3, m4 or m5), ``-box``
     - The box on the layer, labelled with the name and made a port.
   * - ``tiles::wire``
     - ``-layer`` (li, m1, m2, m3, m4 or m5), ``-box``, ``-net`` (empty)
     - The box on the layer, at least the layer's minimum width.

``-origin`` places the lower-left corner of a row's bounding box. The ring
returns its outer tap edge as its bounding box and one m1 terminal for each
side (bottom, top, left and right), all on its net. A left or right side too
short for a contact is drawn without one and is tied through the corners. The via stack
returns the terminals bottom and top.

In the pair and the quad, each pattern letter is one unit of two fingers around
a shared drain (source, drain, source). Neighbouring units share their source
region, so any order of letters shares diffusion and every device sees the
same number of drain regions. The pattern is repeated until each device has
its finger count.

Gate nets run on li lanes beside the diffusion, one lane for each net and
side. The gates of A and C are on lanes above the row and those of B and D on
lanes below it. Neighbouring fingers with one gate net share a poly strap with
a poly contact onto their lane. Lanes above the row run from m1 pads at its
left end and lanes below it to m1 pads at its right end, so that no lane
crosses a dummy. The nearest lane gets the nearest pad.

Each source and drain region carries a contact, li and an m1 strip with one
via to its m2 track. The drain tracks lie above and below the row, outside the
gate lanes and the dummy ties. In the pair the drain of A is above and that of
B below. In the quad a drain net lies on the side of the first device that
names it. The source tracks run through the middle of the row, one for each
source net. Every source strip runs the full height of the tracks, so each
drain strip has a source strip beside it on both sides above and below the
row as well as in it.

Each dummy finger is tied on li to the outer source/drain region of its end,
through a poly pad below the row at the left end and above it at the right
end. The gate, source and drain of a dummy are then one net, so the dummy is
shorted and LVS drops it. In the pair and the quad the dummies are tied to the
source of the end unit. In ``tiles::mos`` with an odd finger count the right
end region is a drain, and the right dummies are tied to the drain.

With ``-centroid required`` a pair, quad or mirror is drawn only if every
device's centroid lies within one grid step (5 nm) of the array's centre in
both directions. ABBA, ABCDDCBA and the mirror's default patterns pass, also
with unequal finger widths for each device. ABAB, AABB and ABCDABCD are
refused and stay available with ``-centroid any``. The test cells require the
centroid.

The gate strap of a finger group narrower than a poly contact needs (0.27 µm)
is widened to 0.27 µm about the group's centre. Its lane then reaches the
widened contact, and a dummy pad on that side keeps the poly space from it.

The diffusion is broken where neighbouring fingers differ in width or where
the source net changes, between the SA and SB units of the quad. Each side of a
break gets its own region, spaced by difftap.3. A pair with two widths and a
quad with per-device widths are drawn this way. A p-channel row is covered by
n-well extending 0.18 µm beyond its diffusion.

The mirror's pattern is a list of rows, bottom row first, and each letter is
again a unit of two fingers. Device A is the reference and B the output. The
pattern must hold N units of B for each unit of A, its rows must be of equal
length. Without a pattern, an even N gives two equal rows with A in the middle (BBABB over
BBABB for 1:4), and an odd N gives A at opposite ends (ABBB over BBBA for
1:3). Every row is a MOS row as above, with the drain of A on a track above
it, the drain of B below it, the source S through its middle and all gates on
one lane below it. The ``-dummies`` count sets both the dummy fingers at each
row end and the number of dummy rows above and below the pattern. A dummy row
has the same fingers, all tied to S. The rows are stacked 0.3 µm apart and
joined by three m3 columns (DA, S and DB, each 0.37 µm wide at a 0.67 µm
pitch) about the middle of the rows, with a via2 onto every track of their
net. The gate pads at the right end of the rows are joined by one m1 line.
When G equals DA the reference is diode-connected. The m1 line then runs on up
to the top row's DA track, which is drawn out to it and joined by a via. The
mirror returns its DA, DB and S columns on m3 and, unless it is
diode-connected, the gate line on m1. A p-channel mirror gets one n-well over
all its rows.

A ladder stripe is a res_high_po head of 2.16 µm, the body and a second head,
all of the stripe's width, with the stripes side by side at a pitch of the
width plus 0.48 µm (poly.9). Each head is covered by m1 with an mcon array.
``-length`` is the kit's l, which is measured between the contact cuts of the
two heads and is the length Magic extracts, so the drawn body is 0.16 µm
shorter. The shortest length is 0.51 µm. Unit u runs from tap u − 1 to tap
u, and the units run alternately up and down. Tap k joins units k and k + 1
with an m1 strap over their heads, at the bottom for even k and at the top
for odd k. The first and last taps lie on the heads of the end units and
reach over the dummies. Every tap is returned as a terminal on m1 named by
its net. Each dummy stripe has both heads on one m1 strip along
it and is tied to the neighbouring end tap, so it is a shorted resistor that
LVS drops, and the segment needs no route to a ring net.

``tiles::plan_flip`` mirrors a plan left to right about its own bounding box,
terminals and gate areas included, so that the two halves of a differential
circuit can be drawn as mirror images.

``tiles::plan_channel`` routes a block of two tiers, and ``tiles::channel``
paints the result. The lower tier is moved
so that its top lies at y = 0, the upper tier above a channel of horizontal
m2 tracks, one net to a track. Each connection names a terminal (its net,
tier, layer and box) and joins it to its net's track by one m3 column 0.37 µm
wide. The column sits on the terminal, or on a stub of the terminal's own
layer at the terminal's height where the blocks leave room, and stubs never
pass a shape of that layer. Columns of one tier share no x where their spans
in y come within the m3 space, except that columns of one net may coincide.
Nets only in the lower tier get the lowest tracks and nets only in the upper
tier the highest, so a lower and an upper column may share x unless both nets
reach both tiers. A track is 0.14 µm wide with a pad at each via2, at a pitch
of 0.42 µm. The options are below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Option or key
     - Effect
   * - ``-lower``, ``-upper``
     - The two tiers' plans, in nm.
   * - ``-connect``
     - One dict for each connection, with ``net``, ``tier`` (lower or
       upper), ``layer`` (m1, m2 or m3) and ``box``, and the optional keys
       below.
   * - ``reach``
     - ``channel`` (the default), ``edge`` (a lower terminal's column runs
       down to the cell's bottom edge and takes no track), ``through`` (a
       lower terminal's column lands on its track and runs on to the top
       edge) or ``drop`` (the column runs away from the channel to the m1
       box ``to``, such as a guard ring's far side).
   * - ``pair``
     - Two connections with one pair name are placed as mirror images about
       ``-axis``. Both of a pair's columns reach the farther of their two
       tracks, so they have one length.
   * - ``extend``
     - A height in nm the column is also drawn to, so that it matches its
       partner's length where their terminals lie at different heights.
   * - ``-pins``
     - Net and edges (left, right, top, bottom). A left or right pin is a
       label on the end of the net's track at the cell's edge, and a top or
       bottom pin a label on the end of an ``edge`` or ``through`` column.
   * - ``-order``
     - Nets that get a track each, in this order from the bottom of their
       group, before the others share tracks by left-edge packing.
   * - ``-both_gap``
     - Extra space in nm on each side of the group of nets that reach both
       tiers.

The result holds the shapes, the labels of the pins, ``tracks`` (net to track
box) and ``routes`` (layer, box and net of every routing shape).

3 Errors
--------

Every check below is made while the plan is built, so a procedure that raises
an error has drawn nothing. The errors are listed below with the procedures
that raise them.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Error
     - Raised by
     - Condition
   * - Unknown device
     - mos, pair, quad, mirror
     - The device is not nfet_01v8, pfet_01v8 or res_high_po. A res_high_po
       given to a MOS procedure is reported as not a MOS device.
   * - Width or length below the minimum
     - mos, pair, quad, mirror
     - A width is below 0.42 µm or the length is below 0.15 µm.
   * - Resistor width not modelled
     - ladder
     - The width is not 0.35, 0.69, 1.41, 2.85 or 5.73 µm. A length below
       0.51 µm is also refused.
   * - Ratio that does not tile
     - mirror
     - The ratio is not 1:N with N a whole number of at least 1, or the
       pattern does not hold N units of B for each unit of A.
   * - Pattern not common-centroid
     - pair, quad, mirror
     - With ``-centroid required``, a device's centroid misses the array's
       centre by more than 5 nm in x or y. The message names each such
       device and its offset in micrometres.
   * - Mirror pattern malformed
     - mirror
     - A pattern of one row, rows of unequal length and letters other than
       A and B are refused.
   * - Unknown centroid requirement
     - pair, quad, mirror
     - ``-centroid`` is neither required nor any.
   * - Channel request refused
     - plan_channel
     - A connection lacks its net, tier, layer or box, names a tier other
       than lower or upper or a reach other than channel, edge, through or
       drop, an upper terminal reaches an edge, a drop has no box or another
       reach has one, a mirror pair does not hold exactly two connections or
       has no axis, a net of ``-order`` has no track, or a pin lies on an
       edge its net does not reach.
   * - No free column
     - plan_channel
     - No x within the stubs' reach keeps a terminal's column, stub and
       landing clear of the blocks and of the columns already placed, or an
       m3 terminal's own x is taken.
   * - Value off the grid or not a number
     - every procedure
     - A width, length, coordinate or ring width is not a number or is not a
       multiple of 5 nm.
   * - Odd finger count
     - pair, quad
     - The finger count of a device is odd. A count below 2 or not a whole
       number is also refused. ``tiles::mos`` takes any count of 1 or more.
   * - Unknown pattern letter
     - pair, quad
     - The pattern holds a letter other than A and B (pair) or A to D (quad).
       A pattern not in capital letters and a pattern without a unit of some
       device are also refused.
   * - Fingers not filling the pattern
     - pair, quad
     - Half the finger count is not a whole multiple of the letter's count in
       the pattern (4 fingers fill ABBA once, 2 or 6 do not).
   * - Empty box
     - guard_ring, via_stack, pin
     - The box has x2 ≤ x1 or y2 ≤ y1, or does not have four coordinates.
   * - Unknown ring kind
     - guard_ring
     - The kind is not p or n. A ring width below 0.29 µm and a net name not
       made of letters, digits and underscores are also refused.
   * - Via box too small
     - via_stack
     - The box less the inset of a cut is smaller than that cut in either
       direction. The stack needs at least 0.33 µm for pc, 0.29 µm for mcon,
       0.32 µm for via, 0.37 µm for via2, 0.38 µm for via3 and 1.42 µm for
       via4. Layers outside poly to m5, or a ``-to`` that does not lie above
       ``-from``, are also refused.
   * - Pin or wire on a wrong layer
     - pin, wire
     - The layer is not li, m1, m2, m3, m4 or m5. A pin name not made of letters,
       digits and underscores, and a wire narrower than the layer's minimum
       width, are also refused.
   * - Bad options
     - every procedure
     - An option is unknown, a required option is missing or the options do
       not come in pairs.
   * - Bad nets or counts
     - mos, pair, quad, mirror, ladder
     - A net list (``-nets``, ``-gates``, ``-drains`` or ``-sources``) has
       the wrong length, the pair's five nets are not all different, the
       quad's gate, drain and source nets overlap, the mirror's nets overlap
       other than G with DA, the ladder's tap nets repeat, the number of
       widths is wrong, the unit count is not a whole number of at least 1,
       or the dummy count is below 1 (pair, quad, mirror) or 0 (mos,
       ladder).

Each error class has a case in the project's own tests, which also check the
returned terminals and run Magic's full design rules over 37 variants of the
primitives and small channels (tests/cases/drc_variants.tcl). Every device
variant sits in a guard ring. tests/route.test routes small tiers and checks
that shapes of different nets keep their spacing, that pairs mirror and that
each bad request is refused. The channels of tests/cases/route_cases.tcl
each hold one router rule at its limit: a column with an m3 shape on either
side, two terminals competing for one column, mirrored stubs 0.11 µm apart
in height, a second landing of one net 0.11 µm below the first, terminals
of an odd number of grid steps in height, a mirror pair of m3 terminals,
and a pair's column drawn on to its partner's track. Magic checks eight of
them.

tools/plan_checksum.tcl, run under Magic from the project root, prints a
hash of every plan that the cells, the DRC variants and a list of the own
tests' plans paint. A change of the library that must not move a shape
leaves every hash as it was. An item that fails is hashed with its message
and named at the end, and the run then exits with status 1.

4 Test cells
------------

Each test cell places one primitive inside a guard ring of its own kind, set
0.3 µm (prim_ladder 0.5 µm) outside the primitive's bounding box. A pin is
placed on every terminal of the primitive and the bulk pin on the bottom side
of the ring. The schematic writes one kit transistor for each finger, so the
layout and the schematic compare finger for finger. The sizes of the MOS pair
and quad cells below are taken from each cell's parameter file.

.. list-table::
   :header-rows: 1
   :widths: 12 12 13 10 12 10 9 22

   * - Cell
     - Device
     - W / L (µm)
     - Fingers
     - Pattern
     - Dummies
     - Ring
     - Ports
   * - prim_pair
     - nfet_01v8
     - 2.0 / 0.5
     - 4 each
     - ABBA
     - 2 each end
     - p
     - DA DB GA GB S VSS
   * - prim_quad
     - nfet_01v8
     - 4.0 / 1.0
     - 4 each
     - ABCDDCBA
     - 1 each end
     - p
     - DN DP INP REFP INN REFN SA SB VSS
   * - prim_guard
     - pfet_01v8
     - 2.0 / 0.5
     - 4 each
     - ABBA
     - 2 each end
     - n
     - DA DB GA GB S VDD

The mirror and ladder cells are listed below, also from their parameter
files.

.. list-table::
   :header-rows: 1
   :widths: 14 14 30 16 26

   * - Cell
     - Device
     - Size
     - Ring
     - Ports
   * - prim_mirror
     - nfet_01v8
     - 2.0 / 1.0 µm fingers, 1:4, pattern BBABB over BBABB, 4 reference and
       16 output fingers, 1 dummy all round
     - p
     - IREF IOUT VSS
   * - prim_ladder
     - res_high_po
     - 8 units of 1.41 µm by l = 3.135 µm, 1 dummy stripe each end
     - p
     - T0 … T8 VSS

prim_mirror is diode-connected (G equals DA, both IREF), and its source
column S is VSS. The cell runs that column down on m3 to the bottom side of
the ring and joins it there with a via stack, so the sources and the ring are
one net in metal and not only through the substrate. A prim_ladder unit is
about 1 kΩ at tt. The kit's model makes it a head of 345.83 Ω over
(w − 0.001 + 0.1558) µm in series with a body of 325 Ω/sq over (l + 0.247) by
(w − 0.001) µm, which is 221.0 Ω plus 780.1 Ω at 1.41 µm and 3.135 µm.

The devices A to D of prim_quad are INP, REFP, INN and REFN of the
pre-amplifier. Their drains are DN, DP, DP and DN, and A and B share source SA
while C and D share SB. prim_guard reuses the layout and schematic scripts of
prim_pair, so it is the same pair drawn as p-channel devices in an n-well ring
tied to VDD.

The five cells are signed off as an analog configuration for the sky130 kit.
The pair, quad and guard cells are extracted with capacitance parasitics, and
prim_mirror and prim_ladder with resistance too ("rc"). The corners are tt (27 °C), ss_cold
(ss, −40 °C, resistors and capacitors high) and ff_hot (ff, 125 °C, low), all
at 1.62 V. Each bench drives the drain and gate ports in turn with 1 V of AC
at 1 MHz, holds every port at its DC bias and takes the capacitance as
C = −Im(I) / ω. The imbalance of two capacitances C1 and C2 is
200 × \|C1 − C2\| / (C1 + C2) per cent. The benches bias the cells as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Bench
     - Cell
     - Bias
   * - pair_cap
     - prim_pair
     - Drains and gates at VDD / 2, source and VSS at 0 V.
   * - quad_cap
     - prim_quad
     - Drains at VDD − 0.4 V, gates at 1.1 V, sources at 0.5 V, VSS at 0 V.
   * - guard_cap
     - prim_guard
     - Drains and gates at VDD / 2, source and VDD at VDD.
   * - mirror_ratio
     - prim_mirror
     - 10 µA into IREF, IOUT held at the voltage of IREF by a voltage-
       controlled source, VSS at 0 V.
   * - ladder_spread
     - prim_ladder
     - T0 at 0.875 V and T8 at 0.9875 V (eight taps of the flash ladder from
       VREFN), VSS at 0 V.

Holding IOUT at the voltage of IREF removes the output resistance from the
mirror figure, so that only the sizes and the layout set it. The mirror bench
prints ``ratio``, the output current over the reference current, and
``ratio_err_pct``, 100 × \|ratio / 4 − 1\|. The ladder bench divides each
unit's voltage by the ladder current and prints the mean, least and greatest
unit resistance and ``spread_pct``, 100 × (greatest − least) / mean.

The sign-off rows below each compare two capacitances after extraction.

.. list-table::
   :header-rows: 1
   :widths: 32 14 24 30

   * - Row
     - Cell
     - Compares
     - Limit
   * - pair_drain_cap_imbalance
     - prim_pair
     - DA against DB
     - at most 1.0 %
   * - pair_gate_cap_imbalance
     - prim_pair
     - GA against GB
     - at most 1.0 %
   * - quad_output_cap_imbalance
     - prim_quad
     - DN against DP
     - at most 1.0 %
   * - quad_input_cap_imbalance_a
     - prim_quad
     - INP against REFP
     - at most 1.0 %
   * - quad_input_cap_imbalance_b
     - prim_quad
     - INN against REFN
     - at most 1.0 %
   * - guard_drain_cap_imbalance
     - prim_guard
     - DA against DB
     - at most 1.0 %
   * - guard_gate_cap_imbalance
     - prim_guard
     - GA against GB
     - at most 1.0 %
   * - mirror_ratio_error
     - prim_mirror
     - IOUT against 4 × IREF
     - at most 1.0 %
   * - ladder_unit_spread
     - prim_ladder
     - the eight unit resistances
     - at most 1.0 %

The figures come from ``signoff run signoff/primitives.toml``. The measured
figures are listed in section 5.

5 Measured figures
------------------

The table below gives the worst value of each sign-off row over the three
corners and the corner where it occurred. The figures come from the run of
``signoff run signoff/primitives.toml`` that ``make test`` makes on this
revision, which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Limit
     - Worst
     - Corner
   * - pair_drain_cap_imbalance
     - at most 1.0 %
     - 0.058 %
     - ff_hot
   * - pair_gate_cap_imbalance
     - at most 1.0 %
     - 0.057 %
     - ss_cold
   * - quad_output_cap_imbalance
     - at most 1.0 %
     - 0.010 %
     - ff_hot
   * - quad_input_cap_imbalance_a
     - at most 1.0 %
     - 0.039 %
     - ss_cold
   * - quad_input_cap_imbalance_b
     - at most 1.0 %
     - 0.091 %
     - ss_cold
   * - guard_drain_cap_imbalance
     - at most 1.0 %
     - 0.139 %
     - ff_hot
   * - guard_gate_cap_imbalance
     - at most 1.0 %
     - 0.180 %
     - ss_cold
   * - mirror_ratio_error
     - at most 1.0 %
     - 0.046 %
     - ss_cold
   * - ladder_unit_spread
     - at most 1.0 %
     - below 10⁻⁸ %
     - tt

The source strips were first drawn over the diffusion alone. The drain strips
of A then lay nearer the ends of the ABBA row with no neighbour beside them
above the row, while the two drain strips of B stood side by side below it.
The extraction gave A about 45 aF more capacitance to the n-well and ring than
B, and the p-channel drain row read 0.95 % at ff_hot. With the source strips
run the full height it reads 0.14 %. The cells are extracted with capacitance
alone, because wire resistance does not move a capacitance measured at 1 MHz.

The mirror's schematic gives a ratio of exactly 4, as the finger count does
(16 output fingers against 4 reference fingers of one size). After extraction
with wire resistance the ratio is 4.0016 at tt, 4.0018 at ss_cold and 4.0013
at ff_hot, so the error of 0.03 to 0.05 % comes from the extracted layout.
The reference gate sits 672 mV above VSS at tt.

The project's own tests (tests/bench.test) hold the schematic's ratio to
16 / 4 within 0.02 and its unit resistance to the hand figure within 1 %, and
run both benches on netlists with one device resized just past the 1 % rows,
in both senses.

The extracted ladder units are equal to within 10⁻⁸ % at every corner, since
the models hold no gradient and every unit is drawn alike. The units read
1011.4 Ω at tt, 1113.1 Ω at ss_cold and 916.4 Ω at ff_hot. The schematic gives
999.9 Ω at tt. The hand figure of section 4 is 1001.1 Ω at the model's
nominal 30 °C, and the body's temperature term (tc1 = 0.514 × 10⁻³ per K)
takes it to 999.9 Ω at 27 °C. The extracted units are 11.5 Ω (1.1 %)
higher than the schematic, because Magic's resistance extraction adds about
10.6 Ω inside each bottom head and 0.8 Ω inside each top head, although mcon
covers every head. The step is the same for every unit, so the tap ratios
and the spread row are not moved by it.

6 Guard-ring check
------------------

tools/check_guard_rings is the project's own layout check. It reads a built
GDS with KLayout's Python module ($PYTHON_EXE), flattens it and finds every
MOS device as a gate, poly over diffusion, so dummy fingers count as devices.
A device with nsdm on its diffusion is an nfet and one with psdm a pfet. The
rings are the merged tap shapes with psdm (p+) or nsdm (n+), and a ring is
closed when its merged shape has a hole. The net of a ring is found from the
labels on the metal connected to it through licon, li, mcon, m1, via, m2, via2
and m3. The check passes a device only when its whole diffusion lies in the
hole of a ring of its kind tied to the right net: p+ to VSS for an nfet, and
n+ to VDD, in the same n-well as the device, for a pfet. ``--vss`` and
``--vdd`` name other nets.

The check prints one line for each failing device, with its cell, kind and
place, and a last line for each file with the device counts and pass or fail.
It exits 1 on any failure and 2 on a usage error. The failures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Condition
   * - nfet at (x, y) um outside a closed p+ ring tied to VSS
     - No closed p+ ring holds the whole diffusion of the nfet.
   * - pfet at (x, y) um outside a closed n+ ring tied to VDD in its n-well
     - No closed n+ ring holds the whole diffusion of the pfet.
   * - in an open p+ ring (gap in the tap)
     - A tap shape of the right kind surrounds the device but has no hole.
   * - in a p+ ring tied to VDD, not VSS
     - The ring is closed and encloses the device but is on another net.
   * - in a p+ ring tied to no named net
     - The ring's net carries no label.
   * - in an n+ ring outside its n-well
     - The n+ ring does not lie in the n-well of the pfet.
   * - gate at (x, y) um on diffusion with no n+ or p+ implant
     - A gate has neither implant.
   * - cannot read
     - The file is missing, empty, not a GDS stream or cut short, or has no
       top cell, several top cells or no shape on any sky130 layer.

A layout without MOS devices passes with its counts at 0, as prim_ladder does.
``make test`` runs the check on every built layout (``make rings``), and the
five test cells pass. Its own tests, tests/guard_rings.py, draw small layouts
with KLayout (tests/cases/guard_ring_cases.py) and expect the check to fail on
a ring with a gap of one grid step, a ring one grid step short of enclosing
its device, both ring kinds swapped, a ring on the wrong net and on no net, an
n+ ring in another n-well, two devices of which only one is enclosed (in both
orders), a device moved out of its ring in a placed subcell, and a missing,
empty, garbled, cut short or layer-less GDS. The clean nfet and pfet cells, a
device in a placed subcell and a resistor layout with no MOS must pass. The
run of ``$PYTHON_EXE tests/guard_rings.py`` on this revision gave 35 passed
and 0 failed, with no listed miss.

The planted fault "removed guard ring" (tests/faults/guard_ring_removed.patch)
deletes the ``tiles::guard_ring`` call of prim_quad with the VSS pin drawn on
the ring. signoff/primitives.toml enters it as a [[fault]] whose command is
``make rings``, and the check then reports all 18 devices of prim_quad outside
a closed p+ ring tied to VSS. The same patch is applied in the check's own
tests. LVS fails on this layout too, because the ring carries the cell's only
VSS pin: a run of ``signoff run signoff/primitives.toml --only lvs`` on a
patched copy reported that the port VSS has no label on a drawn shape of the
top cell.
