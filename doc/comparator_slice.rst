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
nfet_01v8, pfet_01v8 and res_high_po, and its schematic is generated from
cells/comparator_slice/params.tcl by cells/comparator_slice/schematic.tcl. The
layout is not drawn yet, so every figure below is of the schematic.

The pre-amplifier is the four-input stage of the thesis "10-Bit 60 MS/s
Two-Step Flash ADC Design" (section 2.2.1.2). Pair A compares INP with REFP
on tail SA, and pair B compares INN with REFN on tail SB. The INP and REFN
drains share the load on DN, and the REFP and INN drains share the load on
DP, so DP − DN is proportional to (INP − INN) − (REFP − REFN). Each tail
mirrors 20 µA from VBN. The loads are res_high_po resistors of about 21 kΩ,
so the output common mode sits about 0.42 V below VDD. The quad works in weak
inversion (W / L of 69) for the highest gain the load drop allows.

A StrongARM latch takes DP and DN on its NMOS input pair. It is reset with
its outputs and inner nodes high while CLK is low, and it decides while CLK
is high. Its outputs drive two inverters, and only the inverters drive the NOR
SR latch that holds OUT, so that the SR latch's state does not load the two
latch outputs unequally. Both latch outputs sag to about 0.73 V before the
losing one recovers, so the inverters switch low, with a wide NMOS and a
narrow PMOS. With inverters at VDD / 2 the sag pulsed SET and CLR together,
which delayed a rising OUT. Two inverters buffer CLK inside the slice.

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
     - tail bias, the gate of a mirror carrying 10 µA in two tail fingers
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
     - 5.0 / 1.0
     - 4 each
   * - Loads N and P
     - res_high_po
     - 0.69 wide, l = 43.6
     - 1 each
   * - Latch tail
     - nfet_01v8
     - 2.0 / 0.15
     - 2
   * - Latch input pair
     - nfet_01v8
     - 2.0 / 0.5
     - 2 each
   * - Latch cross-coupled
     - nfet_01v8, pfet_01v8
     - 2.0 / 0.3
     - 1 each
   * - Latch reset
     - pfet_01v8
     - 0.5 / 0.15
     - 1 each, 4 devices
   * - Inverters
     - nfet_01v8, pfet_01v8
     - 1.0 / 0.15, 0.42 / 0.15
     - 1 each
   * - NOR SR latch
     - nfet_01v8, pfet_01v8
     - 0.5 / 0.15, 2.0 / 0.15
     - 1 each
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
     - 8.0 / 2.0
     - 15 each

The quad's finger width comes from the sizing package lib/mismatch
(doc/mismatch.rst). ``tclsh tools/size_quad.tcl`` gives the narrowest finger
of 0.48 µm length, in four fingers, whose pair has a threshold-difference
sigma of at most ``quad_sigma`` = 1.35 mV by the kit's own mismatch formula.
That is 8.28 µm, and ``tools/size_quad.tcl check``, run by the tests, fails
wherever params.tcl differs from it. The quad then contributes √2 × 1.35 =
1.91 mV of input-referred offset sigma.

4 Testbench
-----------

The bench ``slice`` (benches/slice.sp) prints every figure of the
specification in one ngspice run. The slice sits at tap ``tap`` of a 32-unit
ladder of res_high_po units (1.41 µm, l = 3.135 µm) between ideal sources of
0.875 V and 1.325 V. The unit that the slice holds is cut out of the bench's
ladder, REFP goes to tap k, REFN to tap 32 − k and LADDER to the far end of
the slice's unit. IBIAS is an ideal 10 µA into a diode of two tail fingers.
CLK runs at 60 MHz with 100 ps edges. The differential input is applied about
VCM = 1.1 V and moves only at a falling CLK edge, with a 100 ps ramp. OUT
carries 10 fF.

Each evaluation is one transient from the operating point. A history cycle
of full-scale input (−0.45 V or +0.45 V) is evaluated first, the input then
moves to the test value at the falling edge, and OUT is read 5 ns after the
next rising edge. The test value is set with ``alter`` on a source, so that
one parse of the netlist, and so one mismatch sample, serves the whole run.
The run proceeds as follows.

1. The trip point from below is bisected from a bracket of ±50 mV about the
   ideal threshold (k − 16) × 28.125 mV, after a low history, in 11 steps to
   0.05 mV. The low end of the bracket must decide low and the high end high,
   or the run prints no figure. The figure is never clipped to the bracket.
2. The trip point from above is bisected in the same way after a high
   history.
3. ``vos_mv`` is the midpoint of the two trip points less the ideal threshold,
   and ``hyst_mv`` the absolute difference of the two.
4. ``tdec_ns`` is the larger of two delays from CLK at 50 % to OUT at 50 %: a
   rising OUT 1 mV above the trip point from below after a low history, and a
   falling OUT 1 mV below the trip point from above after a high history.
5. ``kick_mv`` is the largest deviation of REFP or REFN from its operating
   point value over the cycle under test of the two runs of step 4, in which
   the decision toggles. Those runs continue 3 ns past the next falling edge.
6. ``pre_gain`` is the change of DP − DN over a step of 2 mV about the
   midpoint of the trip points, from two operating points with CLK low.
7. ``power_uw`` is −mean(i(VDD)) × VDD over 8 cycles in which the input
   toggles a full scale about the threshold every cycle, so the decision
   toggles every cycle. The ladder and bias currents come from their own
   sources and are not counted.

A run takes 10.5 s on one core of this machine (ff_cold, tap 31, ``ngspice
-b run.sp`` on the sign-off run's deck with one thread, while other runs
shared the machine). The plan's budget is 10 s. The bench runs at reltol
1e-4 with 200 ps steps. At the default reltol the latch's regeneration from a
few millivolts was not resolved: at ff_cold the decision time read 1.27 ns
against 0.84 ns from a run at reltol 1e-5 with 20 ps steps, which the bench
now matches within 2 %, and the run took 14.3 s.

5 Specification
---------------

The specification is the locked file signoff/comparator_slice.limits.toml, to
which signoff/comparator_slice.toml adds the two gain rows of the design
review's DR-5. Plain rows run at all seven corners at 1.62 V and at taps 1,
16 and 31. Monte Carlo rows run 40 samples at tt, ss_cold and ff_hot at tap
31. The figures below come from the run of ``signoff run
signoff/comparator_slice.toml`` on this revision, which judged every row on
the schematic because the layout is not drawn, and are the worst over all
corners, taps and samples.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 40

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - offset_sigma
     - at most 4 mV
     - 2.94 mV
     - ff_hot (tt 2.48 mV, ss_cold 2.28 mV)
   * - offset_systematic
     - within ±1 mV
     - −0.29 mV
     - ss_hot, tap 1
   * - hysteresis
     - at most 1 mV
     - 0.63 mV
     - ss_hot, tap 1
   * - hysteresis_mc
     - at most 1 mV
     - 0.44 mV
     - tt, tap 31
   * - decision_time
     - at most 3 ns
     - 1.18 ns
     - ss_cold, tap 31
   * - decision_time_mc
     - at most 3 ns
     - 1.22 ns
     - ss_cold, tap 31
   * - kickback
     - at most 5 mV
     - 4.29 mV
     - ss_hot, tap 1
   * - kickback_mc
     - at most 5 mV
     - 4.26 mV
     - ff_hot, tap 31
   * - power
     - at most 150 µW
     - 75.8 µW
     - ff_hot, tap 16
   * - power_mc
     - at most 150 µW
     - 78.2 µW
     - ff_hot, tap 31
   * - pre_gain_hot
     - at least 3
     - 3.24
     - ff_hot, taps 1 and 31
   * - pre_gain_room
     - at least 4
     - 4.23
     - fs, taps 1 and 31
   * - area (stretch)
     - at most 1000 µm²
     - not measured
     - no layout

Every row is met on the schematic. The rows stay open in signoff/pending
until they are judged on the extracted layout.

6 Budgets
---------

The plan budgets each figure below its row. The figures on the schematic
compare with those budgets as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 30 24 24

   * - Figure
     - Budget
     - Schematic
     - Status
   * - Offset sigma
     - 2.5 mV at tt, 2.9 mV at ff_hot
     - 2.48 mV, 2.94 mV
     - met at tt, just over at ff_hot
   * - Power
     - 110 µW
     - 76 µW
     - within
   * - Decision time
     - 1.2 ns at ss_cold
     - 1.18 ns at ss_cold, 1.22 ns with mismatch
     - within without mismatch
   * - Kickback
     - 2.5 mV
     - 4.3 mV
     - missed
   * - Hysteresis
     - 0.3 mV
     - 0.63 mV plain, 0.44 mV with mismatch
     - missed

The kickback budget assumed the latch's charge alone. The input step, coupled
through the quad's reference devices, now sets the kick at taps 1 and 31,
while the latch's kick at tap 16 is 1.6 to 2.1 mV. The hysteresis at taps 1
and 31 comes in part from the same step. A probe deck made from the sign-off
run's deck at ss_hot, tap 1 (not kept, and run before the inverters were
resized), with the input at the trip point just before the evaluation, found
REFP − REFN 0.43 mV apart between the two histories and DP − DN 2.9 mV apart,
which is 0.72 mV at the input. The rising OUT is slower than the falling one (1.18 ns against 1.06 ns
at ss_cold, tap 31), because it passes both NOR gates of the SR latch.

The offset sigma compares with the sizing package's prediction as follows.
The quad gives 1.91 mV. The latch input pair, two fingers of 2.0 × 0.5 µm,
has a pair sigma of 4.11 mV in the fitted table of lib/mismatch, or 0.96 mV
at the input with the pre-amplifier gain of 4.28 at tt. Together they predict
2.14 mV against the Monte Carlo's 2.48 mV at tt, 14 % lower. The prediction
leaves out the loads and the latch's cross-coupled devices, and the
difference was not divided among them.

7 Checks of the bench
---------------------

Each kind of figure the bench prints is compared once with a hand figure or
a second simulation in tests/slice.test, which runs the bench on the built
schematic and on variants of it derived inside the test, at tt and tap 16
unless stated. The figures below come from the run of ``tclsh tests/all.tcl``
on this revision (15 ngspice runs, 44 s on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Figure
     - Hand figure or second simulation
     - Result
   * - power_uw
     - Static 2 × 20 µA × 1.62 V = 64.8 µW, and about 10.5 µW of C V² f
       from about 67 fF switched each cycle
     - 73.5 µW; the operating point of a second deck gives 63.1 µW static,
       so 10.4 µW is dynamic
   * - kick_mv
     - Charge over tap capacitance: doubling both capacitors gives
       (4.0 + 0.3) / (8.0 + 0.3) = 0.52 of the kick
     - 1.97 mV, then 1.08 mV with the capacitors doubled, 0.545
   * - tdec_ns
     - Regeneration: each decade of overdrive takes τ ln 10 off while the
       latch input stays small
     - 1.22, 0.85 and 0.59 ns at 0.1, 1 and 10 mV, so 0.37 and 0.26 ns a
       decade (τ of 0.16 and 0.11 ns). The case allows the two decades to
       differ by 40 % and they differ by 45 %, so it stands as a listed
       miss.
   * - vos_mv
     - INP fingers 5 % wider trip n UT ln 1.05 = 1.77 mV low (n = 1.4), REFP
       fingers 5 % wider as far high; REFP gates moved 40 mV trip at −40 mV
     - −1.59 mV and +1.59 mV (0.90 of the hand figure), −39.87 mV
   * - pre_gain
     - An ac analysis of DP − DN at the trip point with CLK low, and gm R by
       hand (gm / Id of 27.6 V⁻¹ at n = 1.4, 10 µA, a load of 21.09 kΩ from
       the kit's model)
     - 4.2758 against 4.2759 from the ac analysis, and 0.73 of gm R = 5.83
   * - hyst_mv
     - The difference of the two printed trip points
     - equal to the printed figure in every run

The same file checks that a bench run fails, printing no figure, when the
decision has the wrong sense (INP and INN swapped), when the trip point lies
outside the ±50 mV bracket (REFP gates moved 60 mV), and when the netlist is
missing or cut short. It also checks the port order, that every device is a
kit device with no multiplier and no ideal element, and that the quad's width
is the one lib/mismatch gives.

8 Crossings
-----------

The slice's bench was run once outside CI at the crossings of the ranges in
the plan's section 7.5, on the schematic and without mismatch. Slow and cold
and fast and hot at 1.62 V are the corners ss_cold and ff_hot of section 5.
The two crossings of passives against transistors are in
signoff/crossings.toml, run with ``signoff sim signoff/crossings.toml slice
--schematic --samples 0``, and gave the figures below, worst over taps 1, 16
and 31.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - vos_mv
     - hyst_mv
     - kick_mv
     - pre_gain
   * - ss, 27 °C, resistors and capacitors low
     - −0.02 to 0.02
     - 0.10
     - 3.65
     - 3.60
   * - ff, 27 °C, resistors and capacitors high
     - −0.22 to 0.22
     - 0.49
     - 4.18
     - 4.87

Decision time was at most 1.11 ns and power at most 73.7 µW at both. Every
plain row of the specification holds at both crossings; the Monte Carlo rows
were not run there. The gain target of 4 at
27 °C (DR-5) is missed at ss with low passives, at 3.60, because the load is
about 10 % below nominal there. Loads 10 % longer (l = 48 µm) raised that
gain to 3.93 but moved the kick at ss_hot, tap 1, to 6.35 mV and the
hysteresis there to 0.88 mV, so the change was taken back. The miss stays
listed in signoff/pending under brief:crossings.
