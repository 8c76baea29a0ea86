..
   ------------------------------------------------------------------------
   design_review.rst                 findings against the architecture
   ------------------------------------------------------------------------

Design review
=============

The tables below keep each finding against the architecture with its failing
case, its severity, its fix or the reason for none, and the test or run that
covers it. A row whose cover is not built yet is marked open. Run times are
given in the run-time sections of the datasheets.

1 Findings of the architecture review
-------------------------------------

The design review of the architecture, run on the plan with the requirements
alone, reported the seven findings below. Each fix is written into the
architecture section named in its row.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - DR-1 CI time over budget
     - The plan's figures gave 54 to 60 minutes on 2 cores before builds,
       and a plain bisection of 31 transitions costs 6 to 12 minutes per
       flash sample.
     - High
     - DC-sweep brackets and timed run budgets (architecture, sections 6.4
       and 7.4). The own tests run beside the slice's sign-off at
       ``nice -n 19`` on two cores (README, section 2).
     - CI's printed wall time, and the folders' times of the slice and
       flash runs.
     - Met for the slice, open for the flash's per-run budgets (flash
       datasheet, section 7, and slice datasheet, section 5.3).
   * - DR-2 Negative power figure
     - ngspice gives the supply a negative current, so power prints
       -110 µW.
     - High
     - power_uw = -mean(i(VDD)) × VDD (architecture, section 5.3, step 6).
     - A hand calculation against the bench figure. tests/slice.test holds
       power_uw at tap 16 between the static 64.8 µW of the two tails and
       1.3 times it.
     - Fixed in benches/slice.sp. The power rows are met on the extracted
       slice (slice datasheet, section 6).
   * - DR-3 Mis-sized fault cannot be drawn
     - One 0.42 × 0.15 µm finger is an odd count that tiles::quad refuses,
       and the smallest legal quad gives about 78 mV of offset sigma.
     - High
     - Two 1 × 0.5 µm fingers per quad device, a per-device finger width,
       and no clipping to the bracket (architecture, sections 5.3 and 7.3).
     - quad-width-1 in tests/tiles.test, and the faults missized_preamp and
       asymmetric_preamp in signoff/comparator_slice.toml.
     - Fixed. Both faults are caught (slice datasheet, section 10).
   * - DR-4 Kickback at tap 16
     - About 1.3 fC reaches the shared 8 kΩ tap and gives 7 to 11 mV on 100
       to 160 fF of quad gates, against the 5 mV row.
     - High
     - A 0.5 pF or larger REFP decoupling capacitor (architecture, section
       5.4). The slice decouples REFP and REFN with about 2 pF each
       (section 4).
     - The kickback rows at tap 16. tests/slice.test doubles both
       capacitors and expects the kick to fall to 0.4 to 0.65 of its value.
     - Fixed. The kickback rows are met on the extracted slice (slice
       datasheet, section 6).
   * - DR-5 Pre-amplifier gain out of reach hot
     - With gm/Id at most 22 V⁻¹ and 0.42 V of load drop, the gain is at
       most 4.7 at ss_hot and 3.5 at ff_hot.
     - Medium
     - Gain targets of 3 hot and 4 at 27 °C (architecture, sections 5.1
       and 5.4), with the quad in weak inversion at a W / L of 69.
     - The offset rows at ff_hot, and the rows pre_gain_hot and
       pre_gain_room in signoff/comparator_slice.toml.
     - Met on the extracted slice. The 27 °C target is missed at the
       crossing ss with passives low, listed under brief:crossings (slice
       datasheet, section 9).
   * - DR-6 LADDER port and spine short
     - Slice 31 ends at tap 32, not 30, and abutted REFP pins short the
       taps.
     - Medium
     - LADDER is tap k − 1 for k ≤ 16 and tap k + 1 above, and a spine cell
       crosses REFP and REFN (architecture, sections 5.2 and 6.1).
     - LVS of flash_5bit (3,024 devices and 39 ports), and tests/flash.test
       on the schematic's tap map and ladder order.
     - Fixed in cells/flash_5bit/layout.tcl. No test reads the tap map off
       the layout itself.
   * - DR-7 Invented A_β
     - The kit's size multipliers (about 1.29 and 1.14) fit as a spurious
       A_β near 5 %·µm, so W × L can grow by 10 to 30 %.
     - Medium
     - A_VT fitted at the drawn fingers and A_β = 0 (architecture, section
       4), in lib/mismatch with the kit's size multiplier.
     - tests/mismatch.test, against a fresh 40-sample Monte Carlo and every
       row of the fitted table against the kit's formula.
     - Fixed.

2 Cases from a second review of the plan
----------------------------------------

A second review of the plan, read against the specification with nothing
simulated, raised the two cases below. Before the slice existed, the first
was run on a stand-in pre-amplifier at tt (benches/probes/preamp_recovery.sp,
kit input devices of 33 × 0.48 µm, ideal 20 µA tails and 21 kΩ loads), which
gave 13.7 mV of hysteresis with 100 fF on each output and 0.19 mV with 30 fF.
A single time constant fitted to that probe puts the case in force wherever
an output carries more than about 45 fF.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - SR-1 Hysteresis bench misses overload recovery
     - After -0.45 V the output starts near -0.84 V. With 0.1 pF per output
       about 16 mV remains after 8.3 ns, 4 mV at the input, so about 8 mV
       of hysteresis against the 1 mV row. A near-trip bisection cycle
       could serve as the preceding cycle and hide it.
     - High
     - A full-scale input of the required sense before every tested cycle,
       the input changing at the falling CLK edge, and no reuse of
       near-trip cycles.
     - The slice bench's hysteresis rows.
     - Built into benches/slice.sp. The rows are met on the extracted slice
       (slice datasheet, section 6).
   * - SR-2 Decision time for a falling OUT
     - Decision time was measured only for a rising OUT. A NAND SR latch
       can fall two gates later than it rises, so a slice may meet 3 ns
       rising and miss it falling at ss_cold.
     - Medium
     - Also time a falling OUT 1 mV below the trip point from above, after
       a high decision, and print the larger as tdec_ns.
     - The slice bench's decision-time rows.
     - Built into benches/slice.sp (tdec_rise_ns, tdec_fall_ns). The rows
       are met on the extracted slice (slice datasheet, section 6).

3 Cases found while building the primitives
-------------------------------------------

The mirror, the ladder segment and the guard-ring check raised the three cases
below while they were built and signed off in signoff/primitives.toml.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - Resistor implant missing from the GDS
     - The Magic driver ran the full-rule DRC, which loads a CIF style of
       its own, before writing the GDS. The GDS then had no RPM layer, so
       every res_high_po came out as res_generic_po and LVS of prim_ladder
       failed.
     - High
     - The driver writes the GDS before the DRC count
       (tools/build_layout.tcl).
     - LVS of prim_ladder in signoff/primitives.toml.
     - Fixed.
   * - A removed ring also fails LVS
     - Architecture, section 3.3, expects LVS to see a removed ring only
       where it was the only tie. On prim_quad the ring carries the only VSS
       pin, so LVS fails as well as the guard-ring check.
     - Low
     - None. The quad has no other tie to VSS, and the design is not
       weakened to keep LVS passing.
     - The fault guard_ring_removed and tests/guard_rings.py.
     - Recorded.
   * - Extracted ladder unit above the model
     - Magic's resistance extraction adds about 11.5 Ω inside the heads of
       each unit, 1.1 % above the schematic's 999.9 Ω at tt.
     - Low
     - None needed for the taps, because the step is the same in every
       unit. The flash ladder's current is 1.1 % lower.
     - ladder_unit_spread, and the unit resistance printed by
       ladder_spread.
     - Recorded.

4 Review of the second decoupling capacitor
-------------------------------------------

The slice bench showed that one REFP capacitor cannot meet the kickback row
at taps 1 and 31 (27 mV on the undecoupled REFN tap in a probe deck at tt,
tap 31, not kept), so the slice decouples REFN as well, with about 2 pF on
each reference (4.3 mV at worst in the schematic run of ``signoff run
signoff/comparator_slice.toml`` of that revision). The change was given,
with the requirements and the plan alone, to a reviewer who had no part in
it, and the reviewer's figures from a numerical model of the ladder are
marked as estimates.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - RC-1 The 8 kΩ × C rule cannot hold
     - Tap 16 carries 4 pF, 32 ns against the plan's 10 ns, and the
       flash ladder's slowest time constant is about 415 ns (estimate).
       About 1.9 mV of a kick remains at the next decision.
     - Medium
     - None in the slice, because the residue at tap 16 is common to both
       references. The flash is to bound TAP k − TAP 32−k instead.
     - The history runs of the flash characterisation (flash datasheet,
       section 9.3).
     - Measured outside CI. TAP 1 − TAP 31 moves by −0.142 mV and T1 by
       −0.219 mV after a full-scale cycle of the other sign. No CI row
       bounds it.
   * - RC-2 Area stretch rows
     - 480 µm² of capacitor gate takes about 750 µm² with its ring
       (estimate), so the slice comes to about 1,550 µm² against 1,000 µm²,
       and 31 slices exceed the flash's stretch row.
     - Medium
     - None yet. A MIM capacitor is less dense than the nfet's gate, so
       only less capacitance would help.
     - The area stretch rows, printed unmet by every sign-off run.
     - Open. The slice misses its row (LS-5), and the flash tile its own
       (flash datasheet, section 6).
   * - RC-3 The bench's REFN kick is larger than the flash's
     - In the flash a tap feeds the REFP device of one slice and the REFN
       device of the opposite slice, whose charges nearly cancel.
     - Medium
     - None. The locked row measures the slice fed from the 32-unit ladder,
       and the bench is not changed to suit the design.
     - The kickback rows.
     - Recorded.
   * - RC-4 Kickback budget missed
     - 4.3 mV at ss_hot, tap 1, against the plan's 2.5 mV budget. The input
       step now injects about 11 fC (estimate), not the latch's 1.3 fC.
     - Low
     - None yet. About 2.6 pF on each reference would give 3.5 mV
       (estimate) at more area.
     - The kickback rows after extraction.
     - Closed. The extracted slice of 9cd3f63 kicked at most 2.64 mV,
       because the switch of section 6 holds DN and DP together.
   * - RC-5 The input edge is not stated by the plan
     - The kick scales with the input edge once it is longer than the tail
       node's slew. A 4 ns edge would remove the capacitors but add about
       2 mV of hysteresis (estimate).
     - Medium
     - The datasheet states the bench's 100 ps input edge.
     - The slice datasheet, section 5.
     - Recorded.
   * - RC-6 Reference settling
     - With 4 pF on every tap the flash thresholds settle to 0.08 LSB only
       0.5 µs after a step on VREFP (estimate).
     - Low
     - The flash bench starts every evaluation from its operating point.
     - None. In the flash VREFP and VREFN are static.
     - Open for the two-step converter, listed under brief:two_step_adc.
   * - RC-7 The settled value of kick_mv
     - With a 32 ns time constant a value taken at the start of a cycle
       carries the previous kick.
     - Low
     - None needed. The settled value comes from the operating point, where
       the gates draw no current.
     - benches/slice.sp.
     - Recorded.

5 Review of the library core
----------------------------

A review of the primitive library core was run on a fresh clone of main. It
changed copies of the project in two ways and raised the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - Common centroid not shown
     - With prim_quad's pattern set to ABCDABCD, and prim_pair's and
       prim_guard's to AABB, the build, the own tests and the primitives'
       sign-off all passed. Nothing checked where each device's fingers
       sit.
     - High
     - With ``-centroid required`` a pattern whose device misses the
       array's centre by more than one grid step (5 nm) is refused before
       anything is drawn. The four test cells require it.
     - centroid-1 to centroid-15 in tests/tiles.test. With the patterns
       above, ``make build`` stops, so ``make test`` fails.
     - Fixed.
   * - Lone short finger never drawn
     - Flipping ``x1 + need`` to ``x1 - need`` in tiles::plan_row failed
       nothing, because no case drew a lone finger under 0.27 µm. Drawing
       one showed li.5 and poly.2 errors as well.
     - High
     - The gate lanes reach every contact, and the dummy pads clear the
       straps by the poly space.
     - lone-finger-1 to lone-finger-3 in tests/tiles.test, and the DRC
       variants mos_lone, mos_lone_265 and mos_lone_270.
     - Fixed. With the sign flipped, lone-finger-1 and lone-finger-2
       fail.

6 Review of the pre-amplifier equalising switch
-----------------------------------------------

On the extracted slice before the switch, DN and DP carried about 27 fF of
wiring each, which left 1.07 mV of hysteresis at tap 16 at tt (0.05 mV with
those capacitors deleted) and 3.76 mV at ss_hot (``signoff sim
signoff/comparator_slice.toml slice --samples 0`` of that revision), so the
slice closes a PMOS switch across DN and DP from the decision until the latch
resets (EQB = NOR(SET, CLR)). The change was given, with the requirements and
the plan alone, to a reviewer who had no part in it, whose transistor-level
models with sizes of its own give the estimates below.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - EQ-1 Input moving after the switch opens
     - EQB rose 0.11 to 0.27 ns after the falling edge, with 44 to 172 mV
       still across DN and DP. The ss_hot hysteresis was 0.71 mV with the
       input moving at the release, and 0.87 mV with it 1 ns late.
     - Medium
     - None in the slice, because the bench and the flash move the input
       at the falling edge.
     - The hysteresis row at tap 16. A probe on the extracted slice of
       9cd3f63 (not kept) gave at most 0.05 mV with the input 0.5 ns late,
       and 0.73 mV at ff_hot with it 1 ns late.
     - Recorded. The flash must move its input within 0.5 ns of the
       falling edge.
   * - EQ-2 History outside DN and DP
     - The reference decoupling (8 kΩ with 2 pF, 16 ns) held 0.82 mV at
       the sampling edge, and the switch cannot clear it.
     - Medium
     - None yet. The extracted slice of 9cd3f63 showed at most 0.93 mV at
       ss_hot, tap 1, and 0 mV at tap 16. More decoupling or less coupling
       from the input devices would widen the margin.
     - The hysteresis row at taps 1 and 31.
     - Recorded. The row is met (slice datasheet, section 6).
   * - EQ-3 The plan's timing instead
     - A 0.5 ns pulse from 0.2 ns after the falling edge left 0.43 mV at
       ss_hot, and 0.90 mV with a heavier load.
     - Low
     - The slice keeps its timing.
     - The hysteresis rows.
     - Closed.
   * - EQ-4 Metastable latch
     - At fs, SET and CLR rose together above 1.0 V and EQB fell before the
       latch resolved, which it still did within 0.6 ns.
     - Low
     - None needed for the rows. The input window is a few hundred
       nanovolts.
     - The decision-time rows at 1 mV overdrive.
     - Closed.
   * - EQ-5 Mismatched charge at release
     - About 1.8 fC is injected, and a 10 % mismatch leaves about 12 µV at
       the input (reasoned, not simulated).
     - Low
     - None needed.
     - offset_sigma over 40 samples, with the switch in the netlist.
     - Closed.
   * - EQ-6 Kickback, power and decision time
     - The reference kick was 1.06 to 1.10 mV with and without the switch,
       the NOR adds about 1.5 µW (reasoned), and the decision time did not
       move.
     - Low
     - None needed.
     - The kickback, power and decision-time rows.
     - Closed.
   * - EQ-7 Clock stopped
     - With CLK held high DN and DP stay shorted until the next falling
       edge, and with CLK held low the switch stays open.
     - Low
     - None needed.
     - None.
     - Recorded.

7 Cases found while laying out the slice
----------------------------------------

Laying out the slice and simulating its extracted netlist raised the cases
below. Figures marked as from an earlier revision come from ``signoff sim
signoff/comparator_slice.toml slice --samples 0`` on layouts that were
changed afterwards and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - LS-1 Wiring slows the latch
     - The first extracted layout decided in 3.1 ns at tt, tap 16, against
       0.87 ns on the schematic (earlier revision). Without the latch's and
       logic's wiring capacitors it gave 1.09 ns.
     - High
     - Wider latch devices (cross-coupled pair 4.0 / 0.15 µm, inverters 3.0
       and 1.26 µm, NOR 0.75 and 3.0 µm), 2.42 ns at ss_cold on 9cd3f63.
     - decision_time and decision_time_mc.
     - Fixed. The schematic still has no junction areas.
   * - LS-2 Unequal wiring in the latch halves
     - Mirrored halves routed freely gave 3.5 mV of systematic offset at
       tt, tap 16 (earlier revision), and −0.1 mV with each latch net's
       wiring averaged with its mirror's.
     - High
     - The channel router places the halves' columns and tracks as mirror
       images about CLKI and draws both columns of a pair to the farther of
       their tracks. The latch tail is two mirrored fingers.
     - offset_systematic at three taps and seven corners.
     - Fixed. At most −0.44 mV on 9cd3f63.
   * - LS-3 Wiring on DN and DP
     - Hysteresis up to 3.76 mV at ss_hot, tap 16 (earlier revision).
     - High
     - The equalising switch of section 6.
     - hysteresis and hysteresis_mc.
     - Fixed.
   * - LS-4 A routing variable shadowed the MOS rows'
     - The router's track width shared a name with the MOS rows' in one
       namespace, so every row drew 0.14 µm m2 tracks. Magic reported 320
       via1 enclosure errors and LVS a short in the tails.
     - High
     - The router's variables were renamed.
     - DRC and LVS of the slice, and the DRC variants of tests/magic.test.
     - Fixed.
   * - LS-5 Area
     - The slice covered 5,765 µm² against the 1,000 µm² stretch row. Every
       terminal has a column of its own, and the two decoupling capacitors
       take about 600 µm².
     - Medium
     - None now. A latch routed locally rather than through the channel
       would shorten the slice by about a third.
     - The area stretch row, printed unmet by every sign-off run.
     - Open. The slice is 6,173 µm² (140.6 × 43.9 µm).
   * - LS-6 OUT slow into its line
     - Driving T2's 155 fF line, OUT rose 3.23 ns after CLK at ss_cold.
     - High
     - A 2.0 µm NMOS on CLR and a 6.0 µm PMOS on SETB drive OUT.
     - decision_time_line and decision_time_line_mc.
     - Fixed.

8 Timing of the flash bench's setup
-----------------------------------

Before the flash bench existed, its first step (setup, a 35-point sweep with
CLK low and one clocked evaluation through the decoder) was timed with
benches/probes/flash_timing.tcl of revision 4dc49c7, on the flash schematic
and with the sign-off run's extracted slices, on one ngspice thread at reltol
1e-4 and four runs at a time on the 8-core machine. The figures are medians of
runs that spread by up to ±25 %, and under spe, the slice configuration's
mode, the setup stayed under the 20 s of architecture, section 6.4, step 1
(13.3 s on extracted slices).

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - Nominal run over its budget
     - On extracted slices under spe a nominal run took about 437 s against
       120 s, and a Monte Carlo run 31 s against 40 s. The clocked
       evaluation takes about 880 Newton iterations, and the reset
       operating point 300 to 400 more with gmin stepping.
     - High (part of DR-1)
     - The cheaper evaluation of section 9.
     - The nominal runs' times in CI (flash datasheet, section 7).
     - Open under DR-1 on the extracted tile (section 11).
   * - Slower iterations under hsa and spe
     - An iteration costs about twice what it costs with no mode. The
       schematic's sweep took 590 iterations in every mode, and 12.4 s under
       spe against 5.7 s with no mode. With no mode the setup takes 154 to
       302 s instead.
     - Low
     - None. The bench runs under spe, whose setup stays short.
     - None.
     - Recorded. The cause is not measured.
   * - KLU on the extracted sweep
     - KLU halves the evaluation, but on the extracted tt netlist the first
       sweep point failed gmin stepping and needed source stepping (4,895
       iterations against 607), 58 s against 18 s.
     - Low
     - KLU is not used, since the slice's comparison of architecture,
       section 6.4, step 1, also failed under it.
     - benches/flash.sp, which sets no KLU.
     - Recorded.
   * - Cold sweep under hsa without the decoder
     - Under hsa the extracted sweep took 607 iterations and 21 s with the
       decoder's XSPICE elements, but 284.6 s with five resistors in their
       place, every point starting cold.
     - Medium
     - None needed. The flash configuration runs ngspice under spe, as the
       slice's does (README, section 2).
     - signoff/flash_5bit.toml.
     - Recorded.

9 The flash bench's evaluation
------------------------------

The flash bench (benches/flash.sp) made the clocked evaluation cheaper than
the probe of section 8 with three settings, and needed two more changes to
read the right code. The counts are of one evaluation at tt on the schematic,
read from the ngspice logs, since iteration counts do not depend on the
machine's load. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - Decoder lowers trtol
     - The decoder's XSPICE elements made ngspice lower trtol from 7 to 1
       for the whole circuit. The probe's evaluation took 883 iterations
       over 279 timepoints.
     - Medium
     - ``set xtrtol=7``, the slice bench's default, gives 574 iterations
       over 180 timepoints.
     - The comparison with the probe's settings below.
     - Fixed in benches/flash.sp.
   * - Reset operating point by gmin stepping
     - The output latches have no unique state at dc. The operating point
       took 400 iterations, most of them gmin stepping, and left every
       latch at 0.811 V, on the decoder's threshold.
     - High
     - ``noopiter gminsteps=0`` goes straight to source stepping, 146
       iterations.
     - The comparison with the probe's settings below.
     - Fixed in benches/flash.sp.
   * - Largest step of 100 ps
     - The timepoints are set by the clock edges and the regeneration. In
       the probe of section 8 a step of 1 ns gave 25.9 s and 32.4 s against
       26.4 s and 44.0 s, within the spread.
     - Low
     - A largest step of 1 ns, about 590 iterations over 146 timepoints.
     - The comparison with the probe's settings below.
     - Fixed in benches/flash.sp.
   * - Stale decoder state after the operating point
     - With every T output at 0.811 V, the decoder's bridges carried a
       stale state into the next analysis.
     - High
     - A ``.ic`` starts every evaluation with every output low, so a slice
       that never decides is caught at c k + 2 mV.
     - No case of its own.
     - Fixed in benches/flash.sp.
   * - Event nodes kept between analyses
     - The second evaluation of a run read code 0 with T1 high at 1.62 V.
     - High
     - A ``reset`` before each evaluation, 2.8 s for parsing the netlist
       again.
     - runs-repeated in tests/decoder.test, which decoded 16, 0, 0, 0
       without the resets and 16, 1, 31, 0 with them.
     - Fixed.

The settings were compared with a second simulation with the probe's settings
(trtol 1, gmin stepping, largest step 100 ps) at tt without mismatch, at
c1 − 2 mV, c1 + 2 mV, −2 mV and +2 mV. Both gave the codes 0, 1, 15 and 16,
and the kicks were 1.325, 1.334, 2.064 and 2.063 mV against 1.324, 1.332,
2.064 and 2.064 mV. A whole bench run with the probe's settings gave the same
static crossings to every printed digit except at slice 16, where both lie
within 1e-9 mV of zero, and picked other transitions from that rounding.

10 Cases from two mutant draws of the library
---------------------------------------------

Two random draws of twelve one-token changes of lib/tiles (seeds 6113 and
8831) left the eight changes below, which the build, the own tests, the
guard-ring check, the primitives' sign-off and the slice's DRC and LVS all
passed. None of them is a fault in the product, and each now has a case.
Each change, applied to a copy of 78e8bcf, fails ``make unit`` with the
tests named in its row.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - m3 shape's forbidden interval,
       ``$o1 - $s3 - $W`` to ``$o1 + $s3 - $W``
     - A column lands 0.17 µm from an m3 shape on its right, against the
       0.3 µm of met3.2.
     - Medium
     - None in the product. A case was added.
     - route-m3-right and route-m3-left, DRC variants route_right and
       route_left. route_right shows met3.2.
     - Covered.
   * - Labels of a tier moved with ``[lindex $l 3]``
     - Routing a tier that holds a label stops, because the label's box is
       empty.
     - Low
     - None in the product. A case was added.
     - route-labels-1, which also checks where both tiers' labels land.
     - Covered.
   * - Single terminals sorted by the x of one box against the y of the
       other
     - Of two terminals 0.5 µm apart, the left one's column moves 0.17 µm
       off its terminal. The layout is legal.
     - Low
     - None in the product. A case was added.
     - route-order-listed and route-order-reversed. The change fails
       route-order-listed and route-same-net-1.
     - Covered.
   * - Gate contact's right end widened by twice poly_licon
     - Every top gate lane runs 0.1 µm past the last gate or contact. The
       layout is legal.
     - Low
     - None in the product. A case was added.
     - lane-end-1 to lane-end-3 (a pair, a strap of two fingers and a lone
       finger's widened strap).
     - Covered.
   * - Size in the "too small" message of tiles::via_stack computed with
       ``-``
     - The message asks for 0.200 µm for via1 and 0.190 µm for via2,
       against 0.320 and 0.370 µm.
     - Low
     - None in the product. A case was added.
     - error-via-4 and error-via-5, which match the whole message.
     - Covered.
   * - Mirrored stub bands tested with ``$a1 < $c2y - $s``
     - A pair whose first terminal lands 0.11 µm above its partner puts its
       column across the axis, and the two m1 stubs cross.
     - High
     - None in the product. A case was added.
     - route-pair-band-1 and route-pair-band-2, DRC variant route_pair,
       which shows met1.2.
     - Covered.
   * - m2 landing recorded by tiles::column_commit as ``$x - $W``
     - A second column of one net runs its m2 stub 0.11 µm below the first
       landing's m2 pad. A column of another net is kept a pitch away.
     - Medium
     - None in the product. A case was added.
     - route-same-net-1, DRC variant route_stack, which shows met2.2.
     - Covered.
   * - k-th drain track offset by ``$k * ($track_width - $track_space)``
     - The second drain track on a side overlaps the first by 0.14 µm, a
       short between two drain nets.
     - High
     - None in the product. A case was added.
     - quad-drains-3 and quad-drains-4, two drain nets a side in both
       orders.
     - Covered.

tiles::plan_channel and tiles::plan_row were then split into procedures of
at most 65 lines each, and tiles::column_room into three, because the flash
tile was to be routed with the same router. tools/plan_checksum.tcl hashes
every plan that the six cells and the 37 DRC variants paint, and further
plans of the own tests. With the library of 4d57fb7 and with the library
after the split and the mends below, every hash agreed except those of two
new variants that hold faults of 4d57fb7 (route_odd and route_track).
Reading the router during the split raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - Landing centre off the grid
     - An m1 terminal 0.295 to 0.365 µm tall, or an m2 one 0.325 to
       0.365 µm, put the landing's centre between grid points, and the
       router stopped with "internal off-grid via shape".
     - Medium
     - The landing's centre is snapped down to the grid.
     - route-odd-height-1 and DRC variant route_odd.
     - Fixed.
   * - m3 terminals of a mirror pair left unconnected
     - A pair's column was placed by the free-point search even where a
       member's terminal was on m3. With A at x = −1.0 to −0.63 µm and B at
       2.0 to 2.37 µm, B's column landed at 0.63 µm, clear of B's terminal,
       and nothing was reported.
     - High
     - An m3 member fixes the pair's x. Two m3 members that are not mirror
       images are refused.
     - route-pair-m3-1, route-pair-m3-2, route-error-11, route-error-12 and
       DRC variant route_m3.
     - Fixed.
   * - A net named twice in ``-order``
     - It took an extra, empty track.
     - Low
     - The request is refused.
     - route-error-10.
     - Fixed.
   * - Band test of a pair across tiers
     - The stub band test compares two landings' heights measured from
       different tiers' edges. It can only forbid more than needed.
     - Low
     - None. No cell routes a pair across tiers.
     - No case.
     - Recorded.
   * - A pair's column drawn on to its partner's track
     - With A (lower tier only) paired with B (both tiers), A's column is
       drawn on to B's track, but tiles::columns_clash counted it on one
       tier. C's upper terminal above A's then brought C's column down on
       A's, an m3 short.
     - High
     - A pair's column reaches both tiers' tracks when its own net or its
       partner's does.
     - route-pair-track-1 and DRC variant route_track.
     - Fixed.

11 Cases found while laying out the flash tile
----------------------------------------------

Laying out the flash tile and running its bench on the extracted netlist
raised the cases below. The times are of single runs on the 8-core machine
with nothing else running, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - Probes built from variables
     - Sign-off renames the extracted tile's inner nets (``x1_dp``) only
       where a probe is written out, so ``v(xflash.x$k$dp)`` found no
       vector and no crossing.
     - High
     - The 31 outputs are written out in full, ``v(xflash.x1.dp)`` to
       ``v(xflash.x31.dp)``.
     - The flash sign-off on the extracted tile, and
       tests/flash_bench.test on the schematic.
     - Fixed.
   * - Eight flash runs at once
     - One run peaks at 2.98 GB (``/usr/bin/time -v``, tt). Eight at once
       from ``signoff sim`` left 0.7 GB of 23.5 GB, and the sim was
       stopped.
     - High
     - The Makefile gives ``-j`` of (memory − 2 GB) / 3.3 GB, at most the
       core count. The 8-core CI of 005d3af, six at a time, used 18.7 GB at
       most.
     - The CI runs on 8 and 2 cores (flash datasheet, section 7).
     - Fixed.
   * - Crossing search in the sweep's plot
     - A Monte Carlo run took 85 s, 43 s of it in the crossing search,
       because every vector is looked up in the sweep's plot, which holds
       every node of the tile.
     - Medium
     - The outputs go to the const plot and the sweep's plot is dropped.
       Sample 1 then took 35 s and tt 212 s, with the same crossings and
       kick.
     - The flash sign-off and tests/flash_bench.test.
     - Fixed.
   * - Floating fill in the extracted netlist
     - The fill adds about 700,000 floating shapes, each a net that could
       carry capacitors and no device.
     - None
     - Magic's extraction leaves floating nets out. With fill the tile has
       7,690 capacitors (17.39 pF) against 7,763 (18.40 pF) without, and no
       node that only capacitors touch.
     - One comparison of the netlists of ``signoff extract`` with fill and
       of ``signoff sim`` without.
     - Recorded.
   * - Guard-ring fault failing for another reason
     - Slice 5's labels came with it into the tile, and the check reported
       every device in a ring tied to ``VSS,X5/VSS``.
     - Medium
     - The patch erases the flattened labels. The check then fails for the
       16 quad fingers of slice 5 alone.
     - The fault flash_guard_ring_removed.
     - Fixed.
   * - Nominal runs over their budget
     - Eight evaluations of 14.5 to 18.7 s of transient and 4 s of reset
       each, after 30 s of setup, sweep and search, 212 s against 120 s. On
       the schematic an evaluation took 11 to 12 s.
     - Medium
     - None yet. The tile has 4,098 device instances against the
       schematic's 3,024, and 7,690 capacitors.
     - The flash's CI runs (flash datasheet, section 7).
     - Open under DR-1.

12 Cases from the flash's CI time and the bench's paths
-------------------------------------------------------

The flash's CI issue raised the cases below. The flash bench's cases run on
the schematic in tests/flash_bench.test, and each was also run on a copy of
the tree whose bench has that path broken by a patch in tests/bench_faults
(``make bench-faults`` on the 8-core machine, two runs at a time).

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - Decoder threshold unplaced
     - ``in_low = {vdd / 3}`` in models/decoder.spice (a draw of 16 changes,
       seed 5153) passed every decoder test, whose vectors drive T rail to
       rail.
     - Medium
     - threshold-near steps T16 20 mV either side of VDD / 2, from below
       and from above.
     - tests/decoder.test. Three threshold changes each fail
       threshold-near alone.
     - Covered.
   * - Bisection never taken
     - Every transition so far confirmed at c ± 2 mV, so no run had moved
       a bracket and bisected it.
     - Medium
     - confirm-bisected gates slice 16's latch DP pair 16 mV below DP and
       its REFP gates 5 mV above its tap. It replaced c16 alone with
       8.643 mV in 13 evaluations, against the slice bench's 8.727 mV
       (own tests of the 2-core CI of 7a16899).
     - tests/flash_bench.test. It fails on no_bisection.patch (``make
       bench-faults`` at fdab691).
     - Covered.
   * - One LSB reached without a decision
     - No run had reached one LSB above c without code k.
     - Medium
     - confirm-never gates slice 1's latch DP pair on VSS and requires the
       run's one message and no other.
     - tests/flash_bench.test. It fails on never_passes.patch.
     - Covered.
   * - Code neither k − 1 nor k
     - No run had decoded a code outside k − 1 and k.
     - Medium
     - confirm-neither gates the latch DN pairs of slices 20 and 21 on VSS,
       so code 21 is read at c1 − 2 mV.
     - tests/flash_bench.test. It fails on neither_passes.patch.
     - Covered.
   * - Wrong sense on the clock
     - No run had read code k below c and k − 1 above it.
     - Medium
     - confirm-sense swaps the gates of slice 1's latch input pairs.
     - tests/flash_bench.test. It fails on sense_passes.patch.
     - Covered.
   * - One LSB below without a decision
     - The path that moves a bracket down to one LSB below c has no case.
       Only the top slice, deciding high at every input, could take it.
     - Low
     - None yet.
     - None.
     - Open.
   * - Own tests beside the flash's runs
     - The own tests start one run a core, a flash run on the schematic at
       about 2.3 GB. Beside six flash runs of 3.0 GB they would need about
       36 GB.
     - High
     - The own tests never run beside the flash, and the Makefile gives
       them TEST_JOBS, the cores that the configuration beside them leaves.
     - The CI runs on 8 and 2 cores (flash datasheet, section 7).
     - Fixed.
   * - Sweep's first points on the extracted tile
     - About 1,000 of a Monte Carlo sweep's 1,150 iterations fall at its
       first three points, which fall back to source stepping. Of the
       changes tried, only the schematic's drain and source order on the
       1,152 transistors that Magic writes the other way round brought a
       3-point sweep at tt to one source stepping.
     - Medium
     - None. Sign-off extracts the netlist itself, so the bench cannot
       choose the order. The three points cost about 20 s of 31 s.
     - Single 3-point sweeps on decks of ``signoff sim --corner tt
       --samples 2`` of ead578b.
     - Recorded.

13 Cases from the flash's characterisation
------------------------------------------

The flash bench gained two studies for the characterisation outside CI (flash
datasheet, section 9), set by the deck's parameters ``every`` and
``history``, both 0 in sign-off. With both at 0, tests/flash_bench.test passed
its 14 cases on the changed bench, and the characterisation's 40 Monte Carlo
samples gave the sign-off figures of the flash datasheet, section 6. Building
the studies raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - Transition read from a node
     - ``history`` read from a marker source's node came out as 31 within
       the tolerance, not exactly, and the first run stopped at its first
       bracket end.
     - Medium
     - k is rounded.
     - The schematic run ``signoff sim --schematic --at history=31``.
     - Fixed.
   * - Sign-off figures of a clocked Monte Carlo run
     - With ``every = 1`` the mismatch runs replaced crossings, and
       benches/flash_linearity.py refused sample 2 on the schematic.
     - Low
     - Only runs without mismatch replace crossings. clocked.txt holds the
       clocked levels apart.
     - The schematic run of ``--samples 2 --at every=1``, then the
       characterisation.
     - Fixed.
   * - Quarter-LSB sweep without mismatch
     - Without mismatch every crossing lies on a point of both sweeps, so
       the interpolation's error reads 0.
     - Low
     - The quarter-LSB sweep runs in the clocked Monte Carlo runs as well.
     - The characterisation's samples 1 to 3.
     - Fixed.
   * - History resolution
     - Bisected to 1/16 mV, T31 shifted by one step (0.0625 mV) against a
       tap residue of 0.027 mV, too coarse to compare.
     - Low
     - 1/256 mV, four more evaluations a side.
     - The characterisation's history runs.
     - Fixed.
   * - Clocked runs over the time-out
     - Samples 1 and 3 with every transition on the clock hit signoff's
       30-minute time-out after about 77 evaluations.
     - Medium
     - signoff/flash_characterise.toml gives ``minutes = 90``. The flash's
       sign-off keeps 30 minutes.
     - The characterisation's clocked runs.
     - Fixed.
   * - FB-5, history on the decoupled ladder
     - The architecture's estimate gave about 0.16 LSB of threshold shift
       after a full-scale step, at the kick budget on both taps.
     - Medium
     - No change to the ladder. The largest shift on the extracted tile at
       tt is −0.219 mV (0.008 LSB) at T1.
     - The history runs of ``make characterise-flash`` (flash datasheet,
       section 9.3).
     - Measured outside CI.
   * - Sign-off kick at tt
     - The changed bench gives 1.706 mV at tt against 1.735 mV with
       f77ddf8's bench on the same tile. Vstep alone leaves 1.735 mV.
     - Low
     - None. The row's limit is 5 mV.
     - ``signoff sim --corner tt --samples 2`` of both revisions, and the
       2-core CI of f27c697.
     - Recorded. The cause was not taken apart.
   * - Studies without a CI case
     - Neither study has a case in CI. A clocked run on the schematic took
       14.5 minutes for three runs on three cores, a history run 6.8.
     - Low
     - None yet. The characterisation checks its samples against the
       sign-off's draws within 1 µV, and the history shift against the tap
       residue.
     - tests/flash_characterise.py tests the post-processing only.
     - Open.


14 Cases from the review of the characterisation
------------------------------------------------

A review of the flash's characterisation drew 16 one-token changes of
benches/flash_characterise.py (seed 6613), of which tests/flash_characterise.py
caught 7. Two of the survivors change a figure, and they raised the first two
cases below. The other survivors changed column widths, plot geometry and a
message's wording, and have no case. The review also raised the plot, the
unchecked bench faults and the characterisation's pieces.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - CH-1 Monte Carlo sample 1 dropped
     - ``range(2, SAMPLES + 1)`` in ``montecarlo_levels`` leaves sample 1
       out of the worst sample and the histogram, and every case passed.
     - Medium
     - None in the product. A case was added.
     - "every sample" in tests/flash_characterise.py, with sample 1 made the
       worst. It fails on a copy with the change.
     - Covered.
   * - CH-2 Clocked DNL column printing the INL
     - ``row['clocked'][-1]`` in the table passed, because the test tree's
       clocked DNL and INL were equal (1.5 mV at T9).
     - Medium
     - None in the product. A case was added.
     - "clocked columns", with T9 up and T10 down by 1.5 mV (0.107 and
       0.053 LSB). It fails on a copy with the change.
     - Covered.
   * - CH-3 Two series as blue dots
     - Sample 1's static and clocked series drew the same blue dots, and
       the legend told them apart by a line style alone.
     - Low
     - Each series has its own marker and line (circle, square, open
       diamond on a dashed line, triangle), drawn in the legend as well.
     - "series apart", which counts 62 markers of each kind.
     - Fixed.
   * - CH-4 bench-faults gated nothing
     - ``make bench-faults`` printed each copy's failures and exited 0
       when a patch no longer broke its path.
     - Medium
     - tools/bench_faults.tcl fails a copy whose named case passes, where
       another case fails, or whose output has no summary.
     - tests/bench_faults.test (15 cases), and ``make bench-faults`` on the
       product and on a copy with a patch that breaks nothing (flash
       datasheet, section 8).
     - Fixed.
   * - CH-5 Characterisation run in pieces
     - The runs of the flash datasheet, section 9, ran under two
       configurations, and the clocked runs were started twice, so
       ``make characterise-flash`` had not run whole.
     - Low
     - The whole target was run on a clean clone.
     - That run (flash datasheet, section 9).
     - Fixed.

15 Open items
-------------

The rows still open, and where each is tracked, are listed below.
signoff/pending, which CI prints, holds the specification's open rows. An
open item of the project's own, such as a case not yet written or a budget
of the plan, is tracked in this document.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Where it stands
   * - DR-1, the flash's per-run budgets, with section 8's first and
       section 11's last row
     - A budget of the plan rather than a row, so not in signoff/pending.
       The runs are in the flash datasheet, section 7.
   * - RC-2 and LS-5, area
     - Stretch rows, which signoff prints unmet in every run. Not in
       signoff/pending.
   * - RC-6, reference settling
     - signoff/pending, brief:two_step_adc.
   * - DR-5, gain at the crossing ss with passives low
     - signoff/pending, brief:crossings.
   * - One LSB below without a decision (section 12)
     - No case and no entry in signoff/pending.
   * - Studies without a CI case (section 13)
     - No case and no entry in signoff/pending.
