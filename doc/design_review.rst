..
   ------------------------------------------------------------------------
   design_review.rst                 findings against the architecture
   ------------------------------------------------------------------------

Design review
=============

This table keeps each finding against the architecture with its severity, its
fix and the test or run that covers it. A row whose cover is not built yet is
marked open.

1 Findings of the architecture review
-------------------------------------

The design review of the architecture reported the seven findings below. Each
fix is written into the architecture section named in its row.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 22 16 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1 CI time over budget
     - The plan's figures gave 54 to 60 minutes on 2 cores before builds, and a
       plain bisection of 31 transitions costs 6 to 12 minutes per flash sample.
     - High
     - DC-sweep brackets, timed run budgets (architecture sections 6.4 and 7.4).
     - CI's printed wall time, then timed slice and flash bench runs.
     - Open for the flash, met for the slice. A fresh clone of revision
       ef5e984 with an empty HOME, run as ``taskset -c 0,1 bash .ci/run``,
       passed in 21 min 21 s (1,281 s) and 1,966 CPU-s, against 38 min 4 s
       and 57.7 CPU-minutes for revision 33c0c81. Its phases, from the
       times that .ci/run and the Makefile print: build 5 s; own tests
       181 s wall and 339 CPU-s (tests/all.tcl 171 s and 331 CPU-s);
       guard-ring check 0.3 s; primitives sign-off 8 s and 13 CPU-s; slice
       sign-off 1,086 s and 1,607 CPU-s, of which the rows took 392 s and
       the faults 694 s. The slice's rows and faults took 18.1 minutes
       against the 21 set for this step. The rows alone, run again on two
       cores with ``--only spec``, took 395 s and 784 CPU-s, 5.6 CPU-s a
       run against the plan's 5.5. Each fault run alone on two cores, less
       that run's clean copy of the rows, cost 663 CPU-s (missized_preamp,
       120 runs), 112 CPU-s (asymmetric_preamp, 21 runs) and 2.4 CPU-s
       (slice_guard_ring_removed). The fault folders of a CI run hold only
       the patched copies' runs, 120 and 21, and the clean copy beside them
       runs only ``make rings`` for the guard-ring fault, so the reason
       given here before (the rows run again on a clean copy) was wrong. On
       two cores signoff runs the two simulated faults side by side with
       one core each (``-j 1`` in their run.log.cmd). asymmetric_preamp
       ended after 137 s and missized_preamp ran on one core for 557 s
       more, with the other core idle, which only cheaper runs shorten.
       Section 5.3 of the slice datasheet gives the bench's changes and
       its run times. The first timing of the flash bench's steps
       (section 8) puts a Monte Carlo run at 31 s against 40 s and a
       nominal run at about 437 s against 120 s on extracted slices.
       With the flash bench on the schematic (section 9), a fresh clone of
       revision a79134f, run the same way, passed in 40 min 52 s (2,452 s)
       with 4,094 s of user and 139 s of system time. Its phases: build
       5 s; tests/all.tcl 279 s wall and 487 s user, of which
       flash_bench.test took 128 s; the Python tests 15 s; primitives 8 s;
       slice sign-off 1,034 s and 1,531 s user (rows 389 s, faults 645 s,
       with asymmetric_preamp 147 s, missized_preamp 645 s and
       slice_guard_ring_removed 3 s by their folders' times); flash
       sign-off 1,111 s and 2,048 s user. The flash's 40 Monte Carlo runs
       took 32 s on average (at most 38 s) against 40 s, and its seven
       nominal runs 107 to 121 s against 120 s, two at 121 s. The flash
       took 18.5 minutes against the 20.5 planned, and the whole run stays
       inside the 51 minutes. The same run of revision 0a0c367, whose
       bench change only adds a message, passed in 43 min 22 s (2,602 s)
       with 4,277 s user: tests/all.tcl 359 s (flash_bench.test 183 s),
       slice sign-off 1,080 s (rows 409 s, faults 670 s, with
       asymmetric_preamp 121 s, missized_preamp 671 s and
       slice_guard_ring_removed 2 s), flash sign-off 1,134 s and 2,101 s
       user. There the Monte Carlo runs took 34 s on average, two of them
       over 40 s with 47 s at most, and the nominal runs 103 to 125 s, one
       over 120 s (ff_cold). The same run of revision c61bdd8, which
       changes only the layout library, its tests and documents, passed in
       42 min 22 s (2,542 s) with 4,276 s user: tests/all.tcl 291 s
       (flash_bench.test 129 s), slice sign-off 1,030 s (rows 403 s, faults
       627 s, with asymmetric_preamp 135 s, missized_preamp 627 s and
       slice_guard_ring_removed 2 s), flash sign-off 1,191 s and 2,222 s
       user. Its Monte Carlo runs took 35 s on average, three of them over
       40 s with 42 s at most, and its nominal runs 113 to 139 s, four over
       120 s (ss_cold 139 s, ff_cold 131 s, ff_hot 128 s, tt 122 s). These
       are wall times with two runs on two cores, from the run folders'
       times. With the extracted flash tile, a fresh clone of revision
       da15e3b run the same way passed in 53 min 0 s (3,180 s) with
       5,318 s user and 190 s system, against the 51 minutes of
       architecture 7.4 and inside the 60 of the brief. Its phases: build
       40 s, of which the tile's Magic build 34 s; tests/all.tcl 312 s
       wall and 486 s user; the Python tests 15 s; the guard-ring check on
       every layout 4 s; primitives 15 s; slice sign-off 1,068 s and
       1,626 s user, with the faults asymmetric_preamp 153 s,
       missized_preamp 668 s and slice_guard_ring_removed 43 s by their
       folders' times (each fault's copy now builds the flash tile too);
       flash sign-off 1,725 s and 3,133 s user, of which DRC 125 s, LVS
       67 s and extraction 65 s side by side, the 47 runs 1,668 s and the
       fault flash_guard_ring_removed 55 s. The Monte Carlo runs took
       40.8 s on average, 23 of them over 40 s with 55.9 s at most, and the
       nominal runs 186 to 240 s against 120 s. The largest ngspice run
       peaks at 2.98 GB, and the machine held 7.0 GB in use at most over the
       flash phase. The flash stays open for these budgets; their measured
       cause is in section 11.

       For the flash's CI issue the own tests run beside the slice's
       sign-off, at ``nice -n 19`` on two cores (README, section 2). Fresh
       clones of revision ead578b, before it, and faf2fbb, with it and with
       the five new flash bench runs of section 12, each with an empty
       HOME, ran at the same time on the 8-core machine, held to cores 2
       and 3 and to cores 0 and 1. Both passed. The table below gives their
       phases from the times that .ci/run and the Makefile print, and the
       slice's and flash's steps from their folders' times.

       .. list-table::
          :header-rows: 1
          :widths: 40 30 30

          * - Phase
            - ead578b, in turn
            - faf2fbb, tests beside the slice
          * - build
            - 39 s
            - 39 s
          * - tests/all.tcl
            - 291 s, 448 s user
            - 1,193 s, 766 s user, beside the slice
          * - Python tests and guard-ring check
            - 18 s
            - 18 s, beside the slice
          * - primitives sign-off
            - 14 s, 16 s user
            - 16 s, 18 s user
          * - slice sign-off
            - 991 s, 1,513 s user
            - 1,009 s, 1,526 s user
          * - slice rows; faults asymmetric_preamp, missized_preamp,
              slice_guard_ring_removed
            - 372 s; 147, 617 and 39 s
            - 374 s; 159, 633 and 40 s
          * - flash sign-off
            - 1,532 s, 2,784 s user
            - 1,512 s, 2,774 s user
          * - flash DRC; 47 runs; fault flash_guard_ring_removed
            - 106 s; 1,419 s; 43 s
            - 107 s; 1,410 s; 35 s
          * - Monte Carlo runs, mean (range)
            - 34.8 s (28.6 to 42.5 s)
            - 34.8 s (27.8 to 42.7 s)
          * - nominal runs
            - 161 to 235 s
            - 164 to 223 s
          * - whole CI
            - 2,886 s (48 min 7 s), 4,815 s user
            - 2,763 s (46 min 3 s), 5,137 s user

       The own tests took 318 s more CPU, the new flash bench runs, and
       ended 168 s after the slice's sign-off. The flash therefore started
       about 100 s earlier than in turn, and the whole run took 123 s less.
       The slice's sign-off left about 470 core-s idle on its two cores,
       about what the own tests took before the new runs. The cheaper flash evaluation was
       not built: the costliest part of a Monte Carlo run is its sweep's
       first three points, and their cause lies in the extracted netlist
       that sign-off writes (section 12). Run alone on cores 0 and 1,
       a fresh clone of revision 7a16899, whose code is faf2fbb's with the
       wrong-sense run added, passed in 41 min 45 s (2,505 s, 4,621 s user
       and 190 s system): build 35 s; tests/all.tcl 1,174 s and 783 s user
       (flash_bench.test 445 s), beside the primitives' 16 s and the
       slice's 981 s and 1,475 s user (rows 365 s, faults
       asymmetric_preamp 145 s, missized_preamp 614 s and
       slice_guard_ring_removed 38 s); the flash's sign-off 1,277 s and
       2,298 s user (DRC 102 s, the 47 runs 1,176 s, the fault 32 s). Its
       Monte Carlo runs took 30.8 s on average (25.3 to 41.1 s, one over
       40 s) and its nominal runs 129 to 163 s. The two runs above were
       thus about 20 % slower for running at the same time. da15e3b's
       flash rows, also run alone, took 1,668 s; the layout changes since
       then were not timed apart, so the cause of that difference is not
       measured. On the 8-core machine alone, a fresh clone of revision fdab691 passed in
       18 min 4 s (1,084 s, 5,402 s user): the own tests took 211 s with six runs at a time,
       then the flash's sign-off 746 s with ``-j 6`` beside the slice's
       1,036 s with ``-j 2``.

       With the flash bench's studies of section 13, a fresh clone of
       revision f27c697, run alone on cores 0 and 1 with an empty HOME,
       passed in 46 min 12 s (2,772 s, 5,135 s user, 184 s system): build
       39 s; tests/all.tcl 1,303 s and 887 s user (flash_bench.test 497 s)
       beside the primitives' 17 s and the slice's 1,064 s and 1,613 s user
       (rows 407 s, faults 656 s); the Python tests 16 s; the flash's
       sign-off 1,409 s and 2,563 s user (DRC 111 s, the fault
       flash_guard_ring_removed 38 s). Its Monte Carlo runs took 35.2 s on
       average (28.9 to 70.1 s, four over 40 s) and its nominal runs 140 to
       181 s. The largest ngspice run peaked at 2.98 GB. The run is 132 s
       longer than a315a56's. Run one after the other alone on the 8-core
       machine, tt and samples 1 and 2 of the flash took 283 s in all with
       f77ddf8's bench and 272 s with f27c697's, so the bench's change does
       not account for it. The spread of single runs was not taken apart.
   * - DR-2 Negative power figure
     - ngspice gives the supply a negative current, so power prints -110 µW.
     - High
     - power_uw = -mean(i(VDD)) × VDD (architecture section 5.3, step 6).
     - A hand calculation of power against the slice bench figure.
     - Fixed in benches/slice.sp. tests/slice.test holds power_uw at tap 16
       between the static 64.8 µW of the two tails and 1.3 times it. The
       power rows are met on the schematic and wait for the layout.
   * - DR-3 Mis-sized fault cannot be drawn
     - One 0.42 × 0.15 µm finger is an odd count that tiles::quad refuses, and
       the smallest legal quad gives about 78 mV of offset sigma.
     - High
     - Two 1 × 0.5 µm fingers per quad device, a per-device finger width, and
       no clipping to the bracket (architecture sections 5.3 and 7.3).
     - A per-device width tcltest (tests/tiles.test) and two [[fault]] entries.
     - Partly open. The per-device finger width is built and tested (test
       quad-width-1). The faults come with issue "Comparator slice laid out
       whole, extracted and signed off, with its planted faults".
   * - DR-4 Kickback at tap 16
     - About 1.3 fC reaches the shared 8 kΩ tap and gives 7 to 11 mV on 100 to
       160 fF of quad gates, against the 5 mV row.
     - High
     - A 0.5 pF or larger REFP decoupling capacitor (architecture section 5.4).
     - The kickback rows at tap 16, and a hand calculation of the kick.
     - Fixed with more than the plan asked, see section 4. Each slice
       decouples REFP and REFN with about 2 pF each. tests/slice.test doubles
       both capacitors and expects the kick to fall to 0.4 to 0.65 of its
       value. The kickback rows are met on the schematic and wait for the
       layout.
   * - DR-5 Pre-amplifier gain out of reach hot
     - With gm/Id at most 22 V⁻¹ and 0.42 V of load drop, the gain is at most
       4.7 at ss_hot and 3.5 at ff_hot.
     - Medium
     - Gain targets of 3 hot and 4 at 27 °C (architecture sections 5.1 and 5.4).
     - The offset rows at ff_hot and the project's own pre_gain row.
     - Met on the schematic: the rows pre_gain_hot and pre_gain_room in
       signoff/comparator_slice.toml, with the quad in weak inversion
       (W / L of 69). The rows wait for the layout.
   * - DR-6 LADDER port and spine short
     - Slice 31 ends at tap 32, not 30, and abutted REFP pins short the taps.
     - Medium
     - LADDER is tap k − 1 for k ≤ 16 and tap k + 1 above, and a spine cell
       crosses REFP and REFN (architecture sections 5.2 and 6.1).
     - A tap-map test of the flash tile generator, and LVS of flash_5bit.
     - Fixed in the flash tile (cells/flash_5bit/layout.tcl). LVS of
       flash_5bit matches the extracted tile to the schematic, 3,024
       devices and 39 ports, and tests/flash.test checks the schematic's
       tap map and ladder order. No test reads the tap map off the layout
       itself.
   * - DR-7 Invented A_β
     - The kit's size multipliers (about 1.29 and 1.14) fit as a spurious A_β
       near 5 %·µm, so W × L can grow by 10 to 30 %.
     - Medium
     - A_VT fitted at the drawn fingers and A_β = 0 (architecture section 4).
     - The sizing package's tests, with one 40-sample Monte Carlo check.
     - Fixed in lib/mismatch, which carries the kit's size multiplier and
       records A_β = 0 with its reason. tests/mismatch.test compares the
       package with a fresh 40-sample Monte Carlo and every row of the
       fitted table with the kit's formula.

2 Cases from a second review of the plan
----------------------------------------

A second review of the plan raised the two cases below. Both are now part of
the slice bench. Before the slice existed, the first was run on a stand-in
pre-amplifier, the probe benches/probes/preamp_recovery.sp at tt, with kit
input devices of 33 × 0.48 µm, ideal 20 µA tails and ideal 21 kΩ loads. After a
full-scale cycle its output starts at 0.83 V differential, and its gain is
4.36. The input-referred difference between the two histories at the next
evaluation, 8.33 ns after the input changes, is listed below for three
capacitances on each output.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Capacitance on each output
     - Hysteresis from the history (probe)
   * - 30 fF
     - 0.19 mV
   * - 60 fF
     - 2.8 mV
   * - 100 fF
     - 13.7 mV

A single time constant gives 2 × 0.83 V × exp(−8.33 ns / τ) / 4.36 at the
input. With 100 fF and 21 kΩ alone that is 7.3 mV, about half the probe's
figure, because the quad's drains add capacitance. The three runs fit about
22 fF more on each output, and with it the same formula gives 14.9 mV against
the probe's 13.7 mV. The first case therefore holds for the plan wherever the
pre-amplifier output carries more than about 45 fF, which the slice's own
bench must settle.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 22 16 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Second review case 1, hysteresis bench misses overload recovery
     - The preceding cycle need only decide, and a near-trip bisection result
       may serve as it. After -0.45 V both 20 µA tails flow through one 21 kΩ
       load, so the pre-amplifier output starts near -0.84 V. With 0.1 pF per
       output (2.1 ns) about 16 mV remains after 8.3 ns, or 4 mV at the input
       at a gain of 4, giving about 8 mV of hysteresis against the 1 mV row.
     - High
     - Precede every tested cycle with a full-scale input of the required
       sense, change the input at the falling CLK edge and use that instant in
       the slice bench, and drop the reuse of near-trip cycles.
     - The slice bench's hysteresis rows.
     - Built into benches/slice.sp. The hysteresis rows are met on the
       schematic and wait for the layout.
   * - Second review case 2, decision time for a falling OUT
     - Decision time is measured only for a rising OUT. A NAND SR latch behind
       a latch whose outputs reset low can fall two gates later than it rises,
       so a slice may meet 3 ns rising and miss it falling at ss_cold.
     - Medium
     - Also measure 1 mV below the trip point from above, after a high
       decision, to the falling OUT edge, and print the larger as tdec_ns.
     - The slice bench's decision-time rows.
     - Built into benches/slice.sp, which prints tdec_rise_ns and
       tdec_fall_ns and takes the larger. The rows are met on the schematic
       and wait for the layout.

3 Cases found while building the primitives
-------------------------------------------

The mirror, the ladder segment and the guard-ring check raised the three cases
below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 22 16 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Resistor implant missing from the GDS
     - The Magic driver ran the full-rule DRC before writing the GDS. That
       DRC style loads a CIF style of its own, and the GDS written after it
       had no RPM layer, so every res_high_po came out as res_generic_po and
       LVS of prim_ladder failed (8 res_generic_po against 8 res_high_po).
     - High
     - The driver writes the GDS before the DRC count (tools/build_layout.tcl).
     - LVS of prim_ladder in signoff/primitives.toml.
     - Fixed.
   * - A removed ring also fails LVS
     - Architecture section 3.3 expects LVS to see a removed ring only where
       the ring was the only tie. On prim_quad the ring carries the only VSS
       pin, so without it LVS fails on the missing VSS port as well as the
       guard-ring check.
     - Low
     - None. The quad has no other tie to VSS, and the design is not weakened
       to keep LVS passing.
     - The [[fault]] guard_ring_removed and tests/guard_rings.py.
     - Recorded.
   * - Extracted ladder unit above the model
     - Magic's resistance extraction adds about 11.5 Ω inside the heads of
       each extracted unit, 1.1 % above the schematic's 999.9 Ω at tt.
     - Low
     - None needed for the taps, because the step is the same in every unit.
       The flash ladder's current is set by its ends and is 1.1 % lower.
     - ladder_unit_spread and the unit resistance printed by ladder_spread.
     - Recorded.

4 Review of the second decoupling capacitor
-------------------------------------------

The slice bench showed that the plan's single REFP capacitor cannot meet the
kickback row at taps 1 and 31. There the full-scale input step at the falling
CLK edge moves a quad tail node by about 0.43 V, and the reference device of
that pair put a spike of 27 mV on the undecoupled REFN tap (a probe deck at
tt, tap 31, with 1 pF on REFP alone, made from the bench and not kept). The
slice therefore decouples REFN as well, with about 2 pF on each reference (15
fingers of 8 × 2 µm each). With 1 pF on each the kick was 5.1 to 6.8 mV at
taps 1 and 31 (``signoff sim signoff/comparator_slice.toml slice --schematic
--samples 0`` with those sizes). With 2 pF on each it was 4.3 mV at worst, in
the schematic run of ``signoff run signoff/comparator_slice.toml`` of that
revision. The change was given,
with the requirements and the plan alone, to a reviewer who had no part in
it. The reviewer's figures come from a numerical model of the ladder and are
estimates where marked. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 22 16 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - RC-1 The 8 kΩ × C rule cannot hold
     - Tap 16 carries 4 pF, 32 ns against the plan's 10 ns. In the flash
       every tap carries 4 pF and the ladder's slowest time constant is about
       415 ns (estimate). About 1.9 mV of a kick remains at the next
       decision in the bench, common to REFP and REFN of slice 16.
     - Medium
     - None in the slice, because the residue at tap 16 is common to both
       references. The flash bench is to bound the difference tap k less
       tap 32 − k at the next decision instead.
     - The history runs of the flash characterisation outside CI (flash
       datasheet, section 9.3).
     - Measured outside CI. After a full-scale cycle of the other sign,
       TAP 1 − TAP 31 at the next rising CLK edge moves by −0.142 mV and
       the threshold of T1 by −0.219 mV, the largest of the four
       transitions. No CI row bounds it.
   * - RC-2 Area stretch rows
     - 480 µm² of capacitor gate takes about 750 µm² with its ring
       (estimate), so the slice comes to about 1,550 µm² against the
       1,000 µm² stretch row, and 31 slices exceed the flash's stretch row.
     - Medium
     - None yet. A MIM capacitor is less dense than the nfet's gate, so only
       less capacitance would help.
     - The area rows, once the layout exists.
     - Open. The drawn slice covers 5,765 µm² (LS-5), printed unmet by
       every sign-off run.
   * - RC-3 The bench's REFN kick is larger than the flash's
     - In the flash a tap feeds the REFP device of one slice and the REFN
       device of the opposite slice, whose charges nearly cancel. Half of the
       flash's capacitance then serves the single-slice bench.
     - Medium
     - None. The locked row measures the slice fed from the 32-unit ladder,
       and the bench is not changed to suit the design.
     - The kickback rows.
     - Recorded.
   * - RC-4 Kickback budget missed
     - 4.3 mV at ss_hot, tap 1, against the plan's 2.5 mV budget and the
       5 mV row. The budget assumed the latch's 1.3 fC, but the input step
       now injects about 11 fC (estimate).
     - Low
     - None yet. About 2.6 pF on each reference would give 3.5 mV
       (estimate) at more area.
     - The kickback rows after extraction.
     - Closed. The extracted slice kicks at most 2.64 mV (ss_hot, tap 31),
       because the equalising switch of section 6 holds DN and DP together
       while the input moves.
   * - RC-5 The input edge is not stated by the plan
     - The kick scales with the input edge once it is longer than the tail
       node's slew. The bench uses 100 ps, as for the clock. A 4 ns edge
       would remove the need for the capacitors but adds about 2 mV of
       hysteresis (estimate).
     - Medium
     - The datasheet states the 100 ps input edge of the bench.
     - The slice datasheet, section 5.
     - Recorded.
   * - RC-6 Reference settling
     - With 4 pF on every tap the flash thresholds settle to 0.08 LSB only
       0.5 µs after a step on VREFP (estimate).
     - Low
     - The flash bench starts every evaluation from its operating point.
     - None. In the flash VREFP and VREFN are static.
     - Open for the two-step converter, which may step its references,
       listed under brief:two_step_adc.
   * - RC-7 The settled value of kick_mv
     - With a 32 ns time constant a value taken at the start of a cycle
       carries the previous kick.
     - Low
     - None needed. The bench takes the settled value from the operating
       point, where the gates draw no current, so it does not depend on the
       previous cycle or on the input.
     - benches/slice.sp.
     - Recorded.

5 Review of the library core
----------------------------

A review of the primitive library core was run on a fresh clone of main. It
changed copies of the project in two ways and raised the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 22 16 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Common centroid not shown
     - With prim_quad's pattern set to ABCDABCD, and prim_pair's and
       prim_guard's to AABB, the build, the own tests and the sign-off of the
       primitives all passed. The capacitance rows cannot see a gradient, and
       nothing checked where each device's fingers sit.
     - High
     - tiles::pair, tiles::quad and tiles::mirror return each device's
       gate-area centroid and the array's centre. With ``-centroid required``
       a pattern whose device misses the centre by more than one grid step
       (5 nm) in either axis is refused before anything is drawn, and the
       message names each such device and its offset. The four test cells
       require it.
     - tests/tiles.test centroid-1 to centroid-15. With the patterns above,
       ``make build`` stops on the refusal, so ``make test`` fails.
     - Fixed.
   * - Lone short finger never drawn
     - In tiles::plan_row the gate strap of a finger group narrower than
       0.27 µm is widened to ``x1 + need``. Flipping that to ``x1 - need``
       failed nothing, because no case drew a lone finger shorter than
       0.27 µm. Drawing one showed two DRC errors as well: the gate lane's li
       ended 0.07 µm short of the widened contact (li.5), and the dummy pad
       came 0.20 µm from the widened strap (poly.2).
     - High
     - The gate lanes reach every contact, and the dummy pads clear the
       straps by the poly space.
     - tests/tiles.test lone-finger-1 to lone-finger-3 (L = 0.15, 0.265 and
       0.27 µm), and the DRC variants mos_lone, mos_lone_265 and mos_lone_270
       in tests/magic.test. With the sign flipped, lone-finger-1 and
       lone-finger-2 fail, and the Magic run stops at mos_lone.
     - Fixed.

6 Review of the pre-amplifier equalising switch
-----------------------------------------------

On the extracted slice, DN and DP carry about 27 fF of wiring each, beyond
the devices. Before the switch, the hysteresis at tap 16 was 1.07 mV at tt,
1.95 mV at ss_cold and 3.76 mV at ss_hot (``signoff sim
signoff/comparator_slice.toml slice --samples 0`` on the extracted layout of
that revision). Deleting the wiring capacitors of DN and DP from that
netlist, and nothing else, brought the tt figure to 0.05 mV, so the history
is the pre-amplifier outputs' slow recovery from the full-scale cycle.

The plan's remedy is a PMOS switch across DN and DP, pulsed after the falling
CLK edge. The slice closes the switch instead from the decision until the
latch resets: its gate EQB is NOR(SET, CLR), so no delay chain is needed to
make a pulse, and the pre-amplifier settles for about 8 ns from shorted
outputs. The switch is two pfet_01v8 of 1.0 × 0.15 µm, drawn as mirror
images, and the NOR has two series pull-up stacks, one the other's mirror.
The change was given, with the requirements and the plan alone, to a
reviewer who had no part in it. The reviewer ran transistor-level models of
a resistor-loaded pre-amplifier and of a generic StrongARM latch with the
kit's corner models, with sizes of its own, so its figures are estimates.
Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 22 16 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - EQ-1 Input moving after the switch opens
     - EQB rose 0.11 to 0.27 ns after the falling edge in the model, while
       the closed switch still held 44 to 172 mV across DN and DP. With the
       input moving exactly at the release, the model's ss_hot hysteresis
       was 0.71 mV, and 0.87 mV with the input 1 ns late.
     - Medium
     - None in the slice, because the bench and the flash move the input at
       the falling edge. The extracted slice reads 0 mV at tap 16 at every
       corner.
     - The hysteresis row at tap 16. A probe moved the bench's input edge
       late at tap 16 on the extracted slice (the sign-off run's deck with
       the edge shifted, not kept): 0.5 ns late gave at most 0.05 mV at
       ss_hot, ss_cold and ff_hot, and 1 ns late 0.73 mV at ff_hot and
       0.29 mV at ss_hot.
     - Recorded. The flash must move its input within 0.5 ns of the falling
       edge.
   * - EQ-2 History outside DN and DP
     - The reference decoupling (8 kΩ with 2 pF, 16 ns) held 0.82 mV at
       the sampling edge in the model, and the switch cannot clear it.
     - Medium
     - None yet. The extracted slice shows hysteresis only at taps 1 and 31,
       at most 0.93 mV at ss_hot tap 1, where REFP and REFN are separate
       nodes, and 0 mV at tap 16. A larger decoupling capacitor or less
       coupling from the input devices would widen the margin.
     - The hysteresis row at taps 1 and 31.
     - Recorded; the margin is 7 %.
   * - EQ-3 The plan's timing instead
     - A 0.5 ns pulse from 0.2 ns after the falling edge left 0.43 mV at
       ss_hot in the model, and 0.90 mV with a heavier load.
     - Low
     - The slice keeps its timing.
     - The hysteresis rows.
     - Closed.
   * - EQ-4 Metastable latch
     - At fs, SET and CLR rose together above 1.0 V and EQB fell before the
       latch resolved. The latch still resolved within 0.6 ns, and the input
       window is a few hundred nanovolts.
     - Low
     - None needed for the rows.
     - The decision-time rows at 1 mV overdrive.
     - Closed.
   * - EQ-5 Mismatched charge at release
     - About 1.8 fC is injected, and a 10 % mismatch leaves about 12 µV at
       the input by the sampling edge (reasoned, not simulated).
     - Low
     - None needed.
     - offset_sigma over 40 samples, with the switch in the netlist.
     - Closed.
   * - EQ-6 Kickback, power and decision time
     - The model's reference kick was 1.06 to 1.10 mV with and without the
       switch, the NOR adds about 1.5 µW (reasoned), and the decision time
       did not move at 1 mV overdrive.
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
   :widths: 14 26 8 22 16 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - LS-1 Wiring slows the latch
     - The first extracted layout decided in 3.1 ns at tt, tap 16, against
       0.87 ns on the schematic (earlier revision). Deleting every wiring
       capacitor of the latch and logic nets from the extracted netlist gave
       1.09 ns, so the 10 to 30 fF of wiring on each node, not the
       junctions, made the difference. The schematic also has no junction
       areas, because the kit's transistors default ad, as, pd and ps to 0
       and cellgen writes none.
     - High
     - The latch's cross-coupled pair went to 4.0 / 0.15 µm, the inverters
       to 3.0 and 1.26 µm, and the NOR to 0.75 and 3.0 µm. The decision time
       is now at most 2.42 ns at ss_cold.
     - decision_time and decision_time_mc.
     - Fixed. The schematic still has no junction areas.
   * - LS-2 Unequal wiring in the latch halves
     - With the halves drawn as mirror images but routed freely, the
       systematic offset was 3.5 mV at tt, tap 16 (earlier revision).
       Averaging each latch net's wiring capacitance with its mirror net's
       in the netlist brought it to −0.1 mV.
     - High
     - The channel router places the two halves' columns as mirror images,
       stacks the latch's tracks as a palindrome about CLKI, and draws both
       columns of a pair to the farther of their tracks. The latch tail is
       split into two mirrored fingers, and the columns of X2, DN (at the
       latch) and DN (at the quad) are drawn on to their partners' heights.
     - offset_systematic at three taps and seven corners.
     - Fixed. At most −0.44 mV.
   * - LS-3 Wiring on DN and DP
     - Hysteresis up to 3.76 mV at ss_hot, tap 16 (earlier revision).
     - High
     - The equalising switch of section 6.
     - hysteresis and hysteresis_mc.
     - Fixed.
   * - LS-4 A routing variable shadowed the MOS rows'
     - The router's channel track width was first named like the MOS rows'
       track width in the same namespace, so every row drew 0.14 µm m2
       tracks. Magic reported 320 via1 enclosure errors and LVS a short in
       the tails.
     - High
     - The router's variables were renamed.
     - DRC and LVS of the slice, and the DRC variants of tests/magic.test.
     - Fixed.
   * - LS-5 Area
     - The slice covers 5,765 µm² against the 1,000 µm² stretch row. Every
       terminal has a column of its own, the latch's two halves and the
       clock buffer lie in a row of their own, and the two decoupling
       capacitors take about 600 µm².
     - Medium
     - None now. A latch routed locally rather than through the channel
       would shorten the slice by about a third.
     - The area stretch row, printed unmet by every sign-off run.
     - Open. The capacitors redrawn as seven fingers side by side took the
       slice to 5,166 µm² (125.8 × 41.1 µm).

8 Timing of the flash bench's setup
-----------------------------------

The first step of the flash bench was timed before the bench exists, on the
flash schematic (31 schematic slices) and on the same flash netlist with the
sign-off run's extracted slice in place of the schematic slice. Each run of
``benches/probes/flash_timing.tcl`` (revision 4dc49c7; the runs before it
wrote the same deck but left the largest step of 100 ps to ngspice, which
takes it from the print step) parses the flash
with the decoder model and 10 fF on every T output, sweeps the differential
input over 35 points in one-LSB steps with CLK low, and then runs one clocked
evaluation from the reset state at +2 mV, read 0.5 ns before the falling
CLK edge. The models are the tt deck, and for the Monte Carlo rows sample 1,
of ``signoff sim signoff/comparator_slice.toml slice --corner tt --samples
2``. Every run used one ngspice thread, with reltol 1e-4 as in the slice
bench. The runs went four at a time on the 8-core machine, and repeated runs
of one setting spread by up to ±25 %, so the table gives medians. In every
run the three steps' wall times summed to 97.2 to 99.9 % of the CPU time
that bash's ``time`` gave for the whole ngspice process, so each step's
wall time is its CPU time on one core. Every run put each slice's crossing
of DP − DN on its ideal threshold and decoded code 16. The probe's reading
of times, crossings and codes has its own cases in tests/flash_timing.test.

The table below gives the wall time of each step on one core, in seconds.
Setup is the time to the first analysis, almost all of it subcircuit
expansion. A Monte Carlo run is the setup and the sweep. A nominal run adds
ten clocked evaluations, two each for T1, T31, the two transitions that
bound the largest \|DNL\| and the one of largest \|INL\| (architecture 6.4,
step 4). The mode none is ngspice without a compatibility mode, hsa is
signoff's own setting, and spe is the setting of the slice configuration.

.. list-table::
   :header-rows: 1
   :widths: 22 12 7 10 10 10 14 15

   * - Netlist
     - Mode
     - Runs
     - Setup
     - Sweep
     - Clocked
     - Monte Carlo run (40 s)
     - Nominal run (120 s)
   * - schematic
     - none
     - 2
     - 170
     - 5.9
     - 12.9
     - 176
     - 305
   * - schematic
     - hsa
     - 1
     - 10.0
     - 12.2
     - 29.3
     - 22
     - 315
   * - schematic
     - spe
     - 6
     - 9.8
     - 11.1
     - 26.3
     - 21
     - 284
   * - schematic, sample 1
     - spe
     - 3
     - 7.8
     - 10.6
     - 22.2
     - 18
     - 241
   * - schematic
     - spe, klu
     - 3
     - 7.5
     - 5.5
     - 14.3
     - 13
     - 156
   * - extracted slices
     - none
     - 1
     - 302
     - 10.1
     - 25.7
     - 312
     - 568
   * - extracted slices
     - hsa
     - 1
     - 16.8
     - 21.0
     - 45.6
     - 38
     - 494
   * - extracted slices
     - spe
     - 6
     - 13.3
     - 17.7
     - 40.6
     - 31
     - 437
   * - extracted, sample 1
     - spe
     - 3
     - 11.2
     - 15.2
     - 34.9
     - 26
     - 375
   * - extracted slices
     - spe, klu
     - 3
     - 10.8
     - 57.9
     - 24.0
     - 69
     - 309
   * - extracted, sample 1
     - spe, klu
     - 3
     - 12.8
     - 24.2
     - 22.9
     - 37
     - 266

Under spe the setup stays under the 20 s of architecture 6.4, step 1, and a
Monte Carlo run meets its 40 s budget (31 s on extracted slices, 26 s for
sample 1). A nominal run does not meet its 120 s. On extracted slices it
takes about 437 s, 3.6 times the budget, and even four evaluations (T1 and
T31 alone) would take 193 s. The cause is the clocked evaluation, measured
from the logs of the same runs as follows.

- One evaluation takes about 880 Newton iterations over 230 to 250
  timepoints, and the operating point of the reset state takes 300 to 400
  more with dynamic gmin stepping, about 30 % of the evaluation. The flash
  has 14,869 circuit equations on the schematic and 19,395 with extracted
  slices, and an iteration costs about 17 ms and 25 ms under spe.
- The timepoints are set by the clock edges and the regeneration, not by
  the largest step. With a largest step of 1 ns in place of 100 ps, three
  runs each gave medians of 25.9 s and 32.4 s against 26.4 s and 44.0 s,
  within the spread, and the two logs read held 230 and 207 timepoints.
- Under hsa and spe an iteration costs about twice what it costs with no
  mode. The schematic's sweep took 590 iterations in every mode, with
  DP − DN equal within 8e-11 V between none and spe, but 5.7 s against
  12.4 s when run alone. With no mode the setup takes 154 to 302 s instead.
- With ``.options klu`` the evaluation takes about half the time. On the
  extracted tt netlist, though, the first sweep point failed dynamic and
  true gmin stepping under KLU and needed source stepping (4,895 iterations
  against 607), so the sweep took 58 s against 18 s. Sample 1 did not.

At these figures the flash's seven nominal runs would take about 3,060
CPU-s, 25.5 minutes on two cores against the 7 minutes of architecture
7.4, and its 40 Monte Carlo runs about 1,240 CPU-s, 10.3 minutes against
13.5. The plan's 51 minutes would be exceeded by about 15 minutes. The
budgets stand, so the evaluation must be made cheaper in the flash bench,
for example by one reset operating point shared by the evaluations of a
run, KLU for the transients only, or the cause of the slower iterations
under hsa and spe.

One more finding bears on the flash bench. With the decoder's XSPICE
elements in the circuit, the hsa sweep of the extracted slices took 607
iterations and 21 s, the same as under spe. With the decoder replaced by
five resistors it started every point cold and took 284.6 s, as
architecture 6.4 describes for hsa.

9 The flash bench's evaluation
------------------------------

The flash bench (benches/flash.sp) makes the clocked evaluation cheaper
than the probe of section 8 did, with four changes, and needed two more to
read the right code. The counts below are of one evaluation at tt on the
schematic, read from the ngspice logs, since iteration counts do not depend
on the machine's load.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Setting
     - Operating point
     - Transient
     - Timepoints
   * - probe of section 8
     - 400
     - 883
     - 279
   * - ``set xtrtol=7``
     - 400
     - 574
     - 180
   * - and ``noopiter gminsteps=0``
     - 146
     - 574
     - 180
   * - and a largest step of 1 ns
     - 146
     - about 590
     - 146

- The decoder's XSPICE elements made ngspice lower trtol from 7 to 1 for the
  whole circuit (its log says so). ``set xtrtol=7`` restores the default
  that the slice bench runs with.
- The reset operating point failed its first 100 Newton iterations and then
  took about 300 of dynamic gmin stepping. Source stepping alone took 146.
  The output latches have no unique state at dc, and every solution path
  left them balanced at 0.811 V, on the decoder's threshold of VDD / 2.
- With every T output at 0.811 V at the operating point, the decoder's
  bridges carried a stale state into the next analysis. A ``.ic`` now starts
  every evaluation with every output low. A slice must then set its output
  to read high, and a slice that never decides is caught at c k + 2 mV.
- Even so, the second evaluation of a run read code 0 with T1 high at
  1.62 V: the event nodes keep their values from one analysis into the
  next. A ``reset`` before each evaluation cures it and costs 2.8 s, the
  time of parsing the netlist again. tests/decoder.test (runs-repeated)
  holds the case, which decoded 16, 0, 0, 0 without the resets and 16, 1,
  31, 0 with them.

The settings were checked against a second simulation with the probe's
settings (trtol 1, gmin stepping, largest step 100 ps) at tt without
mismatch, at c1 − 2 mV, c1 + 2 mV, −2 mV and +2 mV. Both gave the codes 0,
1, 15 and 16, and the kicks were 1.325, 1.334, 2.064 and 2.063 mV against
1.324, 1.332, 2.064 and 2.064 mV. A whole bench run with the probe's
settings gave the same static crossings to every printed digit except at
slice 16, where both lie within 1e-9 mV of zero, but picked other
transitions from that rounding and ran ten evaluations in 298 CPU-s.

Timed on one thread from the folders of the sign-off run, with the other
beside it on the 8-core machine, the nominal run at tt took 103 s (budget
120 s) and Monte Carlo sample 1 took 32 s (budget 40 s). Every corner ran
eight evaluations and replaced nothing. The whole configuration, 47 runs,
took 310 s on 8 cores with 2,194 CPU-s of user time. KLU is not used,
because the slice's comparison of architecture 6.4, step 1, failed under it.

10 Cases from two mutant draws of the library
---------------------------------------------

Two random draws of twelve one-token changes of lib/tiles (seeds 6113 and
8831) left eight changes that the build, the own tests, the guard-ring
check, the primitives' sign-off and the slice's DRC and LVS all passed. Each
now has a case that passes on the product and fails with the change. The
channels of the route cases are built in tests/cases/route_cases.tcl, and
five of them are also drawn under Magic's full rules in tests/magic.test.
None of the cases found a fault in the product. Each change, applied to a
copy of 78e8bcf, fails ``make unit``, and the tests it fails are the ones
the table names (3 to 4 minutes a copy on the 8-core machine, one copy at a
time). ``make test`` runs ``make unit`` first and stops on its failure.

.. list-table::
   :header-rows: 1
   :widths: 20 34 8 22 16

   * - Change
     - Failing case
     - Severity
     - Covered by
     - Status
   * - m3 shape's forbidden interval, ``$o1 - $s3 - $W`` to
       ``$o1 + $s3 - $W``
     - A column lands 0.17 µm from an m3 shape on its right, against the
       0.3 µm of met3.2.
     - Medium
     - route-m3-right and route-m3-left, DRC variants route_right and
       route_left. The change fails route-m3-right, and route_right shows
       met3.2.
     - Covered.
   * - Labels of a tier moved with ``[lindex $l 3]``
     - Routing a tier that holds a label stops with an error, because the
       label's box is empty.
     - Low
     - route-labels-1, which also checks where both tiers' labels land.
     - Covered.
   * - Single terminals sorted by the x of one box against the y of the
       other
     - Of two terminals 0.5 µm apart, the right one is placed first. Its
       column stays centred and the left one's moves 0.17 µm off its
       terminal. The layout is legal.
     - Low
     - route-order-listed and route-order-reversed, which list the two
       terminals in both orders. The change fails route-order-listed and
       route-same-net-1.
     - Covered.
   * - Gate contact's right end widened by twice poly_licon
     - Every top gate lane runs 0.1 µm past the last gate or contact. The
       layout is legal.
     - Low
     - lane-end-1 to lane-end-3, with the lane ending past the last gate
       (a pair, a strap of two fingers) and past the contact (a lone
       finger's widened strap).
     - Covered.
   * - Size in the "too small" message of tiles::via_stack computed with
       ``-``
     - The message asks for 0.200 µm for via1 and 0.190 µm for via2,
       against 0.320 and 0.370 µm.
     - Low
     - error-via-4 and error-via-5, which match the whole message.
     - Covered.
   * - Mirrored stub bands tested with ``$a1 < $c2y - $s``
     - A pair whose first terminal lands 0.11 µm above its partner puts its
       column across the axis, and the two m1 stubs cross.
     - High
     - route-pair-band-1 and route-pair-band-2 (the first terminal above
       and below), DRC variant route_pair. The change fails
       route-pair-band-1, and route_pair shows met1.2.
     - Covered.
   * - m2 landing recorded by tiles::column_commit as ``$x - $W``
     - A second column of one net lines up on the first, and its m2 stub
       runs 0.11 µm below the first landing's m2 pad.
     - Medium
     - route-same-net-1, DRC variant route_stack. The change fails
       route-same-net-1, and route_stack shows met2.2.
     - Covered.
   * - k-th drain track offset by ``$k * ($track_width - $track_space)``
     - The second drain track on a side overlaps the first by 0.14 µm, a
       short between two drain nets.
     - High
     - quad-drains-3 and quad-drains-4, a quad with two drain nets on each
       side, named in both orders.
     - Covered.

The recorded m2 landing of the seventh row matters only for a column of
the same net. A column of another net in the same tier is already kept a
column pitch away wherever their spans in y come within m3 spacing, and
landings farther apart than that are more than m2 spacing apart.

tiles::plan_channel and tiles::plan_row were split into procedures of at
most 65 lines each, and tiles::column_room into three, because the flash
tile will be routed with the same router. tools/plan_checksum.tcl hashes
every plan that the six cells and the 37 DRC variants paint, and a list of
further plans of the own tests. Run with the library of 4d57fb7 and with
the library after the split and the mends below, every hash agreed, the
slice's included (71f9ab4edc839cd637b3d1f740e9add671ab90ed). The two
exceptions are new variants that hold faults of 4d57fb7 (below). route_odd
stops there with an off-grid error, and route_track draws a short there.
The hash of the 72 other items is 9303b13270d5a8064695074e4c7b2bbb03e763b8
in both runs.

Reading the router during the split raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 22 16 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Landing centre off the grid
     - An m1 terminal 0.295 to 0.365 µm tall, or an m2 terminal 0.325 to
       0.365 µm tall, gives a landing band of an odd number of grid steps.
       Its centre fell between grid points, and the router stopped with
       "internal off-grid via shape".
     - Medium
     - The landing's centre is snapped down to the grid.
     - route-odd-height-1 and DRC variant route_odd.
     - Fixed.
   * - m3 terminals of a mirror pair left unconnected
     - A pair's column was placed by the free-point search even where a
       member's terminal was on m3, which draws no stub. With A at x = −1.0
       to −0.63 µm and B at 2.0 to 2.37 µm about x = 0, B's column landed at
       0.63 µm, clear of B's terminal, and nothing was reported.
     - High
     - An m3 member fixes the pair's x. Two m3 members that are not mirror
       images are refused.
     - route-pair-m3-1 and route-pair-m3-2 (an m3 shape 0.3 µm from a
       terminal), route-error-11, route-error-12 (the shape 0.2 µm away) and
       DRC variant route_m3.
     - Fixed.
   * - A net named twice in ``-order``
     - It took an extra, empty track.
     - Low
     - The request is refused.
     - route-error-10.
     - Fixed.
   * - Band test of a pair across tiers
     - The stub band test compares the two landings' heights without
       asking whether both lie in one tier, where each height is measured
       from its own tier's edge. It can only forbid more than needed.
     - Low
     - None. No cell routes a pair across tiers.
     - No case.
     - Recorded.
   * - A pair's column drawn on to its partner's track
     - tiles::columns_clash let a column of another tier share x with a
       column whose own net reaches one tier only. A pair's column is drawn
       on to its partner's track, though, which may be a track of the nets
       on both tiers. With A (lower tier only) paired with B (both tiers)
       and C's upper terminal above A's, C's column came down on A's, an m3
       short between A and C.
     - High
     - A pair's column counts as reaching both tiers' tracks when its own
       net or its partner's does.
     - route-pair-track-1 and DRC variant route_track.
     - Fixed.

11 Cases found while laying out the flash tile
----------------------------------------------

Laying out the flash tile and running its bench on the extracted netlist
raised the cases below. The times are of single runs on the 8-core machine
with nothing else running, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 22 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Probes built from variables
     - The bench read each slice's output as ``v(xflash.x$k$dp)``. Sign-off
       renames the inner nets of an extracted tile (``x1/dp`` becomes
       ``x1_dp``) only where a probe is written out, so every run on the
       extracted tile found no vector ``xflash.x1.dp`` and no crossing.
     - High
     - The 31 outputs are written out in full, ``v(xflash.x1.dp)`` to
       ``v(xflash.x31.dp)``.
     - The flash sign-off on the extracted tile, where every run prints
       its figures, and tests/flash_bench.test on the schematic.
   * - Eight flash runs at once
     - One run of the extracted tile peaks at 2.98 GB (``/usr/bin/time
       -v`` on the tt run). Eight runs at once on the 8-core machine, from
       ``signoff sim`` at its default of one run a core, left 0.7 GB of
       its 23.5 GB available, and the sim was stopped.
     - High
     - The Makefile gives the flash's sign-off ``-j`` of (memory − 2 GB)
       / 3.3 GB, at most the core count: 6 on this machine and 2 on a
       2-core one. Seven runs at once left 2.6 GB available. In the 8-core
       CI run of revision 005d3af, six at a time, 18.7 GB was in use at
       most and 5.4 GB available.
     - The CI runs on 8 and 2 cores (DR-1).
   * - Crossing search in the sweep's plot
     - A Monte Carlo run of the extracted tile took 85 s, 43 s of it in the
       control loop that searches the 31 crossings. Every vector that a
       control line names is looked up in the current plot, and the
       sweep's plot holds every node of the tile.
     - Medium
     - The outputs and the sweep are copied to the const plot, and the
       sweep's plot is dropped before the search. Sample 1 then took 35 s
       with the same crossings.txt, and the tt run took 212 s with the
       same crossings.txt, evaluations and kick (1.73501 mV).
     - The flash sign-off and tests/flash_bench.test.
   * - Floating fill in the extracted netlist
     - The fill adds about 700,000 floating shapes, each a net that could
       carry capacitors and no device.
     - None
     - Magic's extraction leaves floating nets out. With fill the extracted
       tile has 7,690 capacitors (17.39 pF in all) against 7,763 (18.40 pF)
       without, and no node that only capacitors touch.
     - One comparison, on the 8-core machine, of the netlist that
       ``signoff extract`` wrote for the filled tile with the one of the
       first ``signoff sim`` run on the tile without fill.
   * - Guard-ring fault failing for another reason
     - Flattening slice 5 into the tile brought its labels with it, and
       the check reported every device of the tile in a ring tied to
       ``VSS,X5/VSS``.
     - Medium
     - The patch erases the flattened labels. The check then fails for
       the 16 quad fingers of slice 5 alone, in an open p+ ring.
     - The fault flash_guard_ring_removed.
   * - Nominal runs over their budget
     - On the extracted tile a nominal run holds eight evaluations of
       14.5 to 18.7 s of transient and 4 s of reset each, after 30 s of
       setup, sweep and search: 212 s alone against 120 s. On the
       schematic an evaluation took 11 to 12 s.
     - Medium
     - Open. The extracted tile has 4,098 device instances, dummies
       included, against 3,024 in the schematic, and 7,690 capacitors.
     - The flash's CI issue that follows.

12 Cases from the flash's CI time and the bench's paths
-------------------------------------------------------

The flash's CI issue raised the cases below. The flash bench's cases run
on the schematic in tests/flash_bench.test, and each of them was also run
on a copy of the tree whose bench has that path broken by a patch in
tests/bench_faults (``make bench-faults`` on the 8-core machine, with two
runs at a time).

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 22 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Decoder threshold unplaced
     - A random draw of 16 one-token changes of models/decoder.spice (seed
       5153) left ``in_low = {vdd / 3}`` in place of ``{vdd / 2}``
       passing every decoder test, because every vector drives T rail to
       rail.
     - Medium
     - The test threshold-near steps T16 to 20 mV below and above VDD / 2,
       each from below and from above, with T1 to T15 high.
     - tests/decoder.test. On copies of the model with ``in_low = {vdd /
       3}``, with both thresholds at VDD / 3 and with ``in_high = {2 * vdd
       / 3}``, threshold-near fails and the other 28 tests pass.
   * - Bisection never taken
     - Every transition so far confirmed at c ± 2 mV, so no run has moved
       a bracket and bisected it.
     - Medium
     - confirm-bisected gates slice 16's latch DP pair 16 mV below DP and
       its REFP gates 5 mV above its tap. The run took 13 evaluations and
       replaced c16 alone, from 5.018 to 8.643 mV, and the slice bench on
       the same slice gave vos_mv = 8.727 mV, in the own tests of the
       2-core CI of revision 7a16899.
     - tests/flash_bench.test. With the bisection removed
       (no_bisection.patch) the run stops at the moved bracket's middle
       after 9 evaluations, c16 = 9.018 mV, and the case fails (``make
       bench-faults`` at revision fdab691).
   * - One LSB reached without a decision
     - No run has reached one LSB above c without code k.
     - Medium
     - confirm-never gates slice 1's latch DP pair on VSS. A first version
       that looked for the message alone still passed with the run's
       ``let bad = 1`` removed (never_passes.patch), because transition 2
       then stopped the run on a code that was neither 1 nor 2. The case
       now requires that message and no other.
     - tests/flash_bench.test. It fails on never_passes.patch.
   * - Code neither k − 1 nor k
     - No run has decoded a code outside k − 1 and k.
     - Medium
     - confirm-neither gates the latch DN pairs of slices 20 and 21 on VSS,
       so the decoder reads code 21 at c1 − 2 mV.
     - tests/flash_bench.test. With the check disabled
       (neither_passes.patch) the run stops one LSB above c1 instead, and
       the case fails.
   * - Wrong sense on the clock
     - No run has read code k below c and k − 1 above it.
     - Medium
     - confirm-sense swaps the gates of slice 1's latch input pairs.
     - tests/flash_bench.test. With the run's ``let bad = 1`` removed
       there (sense_passes.patch), transition 2 then stops the run on code
       0, and the case fails on the second message.
   * - One LSB below without a decision
     - The path that moves a bracket down to one LSB below c has no case.
       A slice deciding high at every input would have to be the top one,
       and its bracket would end on c30, where T30's own decision sets the
       code.
     - Low
     - Open.
     - None.
   * - Own tests beside the flash's runs
     - The own tests start one run a core (``nproc --all``), a flash run on
       the schematic at about 2.3 GB. Beside the flash's sign-off at six
       runs of 3.0 GB on the 8-core machine they would need about 36 GB.
     - High
     - The own tests never run beside the flash's configuration, and the
       Makefile gives them TEST_JOBS, the cores that the configuration
       beside them leaves.
     - The CI runs on 8 and 2 cores (DR-1).
   * - Sweep's first points on the extracted tile
     - In a Monte Carlo run of the extracted tile the 35-point sweep takes
       about 1,150 iterations, 1,000 of them at its first three points,
       since points 2 and 3 fail from the point before and fall back to
       source stepping from zero. A sweep of three points took 986
       iterations on sample 1 and 600 at tt, with three source steppings,
       and 188 with one on the schematic. Steps of 1 µV, no decoder, every
       T tied to VSS through 1 Ω, no capacitors, no dummies, no junction
       areas, and reltol, pivrel, gmin, abstol or vntol changed each left
       the three source steppings. With the schematic's drain and source
       order on the 1,152 extracted transistors that Magic writes the other
       way round, the sweep at tt took 185 iterations and one source
       stepping, and with one group of them changed alone it still took
       three.
     - Medium
     - None. Sign-off extracts the netlist itself, so the bench cannot
       choose the order. The three points cost about 20 s of a Monte Carlo
       run's 31 s.
     - One series of single runs of 3-point sweeps on the 8-core machine,
       on decks of ``signoff sim --corner tt --samples 2`` of revision
       ead578b.

13 Cases from the flash's characterisation
------------------------------------------

The flash bench gained two studies for the characterisation outside CI
(flash datasheet, section 9), set by the deck's parameters ``every`` and
``history``, both 0 in sign-off. ``every = 1`` puts every transition on the
clock, with the bench's own search, and adds a sweep in quarter-LSB steps.
``history = k`` bisects transition k after a full-scale cycle of either
sign. The input now passes through a series source ``Vstep``, which stays
at 0 V in sign-off. With both parameters at 0, tests/flash_bench.test
passed its 14 cases on the changed bench, and the characterisation's 40
Monte Carlo samples gave the figures of the sign-off run in the datasheet's
section 6 (largest \|DNL\| 0.158 to 0.329 LSB, \|INL\| 0.124 to 0.341 LSB,
offset sigma 2.11 mV). The cases below came up while the studies were
built.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 22 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Transition read from a node
     - The control block reads ``history`` from a marker source's node
       voltage, which the operating point gives as 31 within its
       tolerance, not exactly. Code 30 then differed from k − 1, and the
       first run on the schematic stopped at its first bracket end.
     - Medium
     - k is rounded.
     - The schematic run ``signoff sim --schematic --at history=31``,
       which then bisected both sides.
   * - Sign-off figures of a clocked Monte Carlo run
     - With ``every = 1`` the runs with mismatch replaced the deciding
       transitions' crossings in crossings.txt, and
       benches/flash_linearity.py refused sample 2 on the schematic ("a
       mismatch run keeps its static crossings").
     - Low
     - Only runs without mismatch replace crossings. clocked.txt holds
       every clocked level apart.
     - The schematic run of ``--samples 2 --at every=1``, then the
       characterisation's runs.
   * - Quarter-LSB sweep without mismatch
     - Without mismatch every crossing lies on a point of both sweeps, so
       the interpolation's error reads 0 at tt.
     - Low
     - The quarter-LSB sweep runs in the clocked Monte Carlo runs as
       well, whose crossings lie between points.
     - The characterisation's samples 1 to 3.
   * - History resolution
     - Bisected to 1/16 mV, T31 on the schematic gave a shift of
       0.0625 mV, one step, against a tap residue of 0.027 mV, too coarse
       to compare the two.
     - Low
     - 1/256 mV, four more evaluations a side.
     - The characterisation's history runs.
   * - Clocked runs over the time-out
     - Samples 1 and 3 with every transition on the clock were stopped by
       signoff's 30-minute time-out after about 77 evaluations on the
       extracted tile.
     - Medium
     - signoff/flash_characterise.toml runs the same deck and tile with
       ``minutes = 90``. The flash's sign-off keeps 30 minutes.
     - The characterisation's clocked runs.
   * - FB-5, history on the decoupled ladder
     - The architecture's estimate gave about 0.16 LSB of threshold shift
       after a full-scale step, at the kick budget on both taps.
     - Medium
     - Measured on the extracted tile at tt, the largest shift is
       −0.219 mV (0.008 LSB) at T1, against a change of −0.142 mV of
       TAP 1 − TAP 31 at the next rising edge. No change to the ladder.
     - The history runs of ``make characterise-flash`` (flash datasheet,
       section 9.3).
   * - Sign-off kick at tt
     - With the changed bench the sign-off's kick at tt is 1.706 mV, against
       1.735 mV with f77ddf8's bench on the same extracted tile. The series
       source Vstep added to f77ddf8's bench alone leaves 1.735 mV. The
       kick is the largest deviation over the time points, so a change of
       the time grid can move it, but the cause was not taken apart. The
       least and greatest kick over the seven corners, 1.463 and 2.352 mV,
       are those of the datasheet's section 6.
     - Low
     - None. The row's limit is 5 mV.
     - ``signoff sim --corner tt --samples 2`` of both revisions, and the
       2-core CI of f27c697 (DR-1).
   * - Studies without a CI case
     - Neither study has a case in CI. A clocked run on the schematic took
       14.5 minutes for three runs on three cores, and a history run
       6.8 minutes.
     - Low
     - Open. The characterisation's own checks stand in: its samples must
       be the sign-off's draws within 1 µV, and the history shift is
       compared with the tap residue.
     - tests/flash_characterise.py tests the post-processing only.

14 Open items
-------------

Every open row above also stands in signoff/pending, which CI prints,
except two kinds. The area rows are stretch rows, which signoff prints unmet
in every run, and the CI time of DR-1 is a budget of the plan rather than a
row; the locked pending list takes no row of the project's own for either.
