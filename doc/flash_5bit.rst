..
   ------------------------------------------------------------------------
   flash_5bit.rst                    5-bit flash converter datasheet
   ------------------------------------------------------------------------

5-bit flash converter
=====================

1 Design
--------

The flash is the coarse converter of the two-step design. Its 31 comparator
slices (doc/comparator_slice.rst) sit on a folded ladder of 32 res_high_po
units from VREFN to VREFP. Slice k compares INP − INN with TAP k − TAP 32−k,
so its threshold is (k − 16) × 28.125 mV for the reference span of 0.45 V,
and it drives T k. Slice k holds ladder unit k for k ≤ 16 and unit k + 1 for
k ≥ 17, and an end cell holds unit 17 between TAP16 and TAP17. The netlist
is written by cells/flash_5bit/schematic.tcl from cells/flash_5bit/params.tcl,
which takes the slice's sizes from the slice's own parameter file.

A bias diode of four fingers of the tail device on IBIAS is the VBN of every
slice, so each slice's two 8-finger tails carry 20 µA each from 10 µA into
IBIAS. CLK drives two inverter buffers, one for slices 1 to 16 and one for
slices 17 to 31. The thermometer code T1 to T31 is decoded by the XSPICE
model of doc/decoder.rst, which is part of the testbench only. The tile is
laid out from the slice's own layout (section 4), and every figure of
section 6 is of its extracted netlist.

2 Ports
-------

The ports are listed below in the order of the subcircuit ``flash_5bit``.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V and ground
   * - INP, INN
     - input
     - differential input about 1.1 V, full scale ±0.45 V. Each input
       loads its source with the gates of 124 input fingers (8.28 / 0.48 µm,
       four in each slice) and with its lines of section 4. The figures
       hold for sources that settle the input within the half clock period
       before each rising CLK edge; the benches' sources are ideal.
   * - VREFP, VREFN
     - input
     - ladder ends, 1.325 V and 0.875 V
   * - IBIAS
     - input
     - bias current, 10 µA into the diode
   * - CLK
     - input
     - clock, 60 MHz; the slices reset while it is low and decide while it
       is high
   * - T1 to T31
     - output
     - thermometer code, T k from slice k

3 Sizes
-------

The devices outside the slices are listed below. Every device is a kit
nfet_01v8, pfet_01v8 or res_high_po, and no instance carries m.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Part
     - Device
     - Size
   * - end cell, ladder unit 17
     - res_high_po_1p41
     - l = 3.135 µm, as a slice's unit
   * - bias diode
     - nfet_01v8, 4 fingers
     - 2.5 / 1.0 µm
   * - clock buffer, first inverter
     - nfet_01v8 and pfet_01v8
     - 1.0 and 2.0 / 0.15 µm
   * - clock buffer, second inverter
     - nfet_01v8 and pfet_01v8, 2 fingers each
     - 2.0 and 4.0 / 0.15 µm

4 Layout
--------

The tile (cells/flash_5bit/layout.tcl) is drawn from the same params.tcl as
the schematic. It places the slice's layout (doc/comparator_slice.rst,
section 4) 31 times as a subcell and draws everything else in the top cell
from the tiles library: the spine, the end cell with ladder unit 17, the
supply grid and the bias and clock cells at the bottom. It is
317.5 µm wide and 755.2 µm high, 239,774 µm² by sign-off's measure of its
bounding box, six times the 40,000 µm² stretch row. Figure 1 shows it
without its fill.

.. figure:: flash_5bit.png
   :width: 240px

   Figure 1. The flash tile, drawn by ``tools/picture`` with the kit's layer
   colours and the fill hidden. VREFN, VREFP and the inputs enter at the
   bottom, and T1 to T31 leave at the top.

Sixteen rows at a pitch of 45.82 µm hold the slices in two columns on
either side of a spine 4 µm wide. Row r holds slice r on the left and slice
32 − r on the right, mirrored, so that both slices face the spine with
their REFP and REFN pins. Row 16 holds slice 16 on the left and the end
cell on the right. The rows are 2.1 µm apart, and the gap carries the
jogs of the ladder and of the inputs.

Each slice holds its ladder unit at its spine side. A slice's REFP at its
top edge meets the LADDER pin of the slice above on an m3 jog in the gap,
so the left column carries the ladder from VREFN at the bottom edge up to
tap 16, and the right column from VREFP up to tap 17. The end cell holds
unit 17 between tap 17, at the top of slice 17, and tap 16, with a dummy
stripe on each side.

In row r the spine joins the left slice's REFP, which is tap r, to the
right slice's REFN on m2 through one via column. The left slice's REFN, tap
32 − r, climbs to m4 across that column and comes down onto the right
slice's REFP. Each spine net is labelled TAP k on m3, as in the schematic.
In row 16 the spine joins slice 16's REFP and REFN to the upper end of
unit 17.

Over each column INP and INN run up on m4 between three VSS shields 1.42 µm
wide, with VBN beside them. Each slice's INP, INN and VBN pins drop onto
these lines in the gap below the slice. Beside the outer edge of each
column run, on m3, the column's buffered clock, VSS and VDD, each 1.6 µm
wide, and the column's thermometer outputs, each straight up to the top
edge. The supplies form a grid: each row has one VSS and one VDD strap on
m5, 2 µm wide, across the whole tile, joined to the m3 trunks on both sides,
and the VSS straps also tie the m4 shields.

Below row 1 lie m2 lines across the tile, the input pair between three VSS
lines as up the columns, then IBIAS (the slices' VBN), CLK and VDD. Under
them sit the bias diode, in a p ring of its own, and the two clock
buffers, each with its NMOS in a p ring and its PMOS in an n ring. Each
buffer drives its column's clock trunk.

The ports are labelled in the top cell as follows.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Port
     - Layer
     - Place
   * - VDD, VSS
     - m3
     - bottom edge, on the left column's supply trunks
   * - VREFN, VREFP
     - m3
     - bottom edge, under slice 1's and slice 31's LADDER pins
   * - INP, INN, CLK, IBIAS
     - m3
     - bottom edge, on columns from their lines
   * - T1 to T31
     - m3
     - top edge, T1 to T16 on the left and T17 to T31 on the right

The tile is finished with fill. The layout script writes a flattened copy
of the tile in the kit's own fill style of Magic (``wafflefill``), reads
the fill back as the cell ``flash_5bit_fill`` and places it over the tile.
Magic's extraction leaves out the floating fill, so the extracted netlist
holds only the wiring's capacitance. The density rules of the kit's deck
bound each metal from above over the whole tile. In the density log of
the sign-off run of section 6 the tile's densities with fill are 0.35 (li),
0.45 (m1), 0.42 (m2), 0.39 (m3), 0.49 (m4) and 0.34 (m5), against 0.6
(0.76 for m5).

Every transistor lies in a guard ring: the slices' own rings, the bias
diode's p ring and the clock buffers' p and n rings.
In the CI runs of section 6, tools/check_guard_rings passes on the tile's
GDS with 2,996 nfet and 634 pfet fingers, dummies included.

5 Testbench
-----------

The bench benches/flash.sp feeds the flash from ideal sources: VDD,
VREFN = 0.875 V, VREFP = 1.325 V, 10 µA into IBIAS, INP and INN about
1.1 V, and a 60 MHz CLK with 100 ps edges. Each T output carries 10 fF and
the decoder. One ngspice run is one corner or one Monte Carlo sample, and it
proceeds as follows.

1. With CLK low, a dc sweep of INP − INN over ±17 LSB in one-LSB steps gives
   DP − DN of every slice. Each slice must rise through zero exactly once,
   and its static crossing c k is interpolated between the two points about
   the zero. A slice that crosses falling, never or more than once fails the
   run, which then prints no figure.
2. The runs without mismatch pick the transitions that decide the figures:
   T1 and T31, the two about the step of largest \|DNL\| and the one of
   largest \|INL\|, a tie going to the lower transition. Each is evaluated at
   c k − 2 mV and c k + 2 mV. An evaluation starts from the reset operating
   point at its input level with every T output low, clocks once, and reads
   the decoded code 0.5 ns before the falling CLK edge. The code must be
   k − 1 below and k above. Where an end does not confirm, the bracket moves
   out by 4 mV at a time, never past one LSB from c k, and is bisected to
   0.25 mV, and its middle replaces c k. A bracket that never confirms fails
   the run.
3. The bench writes crossings.txt, and benches/flash_linearity.py takes
   LSB = (c31 − c1) / 30, DNL k = (c k+1 − c k) / LSB − 1 and INL k from the
   line through c1 and c31, and prints ``dnl_max_lsb``, ``inl_max_lsb``,
   ``dnl_pass`` and ``inl_pass``. It refuses a file that is short, out of
   order or garbled, and one whose confirmed transitions are not the ones
   its static crossings pick within 0.001 LSB.
4. The runs without mismatch also print ``kick_mv``, the largest deviation
   of any tap from its operating point over all the evaluations, with all 31
   slices deciding at once, ``replaced``, the number of crossings that the
   clock replaced, and ``ends_confirmed``, the number of T1 and T31 that
   confirmed without a bisection. An evaluation ends at the read, so the
   kick holds the rising CLK edge and the decisions but not the reset at
   the falling edge, which the slice bench's kick row includes.

The evaluation runs with reltol = 1e-4, as the slice bench. Three settings
keep its cost down, and design review section 9 gives the runs behind them.
The operating point goes straight to source stepping (``noopiter
gminsteps=0``), since its output latches have no unique state and gmin
stepping took 400 iterations against 146. ``set xtrtol=7`` keeps ngspice's
default truncation tolerance, which the decoder's XSPICE elements would
otherwise lower to 1 for the whole circuit. The largest step is 1 ns. Each
evaluation begins with ``reset``, because the decoder's event nodes would
otherwise keep their state from the evaluation before.

The bench names each slice's DP and DN in full, as in
``v(xflash.x1.dp)``, since sign-off renames the inner nets of the extracted
tile (``x1_dp``) only where a probe is written out. The 31 outputs are
copied to ngspice's const plot, and the sweep's plot is dropped before the
crossings are searched. Every vector that a control line names is looked
up in the current plot, and the sweep's plot holds every node of the
extracted tile (design review, section 11).

6 Specification
---------------

The flash is specified at VDD = 1.62 V and 60 MS/s over the seven corners of
the locked limits file, with 40 Monte Carlo samples at tt. The figures below
are from the flash's sign-off in the 8-core CI of revision 352ddd3, a fresh
clone, on the extracted tile with wiring capacitance (``parasitics =
"c"``), and the largest \|DNL\| and \|INL\| of each sample from the same
samples in section 9's run. Every row is met, and the run ends SIGNOFF
PASS. The kit's DRC deck with its density rules, Magic's full rules
and netgen's LVS (3,210 devices and 39 ports) are clean.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Row
     - Limit
     - Figure
     - Where
   * - DNL yield
     - ≥ 0.95
     - 1 (40 of 40)
     - tt, largest \|DNL\| 0.141 to 0.330 LSB over the samples
   * - INL yield
     - ≥ 0.95
     - 1 (40 of 40)
     - tt, largest \|INL\| 0.122 to 0.317 LSB over the samples
   * - DNL without mismatch
     - ≤ 0.5 LSB
     - 0.000 LSB
     - every corner
   * - INL without mismatch
     - ≤ 0.5 LSB
     - 0.000 LSB
     - every corner
   * - kick (own row)
     - ≤ 5 mV
     - 2.35 mV
     - ss_hot; 1.54 mV at ss_cold
   * - T1 and T31 confirmed (own row)
     - 2
     - 2
     - every corner
   * - area (stretch)
     - ≤ 40,000 µm²
     - 239,774 µm²
     - bounding box of the tile, missed

The static crossings come from a dc sweep, which the wiring capacitance
does not change, and the tile has the schematic's connectivity. Without
mismatch every static crossing therefore lies on its ideal threshold as on
the schematic, and the nominal DNL and INL are zero. The step and crossing
that the bench picks are decided by rounding, and every corner confirmed
its four transitions at ±2 mV with none replaced, so the latch's systematic
offset at each corner is under 2 mV on the extracted tile as well. The
kick is 1.54 to 2.35 mV over the corners.

The Monte Carlo figure holds the static crossings only. The extracted
netlist lists its devices in another order than the schematic, so its
samples are other draws. Over the 40 samples the crossings' offset from
their ideal thresholds has a sigma of 2.08 mV, pooled over the 31
transitions (1.63 to 2.38 mV for single transitions). It includes the
ladder's mismatch, against the slice's 1.95 mV of vos_dc_mv at tt on its
extracted layout. The latch and the clocked history add a part that the
flash's Monte Carlo run does not see: the slice bench gives a sigma of
1.25 mV for vos_mv − vos_dc_mv at tt (slice datasheet, section 7).
Section 9 puts every transition of three samples on the clock and measures
the history.

7 Run time
----------

Every ngspice run uses one thread. One run of the extracted tile peaks at
2.99 GB (the largest process of the 8-core CI of 352ddd3 below, from
``/usr/bin/time -v``), so eight at once would need 23.9 GB of the 8-core
machine's 23.5 GB. ``make`` starts no more flash runs at once than leave
2 GB of the machine's memory free, and from four cores it leaves two cores
to the slice's sign-off beside the flash's. The flash's sign-off therefore
runs with ``-j 6`` on the 8-core machine and ``-j 2`` on two cores.

Two CI runs of revision 352ddd3 are listed below. Each is a fresh clone with
an empty HOME and nothing else running, one as ``bash .ci/run`` on the
8-core machine and one held to two cores with ``taskset -c 0,1 bash
.ci/run``. On two cores the own tests run beside the slice's sign-off at the
lowest priority and the flash's sign-off follows. On eight the own tests run
before the flash's sign-off, which runs beside the slice's. DRC, LVS and the
extraction run side by side. Run and fault times are taken from the run
folders' file times.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Phase
     - 2 cores
     - 8 cores
   * - build (the tile's Magic run with its fill)
     - 50 s (45 s)
     - 53 s (46 s)
   * - own tests, tests/all.tcl
     - 1,800 s, 1,137 s user, beside the slice (flash_bench.test 676 s)
     - 328 s, 1,067 s user, six runs at a time (flash_bench.test 249 s)
   * - Python tests and the guard-ring check
     - 30 s
     - 31 s
   * - primitives sign-off
     - 18 s, beside the own tests
     - 19 s, beside the own tests
   * - slice sign-off (rows, faults)
     - 1,535 s (604 s, 930 s), beside the own tests
     - 1,561 s (624 s, 936 s), beside the own tests and the flash
   * - slice faults asymmetric_preamp, missized_preamp,
       slice_guard_ring_removed
     - 238 s, 930 s, 55 s
     - 215 s, 934 s, 52 s
   * - flash sign-off
     - 2,086 s, 3,709 s user
     - 883 s, 3,528 s user
   * - DRC with density, Magic's full rules
     - 137 s
     - 97 s
   * - Monte Carlo runs, mean (range)
     - 45.4 s (33 to 68 s), 2 at a time
     - 46.0 s (35 to 65 s), 6 at a time
   * - nominal runs
     - 238 to 283 s
     - 211 to 247 s
   * - rows, all 47 runs
     - 1,931 s
     - 729 s
   * - fault flash_guard_ring_removed
     - 60 s
     - 55 s
   * - whole CI
     - 3,967 s (66 min 7 s), 7,285 s user, 240 s system
     - 1,633 s (27 min 13 s), 7,095 s user, 281 s system

The 8-core run ends within the 45 minutes that architecture, section 7.4,
plans. With its 27 minutes in place of the 18 there, section 11.9's
forecast for the whole converter comes to 56 minutes (54 with the fine slice
beside the front end), past 45, so by that section the next issue buys time
back before it adds anything. The 2-core run took 66 minutes. Section 11.9
binds the 8-core machine, and on two cores CI is over 60 minutes, the risk
that section names.

The longest lane on eight cores is the slice's: signoff runs the
missized_preamp fault's 120 bench runs on one core (934 s), and they start
only after the slice's rows, which run two at a time beside the flash. A
slice run takes about 6 to 7 CPU-s, of which the second pair of decisions,
with the thermometer line on OUT, takes about 0.65 s (slice datasheet,
section 5.3). Both per-run budgets of the flash are missed on the extracted
tile: 30 of the 40 Monte Carlo runs took over 40 s in both runs, and every
nominal run took over 120 s. The measured causes are the transient of the
eight evaluations and, in every run, the sweep's first three points, which
fall back to source stepping on the extracted netlist (design review,
sections 11 and 12).

8 Checks of the bench
---------------------

Each kind of figure is compared once with a hand calculation or a second
simulation. These checks run on the schematic.

- Crossings. tests/flash_bench.test shifts slice 16's REFP gates by 5 mV.
  In its run in the CI of revision 005d3af the flash gave c16 = 5.018 mV,
  and the slice bench with the same shift gave vos_dc_mv = 5.002 mV. Every other crossing
  stayed on its threshold.
- Confirmation. The same shifted run confirmed transition 16 on the clock
  at c16 ± 2 mV with nothing replaced.
- DNL and INL. The same test recomputes LSB, DNL and INL in Tcl from a
  committed Monte Carlo crossings file and matches the post-processing's
  figures within 2e-6 LSB, and the shifted run gave 0.178 LSB against
  5 / 28.125 = 0.178. tests/flash_linearity.py holds a 4-transition example
  whose figures are written out in the test, and the cases just past
  0.5 LSB.
- Kick. In one evaluation of the bench's deck at tt and +2 mV, TAP16 fell by
  0.81 mV while DP and DN of slice 16 fell by about 185 mV. The gate-drain
  overlap of slice 16's REFP and REFN devices (8 fingers of 8.28 µm at
  0.26 fF/µm of the kit's cgdo and cgdl, 17.6 fF) moving 3.3 fC onto the
  tap's 3.75 pF of decoupling and gates gives 0.87 mV.
- Run failures. A slice whose inputs are tied together never crosses, and a
  slice with INP and INN swapped crosses falling. Each run fails with the
  slice named and prints no figure.

The clocked search has five paths that no sign-off run has taken, since
every transition so far confirmed at c ± 2 mV. tests/flash_bench.test
forces four of them on the schematic with an edited copy of one or two slices,
and each case fails on a copy of the bench with that path broken by a
patch in tests/bench_faults. ``make bench-faults`` applies each patch to a
copy of the tree and fails unless the case that the patch names fails there
and every other case passes. Run alone on the 8-core machine at revision
f829b88, it passed in 786 s and 2,522 CPU-s, each copy with 13 cases
passed and 1 failed. On a clone of the same revision whose
never_passes.patch was edited to put back the line it removes, with a
trailing space, so that it breaks nothing, the target failed in 709 s and
named confirm-never as passed. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Test
     - Edited slices
     - Bench must
   * - confirm-bisected
     - slice 16 with its REFP gates 5 mV above its tap and its latch's DP
       pair gated 16 mV below DP
     - move the bracket up once and bisect it, 13 evaluations, c16 replaced
       within 0.25 mV of the slice bench's clocked offset on the same slice
   * - confirm-never
     - slice 1 with its latch's DP pair gated on VSS
     - stop at one LSB above c1, naming transition 1, with no figure
   * - confirm-neither
     - slices 20 and 21 with their latch's DN pair gated on VSS
     - stop at the first evaluation on code 21, with no figure
   * - confirm-sense
     - slice 1 with its latch's input pairs' gates swapped
     - stop at the second evaluation on the wrong sense, with no figure

The path that moves a bracket down to one LSB below c has no case yet.

9 Characterisation outside CI
-----------------------------

The sign-off judges the Monte Carlo samples on their static crossings and
puts only the deciding transitions of the nominal runs on the clock.
``make characterise-flash`` measures the rest once, on the extracted tile,
with the configuration signoff/flash_characterise.toml. It holds the
flash's tile, bench and locked limits, four crossing corners and a
90-minute time-out per run. Each study is a parameter of the flash's own
deck (section 5), which is 0 in sign-off. benches/flash_characterise.py
reads the run folders, prints the tables below and draws Figures 2 and 3.
Every ngspice run has one thread, the samples use the sign-off's seeds,
and the script refuses a clocked sample whose static crossings differ by
more than 1 µV from the same sample of its own Monte Carlo run.

The figures of this section and Figures 2 and 3 come from one run of
``make characterise-flash`` on a clean clone of revision 352ddd3 on the
8-core machine, with no other simulation running. The whole target took
4,099 s (68 min 19 s) and 18,798 CPU-s of user time. The memory in use on
the machine peaked at 19.3 GB (``free -m``, sampled every 5 s), and the
largest ngspice run held 2.99 GB. The run's phases took the times below,
the clocked and history runs side by side.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Runs
     - Jobs at once
     - Time
   * - 40 Monte Carlo samples and tt
     - 6
     - 551 s, 1,925 CPU-s
   * - every transition on the clock, tt and samples 1 to 3
     - 4
     - 3,171 s, 27 to 52 minutes a run
   * - history of T1, T8, T24 and T31
     - 2
     - beside the clocked runs, 24 to 27 minutes a run
   * - four crossing corners
     - 4
     - 321 s, 963 CPU-s

9.1 Every transition on the clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt and for Monte Carlo samples 1, 2 and 3, every transition T1 to T31 is
evaluated at c k − 2 mV and c k + 2 mV through the decoder, with the
bench's bisection to 0.25 mV where it does not confirm. The table gives, for
each run, the largest clocked level less static crossing, and the largest
\|DNL\| and \|INL\| from the static crossings and from the clocked levels.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 20 10 10 10 10

   * - Run
     - Evaluations
     - Bisected
     - Largest clocked − static
     - Static DNL
     - Static INL
     - Clocked DNL
     - Clocked INL
   * - tt
     - 62
     - 0
     - within ±2 mV
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - sample 1
     - 87
     - 5
     - −4.125 mV at T24
     - 0.217
     - 0.178
     - 0.220
     - 0.243
   * - sample 2
     - 102
     - 8
     - −3.875 mV at T7
     - 0.261
     - 0.157
     - 0.261
     - 0.195
   * - sample 3
     - 77
     - 3
     - +2.125 mV at T6
     - 0.185
     - 0.185
     - 0.260
     - 0.239

DNL and INL are in LSB. A transition that confirms at ±2 mV keeps its static
crossing as its clocked level, so a run with nothing bisected has the same
figures both ways, and its clocked levels lie within 2 mV of the static
ones. The bisected levels lie 2.1 to 4.1 mV from their static crossings, 11
below and 5 above. The clock adds up to 0.075 LSB to the largest \|DNL\|
and 0.065 LSB to the largest \|INL\|, and every figure stays under 0.5 LSB.
The static crossings of samples 1 to 3 equal those of the sign-off's samples
1 to 3 in the 8-core CI of 352ddd3.

The slice bench's sigma of 1.25 mV for the latch's share of the offset at tt
(slice datasheet, section 7) puts 11 % of the transitions more than 2 mV
off, 10 of the 93 in samples 1 to 3, and 16 were bisected. The slice bench
takes that share at tap 31 with 10 fF on OUT, and the difference was not
taken apart. One bisected level per kind was also compared
with the slice bench on the same slice in section 8.

Figure 2 shows DNL and INL per code and transition at tt, for the
Monte Carlo sample whose largest \|DNL\| or \|INL\| is greatest (sample 17 of
the 40, \|DNL\| 0.330 LSB) on its static crossings, and for sample 2 both
ways, the clocked run of largest \|DNL\| or \|INL\|.

.. figure:: flash_5bit_linearity.svg
   :width: 560px

   Figure 2. DNL per code and INL per transition on the extracted tile,
   drawn by benches/flash_characterise.py.

9.2 Interpolation
~~~~~~~~~~~~~~~~~

The clocked runs also sweep the input in steps of LSB / 4 (137 points) and
interpolate each crossing as the sign-off's one-LSB sweep does. Without
mismatch every crossing lies on a point of both sweeps and the difference is
0. In samples 1 to 3 the largest difference is 0.018 mV (T21 of sample 2;
−0.014 mV at T10 of sample 1 and 0.015 mV at T1 of sample 3), or
0.0006 LSB. A tanh
of 2 n UT scale (144 mV of input at n = 1.4) puts a linear interpolation
over one LSB at most 0.034 mV off, at 5.9 mV from a sweep point, and the
measured differences stay under that.

9.3 History after a full-scale cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without mismatch at tt, T1, T8, T24 and T31 are each evaluated over two
clock periods. The input sits at +0.45 V or −0.45 V for the first decision,
steps at the falling CLK edge, and the level at which the second decision
turns from k − 1 to k is bisected to 1/256 mV within c k ± 8 mV. The
table gives that level less c k after a cycle of the transition's own sign
and after one of the other sign, the shift between the two, and the change
of TAP k − TAP 32−k at the second rising CLK edge between the two cycles at
the input c k. All figures are in mV.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17

   * - Transition
     - Own sign
     - Other sign
     - Shift
     - Tap residue
   * - T1
     - +0.357
     - +0.154
     - −0.203
     - −0.139
   * - T8
     - +1.705
     - +1.650
     - −0.055
     - −0.035
   * - T24
     - −2.822
     - −2.865
     - −0.043
     - −0.010
   * - T31
     - −0.627
     - −0.580
     - +0.047
     - +0.081

The largest shift is 0.203 mV, 0.007 LSB, at T1. The tap residue has the
shift's sign at every transition and is within a factor of 2 of it at T1,
where the two are largest. The rest of the shift is not on the taps at
that edge, and it was not taken apart. The design review's estimate for a full-scale step at the kick
budget was 0.16 LSB (design review, section 13).

Over the falling CLK edge, with the input held at full scale of either
sign, the largest deviation of any tap from its operating point until the
next rising edge is 1.32 mV, against 1.78 mV for the rising edge in the
characterisation's nominal run at tt. It includes what remains of the rising edge's kick.

9.4 Crossings
~~~~~~~~~~~~~

The flash's nominal run was repeated at four crossings of the ranges, all
at 1.62 V: ss at −40 °C and ff at 125 °C, both with typical passives, and
ss with resistors and capacitors low and ff with them high, both at 27 °C.
The locked corners ss_cold and ff_hot of section 6 already hold the slow
cold and fast hot crossings with the passives high and low. Every row is
met at every crossing corner, as the table shows.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Row
     - ss, −40 °C
     - ff, 125 °C
     - ss, passives low
     - ff, passives high
   * - DNL without mismatch (≤ 0.5 LSB)
     - 0
     - 0
     - 0
     - 0
   * - INL without mismatch (≤ 0.5 LSB)
     - 0
     - 0
     - 0
     - 0
   * - kick (≤ 5 mV)
     - 1.48 mV
     - 2.17 mV
     - 1.43 mV
     - 2.16 mV
   * - T1 and T31 confirmed (2)
     - 2
     - 2
     - 2
     - 2

9.5 Offsets over the Monte Carlo samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figure 3 shows the static crossings' offsets from their ideal thresholds
(k − 16) × 28.125 mV, 31 transitions over 40 samples. The sigma is 2.08 mV
and the mean +0.04 mV, and the largest offset is −7.30 mV.

.. figure:: flash_5bit_offsets.svg
   :width: 560px

   Figure 3. Offsets of the static crossings from their ideal thresholds at
   tt, 40 samples, drawn by benches/flash_characterise.py.
