..
   ------------------------------------------------------------------------
   comparator_slice.rst              flash comparator slice datasheet
   ------------------------------------------------------------------------

Flash comparator slice
======================

1 Design
--------

The slice is one comparator of the 5-bit flash converter, with its share of
the reference ladder. It decides whether INP − INN exceeds REFP − REFN and
holds the decision on OUT until the next one. It is drawn only from the kit's
nfet_01v8, pfet_01v8 and res_high_po. Its schematic and its layout are both
generated from cells/comparator_slice/params.tcl, by
cells/comparator_slice/schematic.tcl and cells/comparator_slice/layout.tcl,
and every figure of section 6 is of the extracted layout.

The pre-amplifier is the four-input stage of the thesis "10-Bit 60 MS/s
Two-Step Flash ADC Design" (section 2.2.1.2). Pair A compares INP with REFP
on tail SA, and pair B compares INN with REFN on tail SB. The INP and REFN
drains share the load on DN, and the REFP and INN drains share the load on
DP, so DP − DN is proportional to (INP − INN) − (REFP − REFN). Each tail
mirrors 20 µA from VBN. Each load is four res_high_po units of 0.69 µm in
series, about 21.8 kΩ in all, so the output common mode sits about 0.43 V
below VDD. The quad works in weak
inversion (W / L of 69) for the highest gain the load drop allows.

A StrongARM latch takes DP and DN on its NMOS input pair. It is reset with
its outputs and inner nodes high while CLK is low, and it decides while CLK
is high. Its outputs drive two inverters, and only the inverters drive the NOR
SR latch that holds OUT, so that the SR latch's state does not load the two
latch outputs unequally. Both latch outputs sag to about 0.73 V before the
losing one recovers, so the inverters switch low, with an NMOS 2.4 times as
wide as the PMOS. With inverters at VDD / 2 the sag pulsed SET and CLR
together, which delayed a rising OUT. Two inverters buffer CLK inside the
slice.

In the flash, OUT drives a thermometer line of the tile (section 5). The
NOR's NMOS on CLR, 2.0 µm wide, pulls OUT down, and beside the NOR's PMOS
stack a 6.0 µm PMOS gated by SETB, an inverter of SET, pulls it up. OUTB
has the mirror images, so SET and CLR carry equal loads. The NOR's 0.75 µm
cross-coupled NMOS and its PMOS stacks hold OUT between decisions.

A PMOS switch across DN and DP clears the pre-amplifier's history. Its gate
EQB is the NOR of SET and CLR, so the outputs are shorted from the decision
until the latch resets after the falling CLK edge, and the pre-amplifier
then settles for the next input from shorted outputs. Before the switch
was added the drawn outputs carried about 27 fF of wiring each, and a
full-scale cycle left up to 3.8 mV of hysteresis (design review, section 6).

One ladder unit (res_high_po 1.41 µm wide, about 1 kΩ) runs from LADDER to
REFP. A MOS capacitor of about 2 pF (nfet_01v8 with source, drain and body on
VSS) decouples REFP, and a second one decouples REFN. The plan asked for one
capacitor on REFP of about 0.5 pF. The bench showed that the full-scale input
step at the falling CLK edge, coupled through the quad's reference devices,
is the larger disturbance of the taps, and that REFN needs decoupling as much
as REFP. The design review's section 4 records this change and its findings.

2 Ports
-------

The ports are listed below in the order of the schematic's subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - supply
     - ground and substrate
   * - INP
     - input
     - positive input
   * - INN
     - input
     - negative input
   * - REFP
     - inout
     - own tap k, top end of the slice's ladder unit
   * - LADDER
     - inout
     - far end of the ladder unit, tap k − 1 for k ≤ 16 and tap k + 1 for
       k ≥ 17
   * - REFN
     - input
     - opposite tap 32 − k
   * - CLK
     - input
     - clock, evaluate while high
   * - VBN
     - input
     - tail bias, the gate of a mirror carrying 10 µA in four tail fingers
   * - OUT
     - output
     - high when INP − INN > REFP − REFN, held until the next decision

3 Sizes
-------

The devices are sized as follows. Every finger is a separate device in the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 18 26 26

   * - Group
     - Device
     - Finger (µm)
     - Fingers
   * - Quad, each of INP, REFP, INN, REFN
     - nfet_01v8
     - 8.28 / 0.48
     - 4
   * - Tails A and B
     - nfet_01v8
     - 2.5 / 1.0
     - 8 each
   * - Loads N and P
     - res_high_po
     - 0.69 wide, l = 10.305
     - 4 in series each
   * - Latch tail
     - nfet_01v8
     - 2.0 / 0.15
     - 2
   * - Latch input pair
     - nfet_01v8
     - 1.0 / 0.5
     - 4 each
   * - Latch cross-coupled
     - nfet_01v8, pfet_01v8
     - 4.0 / 0.15
     - 1 each
   * - Latch reset
     - pfet_01v8
     - 0.5 / 0.15
     - 1 each, 4 devices
   * - Inverters
     - nfet_01v8, pfet_01v8
     - 3.0 / 0.15, 1.26 / 0.15
     - 1 each
   * - NOR SR latch
     - nfet_01v8, pfet_01v8
     - 2.0 / 0.15 (SET, CLR), 0.75 / 0.15 (cross), 3.0 / 0.15
     - 1 each
   * - SET and CLR inverters (SETB, CLRB)
     - nfet_01v8, pfet_01v8
     - 1.0 / 0.15, 0.75 / 0.15
     - 1 each
   * - OUT and OUTB pull-up
     - pfet_01v8
     - 6.0 / 0.15
     - 1 each
   * - Equalising switch
     - pfet_01v8
     - 1.0 / 0.15
     - 2
   * - NOR for EQB
     - nfet_01v8, pfet_01v8
     - 0.42 / 0.15
     - 2 NMOS, 4 PMOS in two stacks
   * - Clock buffer
     - nfet_01v8, pfet_01v8
     - 1.0 / 0.15, 2.0 / 0.15
     - 1 each, 2 stages
   * - Ladder unit
     - res_high_po
     - 1.41 wide, l = 3.135
     - 1
   * - REFP and REFN capacitors
     - nfet_01v8
     - 17.15 / 2.0
     - 7 each

The tails, loads and latch input pair are drawn with more and shorter
fingers than a first schematic had, with the same total width and length,
so that they tile common-centroid. The cross-coupled pair, the inverters and
the NOR were widened when the extracted layout showed the wiring on their
nodes (design review, LS-1).

The decoupling capacitors are drawn as seven fingers of 17.15 µm each,
side by side without dummy fingers, which keeps the extracted netlist small.
Their channel time constant goes as L² and is the same as with fifteen
fingers of 8 µm (45 ps at ss, 125 °C). Each finger's gate is strapped at one
end only, so its poly adds about 20 Ω in series, or 39 ps with 2 pF, against
9 ps with the narrower fingers. The simulation does not see that term,
because the kit's transistor model has no gate resistance and sign-off
extracts capacitance only. The kick lasts about 0.25 ns.

The quad's finger width comes from the sizing package lib/mismatch
(doc/mismatch.rst). ``tclsh tools/size_quad.tcl`` gives the narrowest finger
of 0.48 µm length, in four fingers, whose pair has a threshold-difference
sigma of at most ``quad_sigma`` = 1.35 mV by the kit's own mismatch formula.
That is 8.28 µm, and ``tools/size_quad.tcl check``, run by the tests, fails
wherever params.tcl differs from it. The quad then contributes √2 × 1.35 =
1.91 mV of input-referred offset sigma.

4 Layout
--------

The layout (cells/comparator_slice/layout.tcl) is drawn from the tiles
library, is 140.6 µm wide and 43.9 µm high, and is mirror-symmetric about
one vertical axis through the quad and the latch's input pair. It has two
tiers of blocks with a channel of horizontal m2 tracks between them, and
every terminal reaches its net's track on one m3 column (doc/tiles.rst,
``tiles::plan_channel``). The lower tier holds the quad on the axis, the two
loads either side of it as mirror images, the tails to the left and the two
decoupling capacitors to the right. The ladder unit stands right of both
tiers, so that REFP's column keeps clear of the upper tier's wiring. The
upper tier
holds the latch's input pair on the axis, and outward from it the latch and
output-latch halves, each drawn as the other's mirror image, with the clock
buffer at the left end.

The two halves' columns are placed as mirror images, and the latch's tracks
stack as a palindrome about CLKI, so that each net of a pair (X1 and X2, QN
and QP, SET and CLR, SETB and CLRB, OUT and OUTB) has its partner's neighbours. Both columns
of a pair reach the farther of their two tracks, and a column whose terminal
lies lower than its partner's is drawn on to the partner's height, so the
two halves carry the same wiring. DN and DP have tracks of their own, set
apart from the other groups. Every supply terminal drops on a column to the
far side of its own guard ring, and each ring reaches the channel on its near
side.

The guard rings are listed below. Each p ring is tied to VSS and each n ring,
in its n-well, to VDD. tools/check_guard_rings passes on the slice's GDS,
with its 98 nfet and 24 pfet fingers (dummies included) in closed rings.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Ring
     - Kind
     - Contents
   * - Quad
     - p
     - the four quad devices
   * - Tails
     - p
     - the two tails, common-centroid in two rows and with dummy rows
   * - Capacitors
     - p
     - the REFP and REFN capacitors
   * - Latch core
     - p
     - the latch's input pair, its tail, cross-coupled NMOS and the
       inverters' NMOS
   * - Latch PMOS, one each side
     - n
     - cross-coupled PMOS, resets, inverter PMOS and the equalising switch
   * - Output latch NMOS, one each side
     - p
     - NOR NMOS, SET's or CLR's inverter NMOS and the EQB NOR's NMOS
   * - Output latch PMOS, one each side
     - n
     - NOR PMOS, the inverter PMOS, the pull-up PMOS and the EQB NOR's
       PMOS stacks
   * - Clock buffer
     - p and n
     - the two inverters' NMOS, and their PMOS

The ports are labelled in the top cell as follows. REFP and REFN leave on
the right, toward the flash's spine, and LADDER (bottom) and REFP (top) lie
on one column at the right edge, where the ladder runs from row to row.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Layer
     - Place
   * - VDD, VSS, CLK, OUT
     - m2
     - left edge, on their channel tracks
   * - INP, INN, VBN
     - m3
     - bottom edge, on columns from the quad's and the tails' gates
   * - LADDER
     - m3
     - bottom edge, on the column from the ladder unit's lower head
   * - REFP
     - m3, m2
     - top edge on the column from the ladder unit's upper head, and right
       edge on its channel track
   * - REFN
     - m2
     - right edge, on its channel track

Sign-off extracts wiring capacitance only (``parasitics = "c"`` in
signoff/comparator_slice.toml). No wire carries more than the 40 µA of the
two tails, so its drops are microvolts, and the loads and the ladder unit are
devices that extract alike with or without wire resistance. The extracted
slice carries much more wiring than the schematic assumed: 14 fF on X1 and
X2, 25 fF on each latch output, 34 fF on SET, CLR, OUT and OUTB, and about
38 fF on DN and DP with the equalising switch, against devices of a few
femtofarads (the capacitors of the sign-off run's extracted netlist, summed
for each net).

5 Testbench
-----------

The bench ``slice`` (benches/slice.sp) prints every figure of the
specification in one ngspice run. The slice sits at tap ``tap`` of a 32-unit
ladder of res_high_po units (1.41 µm, l = 3.135 µm) between ideal sources of
0.875 V and 1.325 V. The unit that the slice holds is cut out of the bench's
ladder, REFP goes to tap k, REFN to tap 32 − k and LADDER to the far end of
the slice's unit. IBIAS is an ideal 10 µA into a diode of four tail fingers.
CLK runs at 60 MHz with 100 ps edges. The differential input is applied about
VCM = 1.1 V and moves only at a falling CLK edge, with a 100 ps ramp. OUT
carries ``cout`` = 10 fF, the plan's load at the flash's T port, except in
step 4's second pair of runs.

Each evaluation is one transient from the operating point. A history cycle
of full-scale input (−0.45 V or +0.45 V) is evaluated first, the input then
moves to the test value at the falling edge, and OUT is read 5 ns after the
next rising edge. The test value is set with ``alter`` on a source, so that
one parse of the netlist, and so one mismatch sample, serves the whole run.
The run proceeds as follows.

0. The pre-amplifier's crossing. With CLK low, a dc sweep of the input over
   ±50 mV about the ideal threshold (k − 16) × 28.125 mV, in steps of 5 mV,
   reads DP − DN. It must rise through zero exactly once in that range, or
   the run prints no figure. The crossing is interpolated linearly between
   the two points about it, and ``vos_dc_mv`` is the crossing less the ideal
   threshold.
1. The trip point from below is bisected after a low history, from a bracket
   of ±0.4 mV about the crossing. The low end of the bracket must decide low
   and the high end high. An end that decides the other way becomes the
   bracket's other end, and the bracket moves out by 0.8 mV at a time until
   it confirms, but never past 50 mV from the ideal threshold. Where it
   reaches that limit with both ends deciding alike, or where the two ends
   decide the wrong way round, the run prints no figure. The confirmed
   bracket is halved to 0.05 mV, and the trip point is the middle of the
   last bracket. It is never clipped to a bracket.
2. The trip point from above is bisected in the same way after a high
   history.
3. ``vos_mv`` is the midpoint of the two trip points less the ideal threshold,
   and ``hyst_mv`` the absolute difference of the two.
4. ``tdec_ns`` is the larger of two delays from CLK at 50 % to OUT at 50 %: a
   rising OUT 1 mV above the trip point from below after a low history, and a
   falling OUT 1 mV below the trip point from above after a high history.
   The two runs are then repeated with ``cline`` = 147.9 fF on OUT, set with
   ``alter``, for ``tdec_line_ns``, and OUT goes back to ``cout``.
   ``cline`` is the flash tile's heaviest thermometer line, T2's 172.2 fF in
   the extracted tile, less the slice's own 34.3 fF of OUT wiring, plus the
   10 fF.
5. ``kick_mv`` is the largest deviation of REFP or REFN from its operating
   point value over the cycle under test of the two runs of step 4, in which
   the decision toggles. Those runs continue 3 ns past the next falling edge.
6. ``pre_gain`` is the change of DP − DN over a step of 2 mV about the
   midpoint of the trip points, from two operating points with CLK low.
7. ``power_uw`` is −mean(i(VDD)) × VDD over 2 cycles, after one settling
   cycle, in which the input toggles a full scale about the threshold every
   cycle, so the decision toggles every cycle. The ladder and bias currents
   come from their own sources and are not counted.

The run also prints ``evaluations``, the number of clocked evaluations in
steps 1 and 2. A trip point inside the first bracket takes 2 × (2 + 4) = 12.
The trip points are resolved to 0.05 mV, so ``vos_mv`` moves in steps of
0.025 mV and ``hyst_mv`` in steps of 0.05 mV between runs whose crossings
differ.

5.1 Bracket and power cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The half-width of the first bracket was chosen from a run of ``signoff run
signoff/comparator_slice.toml --only spec`` with this bench at a half-width
of 6.4 mV, on the layout of revision 33c0c81, in which every bracket
confirmed. Over its 141 points the clocked trip points lay up to 4.48 mV from
the crossing (ff_hot, tap 31, sample 24), with a sigma of 1.39 mV. Without
mismatch they lay within 0.93 mV of it, and the hysteresis was at most
0.95 mV. Counting, for those trip points, the evaluations that each
half-width would need gives the table below. Half-widths of 0.05 mV × 2ⁿ
bisect to 0.05 mV in whole steps.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Half-width
     - Bisection steps a side
     - Evaluations a run, mean of 141
   * - 0.2 mV
     - 3
     - 15.1
   * - 0.4 mV
     - 4
     - 14.6
   * - 0.8 mV
     - 5
     - 15.2
   * - 1.6 mV
     - 6
     - 16.5
   * - 3.2 mV
     - 7
     - 18.1
   * - 6.4 mV
     - 8
     - 20.0

The bench uses 0.4 mV. The same run at 0.4 mV gave every trip point of the
6.4 mV run to the last printed digit, with 14.6 evaluations a run on average
(12 to 23), and 117 of its 141 runs widened the bracket at least once. The
earlier bench, with a fixed bracket of ±50 mV, took 26.

The number of power cycles was chosen by ``signoff sim
signoff/comparator_slice.toml slice --corner tt,ss_cold,ff_hot --samples 0
--at cycles=1,2,3,4,8`` on the same layout. Against the figure over 8 cycles,
one cycle read 0.71 % to 1.85 % low at taps 1, 16 and 31, two cycles 0.01 %
to 0.24 % high, three 0.23 % to 0.61 % low and four within 0.01 %. One cycle
misses because the decision toggles, so that a single cycle holds one edge
of OUT. The bench uses two.

5.2 Simulator settings
~~~~~~~~~~~~~~~~~~~~~~

The bench runs at reltol 1e-4. At the default reltol the latch's
regeneration from a few millivolts was not resolved on the schematic: at
ff_cold the decision time read 1.27 ns against 0.84 ns from a run at reltol
1e-5 with 20 ps steps. On the extracted slice at ss_cold, tap 16, a run at
reltol 1e-5 with 20 ps steps gave 2.432 ns against the bench's 2.425 ns, the
same kick (1.893 mV) and power (106.2 µW), and took 70 s (figures of the
layout of revision 33c0c81). The runs of steps 4, 5 and 7 take steps of at
most 200 ps. The bisection's runs read only the decision and take steps of
up to 1 ns away from the clock edges, which saved about a tenth of their
time and gave the same trip points at tt, taps 1, 16 and 31.

The input step is a piecewise-linear source rather than a function of time
in the B-source, because a dc sweep hands B-sources the swept value as
``time``. With the old form, the crossing's sweep at tap 31 held the input
at 0 V from its second point on.

signoff runs ngspice in HSPICE compatibility mode (``ngbehavior=hsa``), in
which each point of a dc sweep starts cold, through gmin stepping. The
crossing's 21-point sweep then took 0.66 s of analysis at tt, tap 16,
against 0.12 s with ``set ngbehavior=spe``, in which each point starts from
the one before. signoff/comparator_slice.toml therefore adds that line to
signoff's start-up file. Before it was adopted, the 141 sign-off points were
run both ways with this bench on the layout of revision 33c0c81, and every
figure agreed within 1e-6 mV, 1e-6 ns and the last printed digit of the
others, Monte Carlo samples included. Two other settings were run the same
way and not adopted.

- ``.options klu`` with spe moved one trip point of ss_cold, tap 31, sample
  32 by one bisection step (0.05 mV). Its hysteresis fell from 0.55 to
  0.50 mV, its offset by 0.025 mV and its decision time rose 0.75 %, over
  the 0.5 % that adoption allows.
- ngspice with no compatibility mode gave the rows without mismatch within
  1e-6 mV and 0.4 %, but drew other Monte Carlo samples (offset sigma
  2.77 mV against 2.58 mV at tt), so it does not reproduce the signed-off
  samples.

The flash's bench sweeps many slices at once, so the settings were also
timed on a probe deck of extracted slices of revision 33c0c81 on one ladder,
with CLK low and a 35-point dc sweep of the input in steps of one LSB
(benches/probes/ladder_sweep.tcl, at ngspice's default reltol). Each figure
below is the median of three runs on one core, with times from ngspice's
``rusage``, and iterations of the whole run. The expansion time includes
parsing.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Setting, 8 slices
     - Expansion
     - Sweep
     - Iterations
     - Points with gmin stepping
   * - no compatibility mode
     - 12.1 s
     - 1.4 s
     - 641
     - 1 of 35
   * - hsa (signoff's)
     - 2.0 s
     - 34.3 s
     - 11,651
     - 35 of 35
   * - hs
     - 1.9 s
     - 33.2 s
     - 11,651
     - 35 of 35
   * - spe
     - 2.0 s
     - 2.0 s
     - 641
     - 1 of 35
   * - spe and klu
     - 2.1 s
     - 1.8 s
     - 641
     - 1 of 35
   * - hsa and klu
     - 2.1 s
     - 34.7 s
     - 11,520
     - 35 of 35

With 31 slices the sweep took 284 s under hsa, 16.0 s under spe and 10.1 s
under spe with klu, and expansion 11.8 s under both modes against 322 s
with none. The cold start belongs to the hs flag: hs and hsa behave alike,
and two sweep points 1 µV apart took exactly twice the iterations of one
point under hs, against 16 more for the second point under spe. A public
copy of ngspice's dc transfer-curve code (dctrcurv.c) calls the whole
operating-point procedure from junction initialisation at every point in
hs mode. At tt the slice does not converge from cold by plain Newton, even
with itl1 at 1000, so each such point ends in gmin stepping, and a larger
itl2 only adds iterations.
DP − DN of every slice agreed between hsa and spe within 0.0042 mV.

5.3 Run time
~~~~~~~~~~~~

The CPU time of one run was measured side by side in one batch, each run
``ngspice -b run.sp`` on the deck and start-up file of a sign-off run,
pinned to one core with ``taskset``, in five interleaved rounds, with other
work on the machine's other cores. The table gives the median of the five
in seconds of user and system time.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Point
     - Revision 33c0c81
     - Bench of ef5e984, layout of 33c0c81
     - Revision ef5e984
     - This revision
   * - tt, tap 16
     - 13.4 s
     - 5.7 s
     - 5.3 s
     - 5.9 s
   * - ss_cold, tap 16
     - 12.0 s
     - 6.0 s
     - 5.2 s
     - 6.7 s
   * - ff_hot, tap 31, sample 1
     - 13.4 s
     - 7.3 s
     - 8.0 s
     - 6.0 s

The sample of the last point is another draw on each revision's layout
(section 6). On revision ef5e984 each of the 141 sign-off runs, run once in
the same way on two cores, took 858.6 s of CPU time in all, 6.1 s a run on
average (5.6 s without mismatch, 6.2 s with it), against the plan's 5.5 s.
On this revision the three runs were timed side by side on three idle
cores. The second pair of decisions, with ``cline`` on OUT, takes about
0.65 s of a run at ss_cold, tap 16 (6.6 s against 5.9 s in three runs of
each deck, with the pair and without it); stopping that pair 5 ns after the
edge instead of 3 ns past the next falling edge saved nothing measurable.

The bench's share comes from four changes: 14.6 evaluations a run on
average in place of 26, power over 2 cycles in place of 8, the crossing's
sweep under spe, and steps of up to 1 ns in the bisection. The redrawn
decoupling capacitors (section 3) take the extracted netlist from 151
device instances to 131.

In CI the slice's sign-off runs with ``-j 2``, beside the own tests on two
cores and beside the flash's sign-off on eight. Its wall time in the two CI
runs of 352ddd3 is listed with every other phase in the flash datasheet,
section 7. signoff runs the two simulated faults side by side with ``-j 1``
each (their run.log.cmd), so missized_preamp (120 runs) goes on alone on one
core after asymmetric_preamp (21 runs) ends, and only cheaper runs shorten
it. Each fault's copy of the project also builds the flash tile, and the
clean copy beside the fault copies runs only ``make rings``, for the
guard-ring fault.

5.4 Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's changes were compared on the layout of revision 33c0c81, so
that only the bench differs. The table gives, for each row, the largest
difference over its points between the sign-off run of revision 33c0c81
and a run of this bench in Spectre mode (``signoff run
signoff/comparator_slice.toml --only spec``), with the same 141 points and
Monte Carlo samples.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Row
     - Largest difference
     - Where
   * - offset_sigma
     - +0.004 mV (0.15 %)
     - ss_cold, 2.390 to 2.394 mV
   * - offset_systematic
     - +0.024 mV
     - ss_cold, tap 16
   * - hysteresis
     - −0.049 mV
     - ss_cold, tap 16
   * - hysteresis_mc
     - +0.062 mV
     - ss_cold, tap 31, sample 28
   * - decision_time
     - −0.012 ns (0.48 %)
     - ss_cold, tap 16
   * - decision_time_mc
     - −0.011 ns (0.46 %)
     - ss_cold, tap 31, sample 15
   * - kickback
     - −0.0002 mV (0.01 %)
     - ff_hot, tap 31
   * - kickback_mc
     - −0.003 mV (0.12 %)
     - tt, tap 31, sample 39
   * - power
     - +0.27 µW (0.25 %)
     - ff_hot, tap 31
   * - power_mc
     - +0.27 µW (0.25 %)
     - ff_hot, tap 31, sample 23
   * - pre_gain_hot, pre_gain_room
     - 0.00001
     - ss_hot, tap 16, and fs, tap 1

The offsets and the hysteresis moved within one bisection step, because the
old bench bisected on steps of 0.0488 mV about the ideal threshold and this
one on steps of 0.05 mV about the crossing. Power moved with the two cycles
of section 5.1. The decision time starts from trip points that moved, and
its input step is now a source with breakpoints. The two causes were not
separated. Spectre mode alone changed no figure (section 5.2).

6 Specification
---------------

The specification is the locked file signoff/comparator_slice.limits.toml, to
which signoff/comparator_slice.toml adds the two gain rows of the design
review's DR-5 and two rows of decision time with OUT carrying the flash
tile's heaviest thermometer line (design review, LS-6). The bench makes each
run's two decisions again with that load (``cline``, 147.9 fF), so the line
rows share the runs of decision_time and decision_time_mc. Plain rows run at
all seven corners at 1.62 V and at taps 1, 16 and 31. Monte Carlo rows run
40 samples at tt, ss_cold and ff_hot at tap 31. The figures below are the
worst over all corners, taps and samples, on the extracted layout, from the
slice's sign-off in the 8-core CI of revision 352ddd3. The schematic column
is the same configuration's run before the layout was drawn, on the
schematic of that revision (the sizes of section 3 differed then, the
equalising switch and OUT's drivers were not in it, and the line rows did
not exist).

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - Row
     - Limit
     - Extracted
     - Schematic before
     - Where, extracted
   * - offset_sigma
     - at most 4 mV
     - 2.77 mV
     - 2.94 mV
     - ff_hot (tt 2.47 mV, ss_cold 2.31 mV)
   * - offset_systematic
     - within ±1 mV
     - −0.50 mV
     - −0.29 mV
     - ss_hot, tap 1
   * - hysteresis
     - at most 1 mV
     - 0.95 mV
     - 0.63 mV
     - ss_hot, tap 1
   * - hysteresis_mc
     - at most 1 mV
     - 0.50 mV
     - 0.44 mV
     - ss_cold, tap 31
   * - decision_time
     - at most 3 ns
     - 2.14 ns
     - 1.18 ns
     - ss_cold, tap 31
   * - decision_time_mc
     - at most 3 ns
     - 2.19 ns
     - 1.22 ns
     - ss_cold, tap 31
   * - decision_time_line
     - at most 3 ns
     - 2.29 ns
     - not run
     - ss_cold, tap 31
   * - decision_time_line_mc
     - at most 3 ns
     - 2.34 ns
     - not run
     - ss_cold, tap 31
   * - kickback
     - at most 5 mV
     - 2.64 mV
     - 4.29 mV
     - ss_hot, tap 31
   * - kickback_mc
     - at most 5 mV
     - 2.68 mV
     - 4.26 mV
     - ff_hot, tap 31
   * - power
     - at most 150 µW
     - 120.0 µW
     - 75.8 µW
     - ff_hot, tap 16
   * - power_mc
     - at most 150 µW
     - 122.7 µW
     - 78.2 µW
     - ff_hot, tap 31
   * - pre_gain_hot
     - at least 3
     - 3.29
     - 3.24
     - ff_hot, tap 1
   * - pre_gain_room
     - at least 4
     - 4.28
     - 4.23
     - fs, tap 1
   * - area (stretch)
     - at most 1000 µm²
     - 6,173 µm²
     - no layout
     - bounding box

Every binding row is met on the extracted layout, and the three planted
faults of section 10 are caught. The area stretch row is missed (design
review, LS-5). A stretch row gates nothing, and signoff prints it unmet in
every run; signoff/pending, whose rows are locked, holds no row for it.
The decision time doubled against the schematic, because the latch and
output-latch nodes carry 14 to 29 fF of wiring, and power rose by 36 µW for
the same reason and for the wider latch devices. The kick fell against the
schematic because the equalising switch holds DN and DP together when the
input moves: with the two switch devices deleted from the extracted netlist
of the earlier capacitors, the run at ss_hot, tap 31 gave a kick of 4.09 mV
instead of 2.64 mV and a hysteresis of 7.2 mV instead of 0.68 mV (a probe
made from that run's deck, not kept). The hysteresis without mismatch comes
from taps 1 and 31, where REFP and REFN are separate nodes (design review,
EQ-2). At tap 16 it is 0 or 0.05 mV, one bisection step.

The sigma of 40 samples is itself uncertain by about 11 %, and the draw
follows the extracted netlist's devices and their order.

7 Budgets
---------

The plan budgets each figure below its row. The extracted figures compare
with those budgets as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 30 24 24

   * - Figure
     - Budget
     - Extracted
     - Status
   * - Offset sigma
     - 2.5 mV at tt, 2.9 mV at ff_hot
     - 2.47 mV, 2.77 mV
     - met at both
   * - Power
     - 110 µW
     - 120 µW
     - over
   * - Decision time
     - 1.2 ns at ss_cold
     - 2.14 ns at ss_cold, 2.19 ns with mismatch; 2.29 and 2.34 ns with
       the thermometer line
     - missed
   * - Kickback
     - 2.5 mV
     - 2.64 mV
     - just over
   * - Hysteresis
     - 0.3 mV
     - 0.95 mV plain, 0.50 mV with mismatch
     - missed

The budgets for decision time and power assumed the schematic's node
capacitances, which the channel's wiring roughly triples (design review,
LS-1), and 10 fF on OUT. The hysteresis left after the equalising switch comes from taps 1
and 31, where REFP and REFN are separate nodes and the input step at the
falling edge disturbs them differently for the two histories.

The offset sigma compares with the sizing package's prediction as follows.
The quad gives 1.91 mV. The latch input pair, four fingers of 1.0 × 0.5 µm
(2 µm² a device, as the two fingers of 2.0 × 0.5 µm it replaced), has a pair
sigma of 4.11 mV in the fitted table of lib/mismatch, or 0.96 mV at the input
with the pre-amplifier gain of 4.28 at tt. Together they predict 2.14 mV
against the Monte Carlo's 2.47 mV at tt. The prediction leaves out the loads, the latch's cross-coupled
devices and the equalising switch.

The share that the latch and the clocked history add to the pre-amplifier's
crossing is the difference ``vos_mv`` − ``vos_dc_mv`` of each sample. The
flash's Monte Carlo bench sees only the crossings, so its datasheet needs
this share. The table below gives the sigmas over the 40 samples of each
Monte Carlo corner at tap 31, printed by ``make share``
(benches/latch_share.py) from the sign-off run of this revision.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - vos_mv
     - vos_dc_mv
     - vos_mv − vos_dc_mv
   * - tt
     - 2.47 mV
     - 1.95 mV
     - 1.25 mV
   * - ss_cold
     - 2.31 mV
     - 1.94 mV
     - 1.01 mV
   * - ff_hot
     - 2.77 mV
     - 1.98 mV
     - 1.63 mV

The latch pair alone predicts 0.96 mV at tt. The measured share is larger
and is not independent of the crossing: at tt the two sigmas add in squares
to 2.31 mV against 2.47 mV, so over these samples the two parts are partly
correlated. The share is largest at ff_hot, where the pre-amplifier's
gain is lowest (3.29 at tap 1).

8 Checks of the bench
---------------------

Each kind of figure the bench prints is compared once with a hand figure or
a second simulation in tests/slice.test, which runs the bench on the built
schematic and on variants of it derived inside the test, at tt and tap 16
unless stated. The figures below come from the run of ``make unit`` on this
revision (24 ngspice runs, 46 s on six cores beside the slice's sign-off).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Figure
     - Hand figure or second simulation
     - Result
   * - power_uw
     - Static 2 × 20 µA × 1.62 V = 64.8 µW, and about 15.0 µW of C V² f
       from about 95 fF switched each cycle
     - 78.2 µW; the operating point of a second deck gives 62.8 µW static,
       so 15.4 µW is dynamic
   * - kick_mv
     - Charge over tap capacitance: doubling both capacitors gives
       (4.0 + 0.3) / (8.0 + 0.3) = 0.52 of the kick
     - 1.89 mV, then 1.03 mV with the capacitors doubled, 0.545
   * - tdec_ns
     - Regeneration: each decade of overdrive takes τ ln 10 off while the
       latch input stays small
     - 0.675, 0.584 and 0.487 ns at 0.1, 1 and 10 mV, so 0.091 and
       0.097 ns a decade (τ of 39 and 42 ps), within the 40 % the case
       allows
   * - tdec_line_ns
     - A second deck with ``cout`` set to ``cline`` (147.9 fF) from the
       start; its power run charges 137.9 fF more every other cycle,
       137.9 fF × 1.62² V² × 30 MHz = 10.9 µW
     - 0.706 ns rising in both, falling 0.695 against 0.697 ns (the
       falling trip points one bisection step apart); 11.9 µW more power,
       1.09 of the hand figure
   * - vos_mv
     - INP fingers 5 % wider trip n UT ln 1.05 = 1.77 mV low (n = 1.4), REFP
       fingers 5 % wider as far high; REFP gates moved 40 mV trip at −40 mV
     - −1.63 mV and +1.63 mV (0.92 of the hand figure), −39.83 mV
   * - pre_gain
     - An ac analysis of DP − DN at the trip point with CLK low, and gm R by
       hand (gm / Id of 27.6 V⁻¹ at n = 1.4, 10 µA, four load units of
       21.55 kΩ in all from the kit's model)
     - 4.3435 against 4.3435 from the ac analysis, and 0.73 of gm R = 5.95
   * - hyst_mv
     - The difference of the two printed trip points
     - equal to the printed figure in every run
   * - vos_dc_mv
     - One Newton step from the ideal threshold on the ac gain, in a second
       deck with ideal reference sources, with INP 5 % wider and at tap 1
     - −2.20907 mV against −2.20920 mV, and 2 × 10⁻⁵ mV against 0 at
       tap 1
   * - evaluations
     - 2 × (2 + 4) for a trip point inside the first bracket
     - 12

The extracted netlist is checked against the schematic by the comparison
of section 6, and its wiring by the deletion probes of the design review
(LS-1, LS-2 and section 6). Each probe deleted or averaged one group of
capacitors in the sign-off run's extracted netlist and reran its deck.

A variant with the latch's DP input 40 mV high moves the clocked trip point
about 9 mV below the crossing, far past the first bracket. The bisection
widens the bracket and finds a trip point of −9.375 mV in 36 evaluations. A
bracket of ±50 mV gives −9.351 mV in 26, within the 0.05 mV of a bisection,
and the hand figure, 40 mV over the gain of 4.33, is −9.23 mV.

The same file checks that a bench run fails, printing no figure, in the
cases below, and when the netlist is missing or cut short. It also checks
the port order, that every device is a kit device with no multiplier and no
ideal element, and that the quad's width is the one lib/mismatch gives.

- The pre-amplifier crosses zero the wrong way (INP and INN swapped).
- The pre-amplifier's crossing lies outside the sweep's ±50 mV (REFP gates
  moved 60 mV, and 51 mV). With the gates moved 49 mV the run gives a
  crossing of 49.21 mV and a trip point of 49.19 mV.
- The crossing lies inside, but the clocked trip point lies past the 50 mV
  limit (the latch's DP input moved 0.4 V). The bracket widens to the limit
  and both ends still decide high.
- The pre-amplifier crosses the right way, but the latch decides the other
  (its two inputs crossed), so the bracket's ends decide the wrong way
  round.

9 Crossings
-----------

The slice's bench was run once outside CI at the crossings of the ranges in
the plan's section 7.5, on the extracted layout and without mismatch. Slow
and cold and fast and hot at 1.62 V are the corners ss_cold and ff_hot of
section 6. The two crossings of passives against transistors are in
signoff/crossings.toml, run with ``signoff sim signoff/crossings.toml slice
--samples 0`` on this revision, and gave the figures below, worst over taps
1, 16 and 31.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - vos_mv
     - hyst_mv
     - kick_mv
     - pre_gain
   * - ss, 27 °C, resistors and capacitors low
     - −0.15 to 0.05
     - 0.35
     - 2.25
     - 3.66
   * - ff, 27 °C, resistors and capacitors high
     - −0.45 to 0.15
     - 0.75
     - 2.62
     - 4.93

Decision time was at most 1.95 ns (2.09 ns with the thermometer line) and
power at most 115.1 µW at both. The
run takes the same Spectre-mode setting as the slice's configuration. Every
plain row of the specification holds at both crossings; the Monte Carlo rows
were not run there. The gain target of 4 at 27 °C (DR-5) is missed at ss
with low passives, at 3.66, because the load is about 10 % below nominal
there. On the schematic, loads 10 % longer raised that gain to 3.93 but moved
the kick at ss_hot, tap 1, to 6.35 mV, so that change was not made. The miss
stays listed in signoff/pending under brief:crossings.

10 Planted faults
-----------------

Three faults guard the slice in signoff/comparator_slice.toml. Each is a
patch under tests/faults applied to a copy of the project, which is rebuilt,
and each changes the schematic and the layout alike where it touches sizes,
so that LVS passes and the row itself catches it. The figures come from the
fault runs of the 8-core CI of revision 352ddd3.

.. list-table::
   :header-rows: 1
   :widths: 22 36 20 22

   * - Fault
     - Patch
     - Must fail
     - Result
   * - missized_preamp
     - every quad device two fingers of 1 × 0.5 µm, drawn without the
       common-centroid requirement, which one unit a device cannot meet
     - offset_sigma
     - sigma 11.21, 11.04 and 11.58 mV at tt, ss_cold and ff_hot
   * - asymmetric_preamp
     - the REFN device's fingers 6.21 µm wide, three quarters of the others
     - offset_systematic
     - 10.5 to 15.4 mV over seven corners and three taps
   * - slice_guard_ring_removed
     - the quad's guard ring planned for placement but not drawn
     - the guard-ring check, ``make rings``
     - the quad's fingers are reported outside a closed p+ ring tied to VSS
