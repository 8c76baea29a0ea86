..
   ------------------------------------------------------------------------
   mismatch.rst                      mismatch-area sizing datasheet
   ------------------------------------------------------------------------

Mismatch-area sizing
====================

1 Design
--------

The Tcl package ``mismatch`` (lib/mismatch) sizes the devices of a matched
pair from the offset they may contribute. It is the mismatch-area relation of
the thesis "10-Bit 60 MS/s Two-Step Flash ADC Design", equations 2.5 and 2.6
(section 2.2.1.2) and equation 2.7 (section 2.3). The package needs no Magic
and no simulator and is loaded with ``package require mismatch`` once lib is
on ``auto_path``.

Equation 2.7 gives the gate area of one mirror device for a relative current
error σ(I)/I. A pair whose input-referred offset has the standard deviation σ
is entered into it as σ(I)/I = √2 σ / V_ov, where V_ov is the overdrive
Vgs − Vt. The area of each device of the pair is then

    W × L = (A_VT² + (A_β × V_ov / 2)²) / σ²

so half the offset needs four times the area. A_VT (mV·µm) and A_β (%·µm) are
the coefficients of the difference between the two devices, as in equations
2.5 and 2.6. A kit that states its coefficient for one device needs it
multiplied by √2. σ is in millivolts and the area in µm².

Dimensions are in micrometres on the 5 nm grid. The caller holds either the
finger length or the finger width and gives the finger count. The package
returns the smallest free dimension on the grid for which the predicted σ is
at most the target, so the drawn area is never below the area the relation
asks for.

2 Kit coefficients
------------------

The kit's mismatch models are the ``_mm`` sections of
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (tt_mm, ss_mm, ff_mm and
the others). Each sets ``MC_MM_SWITCH = 1`` and ``mismatch_factor = 1`` ahead
of the same model files as its plain corner. The subcircuit sky130_fd_pr__nfet_01v8 in
continuous/models_fet.spice then gives every instance its own threshold
shift. The two lines below are quoted from it.

::

    swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
    delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}

continuous/models_global.spice sets sw_mm_vth0_sky130_fd_pr__nfet_01v8 to
3.356 × 10⁻³ (3.356 mV·µm for one device) and notes that two devices differ
by the constant times √(2 / area). The lines for
``deltox`` and ``mulu0`` are commented out, so nothing but the threshold
varies. A_β is therefore 0 for this kit, and the package records it as 0
with that reason.

The threshold term carries the three-factor multiplier of the ``delvto`` line,
which ``mismatch::multiplier`` evaluates. Its w and l are those of one model
instance, which in this project is one finger, because cellgen writes one
netlist line for each finger. ``-device nfet_01v8`` makes the package take
A_VT = √2 × 3.356 mV·µm × multiplier at the finger size it is trying. The
values below come from ``mismatch::multiplier`` and ``mismatch::kit_avt``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Finger (W × L)
     - Drawn as
     - Multiplier
     - Pair A_VT
   * - 8.4 × 0.48 µm
     - pre-amplifier quad
     - 1.133
     - 5.378 mV·µm
   * - 2.0 × 0.5 µm
     - latch input
     - 1.285
     - 6.099 mV·µm
   * - 4.0 × 0.3 µm
     - short latch input
     - 1.293
     - 6.139 mV·µm
   * - 1.0 × 0.5 µm
     - mis-sized quad fault
     - 1.506
     - 7.146 mV·µm
   * - 8.0 × 0.15 µm
     - minimum length, wide
     - 1.477
     - 7.010 mV·µm
   * - 1.0 × 0.15 µm
     - minimum length, narrow
     - 2.356
     - 11.181 mV·µm
   * - 8.0 × 2.0 µm
     - long device
     - 1.022
     - 4.851 mV·µm

The multiplier falls to 0.956 for very large fingers. A single A_VT of
4.746 mV·µm (√2 × 3.356) is therefore wrong in both directions, and one fitted
across sizes with a β term would turn the multiplier into a false A_β (design
review DR-7).

3 Interface
-----------

The procedures below form the package. The first three take their options as
name and value pairs, and the others take plain arguments.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Procedure
     - Result
   * - ``mismatch::area``
     - Area W × L (µm²) of each device for ``-sigma`` at ``-overdrive``, from
       ``-avt`` and ``-abeta``.
   * - ``mismatch::size``
     - The smallest device on the grid meeting ``-sigma``, as a dict. Either
       ``-length`` or ``-width`` (one finger) is held, and ``-fingers``
       (default 1) counts the fingers of each device.
   * - ``mismatch::sigma``
     - Pair offset σ (mV) of a drawn device of ``-fingers`` fingers of
       ``-width`` by ``-length``.
   * - ``mismatch::kit_avt device w l``
     - Pair A_VT (mV·µm) of the kit at one finger of w by l µm.
   * - ``mismatch::multiplier device w l``
     - The kit's delvto multiplier at one finger of w by l µm.
   * - ``mismatch::fitted w l``
     - Pair A_VT from the characterisation table (section 4), for a finger
       size it holds.

``mismatch::size`` and ``mismatch::sigma`` take their coefficients either as
``-avt`` together with ``-abeta``, or as ``-device nfet_01v8``. Both
coefficients must be given when ``-device`` is not, so an A_β of 0 is always
written by the caller or taken from the kit. The dict returned by
``mismatch::size`` holds the keys below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Value
   * - ``w``, ``l``
     - Width and length of one finger, µm, on the grid
   * - ``fingers``
     - Fingers of each device
   * - ``avt``
     - A_VT used, mV·µm (the kit's at this finger with ``-device``)
   * - ``area``
     - Area the relation asks for, µm²
   * - ``drawn``
     - fingers × w × l, µm², at least ``area``
   * - ``sigma``
     - Predicted pair offset of the drawn device, mV, at most the target

The drawn limits are a finger width of 0.42 to 100 µm and a length of 0.15 to
20 µm. The lower limits are the kit's minimum for nfet_01v8, and the upper
ones the package's own, inside the model's bins (20.2 µm in length). Where the
relation asks for a narrower finger than 0.42 µm, 0.42 µm is returned. A
finger that would need to be wider than 100 µm is refused, and more fingers
are then needed.

The pre-amplifier quad as drawn, four fingers of 8.4 × 0.48 µm (16.1 µm²),
gives 1.339 mV for each pair (``mismatch::sigma -device nfet_01v8 -overdrive
0.2 -width 8.4 -length 0.48 -fingers 4``). A pair offset of 1.0 mV at
L = 0.48 µm with four fingers (``mismatch::size -device nfet_01v8 -sigma 1.0
-overdrive 0.2 -length 0.48 -fingers 4``) gives fingers of 14.530 µm, with
27.90 µm² drawn for each device and a predicted σ of 0.9998 mV at
A_VT = 5.281 mV·µm. With eight fingers it gives 7.605 µm. With the bare
4.746 mV·µm it would give 11.735 µm, which the kit's coefficient puts at
1.119 mV.

4 Characterisation
------------------

benches/characterise/avt.tcl measures A_VT from the kit's mismatch models.
It writes one deck from benches/characterise/avt.sp for each finger size,
with ``.lib ... tt_mm``, a fixed ``.options seed`` and a number of pairs.
Each side of a pair is its fingers in parallel, held at 10 µA and
Vds = 0.9 V by a high-gain loop on its gate, so the two gate voltages differ
by the threshold difference alone. The decks run with OMP_NUM_THREADS=1, at
most one for each core.

Every model instance draws its own AGAUSS value when the netlist is parsed,
so one run holds all the samples of a size. The seed is fixed with
``.options seed`` in the netlist, because without it ngspice-45 gave other
values on every run. Within one
session ``setseed`` followed by ``mc_source`` re-reads the netlist with new
values, but a ``.options seed`` line in the netlist is applied again on that
re-read and returns the same values.

The fitted coefficient of a size is the sample standard deviation of the gate
differences times √(fingers × W × L). ``tclsh benches/characterise/avt.tcl``
wrote lib/mismatch/avt_nfet_01v8.tcl, from which the table below is copied
(200 pairs a size, ngspice-45, tt_mm at 27 °C). The error is one standard
error of the fit, and the last column is ``mismatch::kit_avt``.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 14 16 14 14

   * - Finger (W × L)
     - Fingers
     - Seed
     - σ
     - Fitted A_VT
     - Error
     - Kit A_VT
   * - 8.4 × 0.48 µm
     - 4
     - 11
     - 1.4518 mV
     - 5.830 mV·µm
     - 0.292
     - 5.378
   * - 14.53 × 0.48 µm
     - 4
     - 12
     - 1.0148 mV
     - 5.360 mV·µm
     - 0.269
     - 5.281
   * - 2.0 × 0.5 µm
     - 2
     - 13
     - 4.1135 mV
     - 5.817 mV·µm
     - 0.292
     - 6.099
   * - 4.0 × 0.3 µm
     - 2
     - 14
     - 3.9471 mV
     - 6.115 mV·µm
     - 0.307
     - 6.139
   * - 1.0 × 0.5 µm
     - 2
     - 15
     - 7.3207 mV
     - 7.321 mV·µm
     - 0.367
     - 7.146
   * - 1.0 × 0.15 µm
     - 1
     - 16
     - 28.1688 mV
     - 10.910 mV·µm
     - 0.547
     - 11.181
   * - 8.0 × 2.0 µm
     - 4
     - 17
     - 0.6215 mV
     - 4.972 mV·µm
     - 0.249
     - 4.851

Every fitted value lies within 1.6 standard errors of the kit's, and the
fingers of one device average as independent draws. The sizing code
therefore carries the kit's multiplier (``-device nfet_01v8``) and uses the
table as its check. A fitted value from 200 samples still carries about 5 %
of sampling error, which is 10 % in area. A run of the 2.0 × 0.5 µm deck
with seed 13 gave a mean gate difference of 0.35 mV against a standard
error of 0.29 mV, so the bench adds no systematic offset.

Cost grows with the number of model instances rather than the analysis. The
run of ``tclsh benches/characterise/avt.tcl`` on 8 cores that wrote the
committed table took 85.5 s of wall time and 4 min 46 s of processor time,
with other jobs sharing the machine. Its decks took between 20.8 s (200
single fingers) and 85.2 s (1600 fingers) each, with seven running together,
and 400 s in all, so 2 cores would need about 200 s. Two earlier runs took
80.8 s each and wrote the same figures.

5 Errors
--------

Every argument is checked before any figure is computed. The errors below are
raised, each prefixed with the name of the procedure.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Error
     - Condition
   * - coefficient -avt is missing
     - ``-avt`` or ``-abeta`` not given and no ``-device``.
   * - coefficient -avt -0.001 must not be negative
     - A coefficient below 0.
   * - '5mV' is not a number
     - A value that is not a finite decimal number, including NaN, Inf and
       hexadecimal.
   * - target -sigma 0 must be positive
     - A target or overdrive of 0 or less.
   * - give -device or the coefficients -avt and -abeta, not both
     - Both kinds of coefficient given.
   * - no mismatch data for device
     - A device other than nfet_01v8.
   * - give exactly one of -length and -width
     - Neither or both dimensions held.
   * - off the 5 nm grid
     - A held dimension off the grid.
   * - outside 0.15 to 20.0 um
     - A held dimension outside the drawn limits of section 3.
   * - needs a finger width past 100.0 um; use more fingers
     - No finger within the limits meets the target.
   * - unknown option, options come in pairs, not a whole number
     - A misspelt option, an odd argument list or a finger count below 1.

6 Tests
-------

tests/mismatch.test holds the package's own tests, run by ``make unit``
through tests/all.tcl. They refuse a missing, negative and non-numeric
coefficient and a zero, negative or garbled target and overdrive, and take
the values just inside each limit (a coefficient of 0, a target of
0.001 mV, lengths of 0.15 and 20.0 µm, widths of 0.42 and 100.0 µm). They
check the area scaling, the β term at two overdrives, the grid step in both
held dimensions, the 100 µm finger refused at 1.414213 mV and taken at
1.414214 mV, and the 0.42 µm floor from both sides. The kit's multiplier is
checked against the hand product, and every row of the fitted table against
``mismatch::kit_avt`` within three standard errors, which a bare 4.746 mV·µm
would miss at five of the seven sizes. The bench's log reader must fail on a
missing, garbled or erroneous gate voltage (tests/cases/avt_*.txt).

The last test runs a fresh Monte Carlo of 40 pairs of four 8.4 × 0.48 µm
fingers (seed 97) and holds the measured σ to within 35 % of
``mismatch::sigma``. Forty samples carry about 11 % of sampling error, and a
coefficient off by a factor of 2 misses by 50 % or more. That run measured
1.137 mV against the predicted 1.339 mV, a ratio of 0.85. The last run of
``tclsh tests/all.tcl`` on this revision gave 197 passed and 0 failed, with
mismatch.test at 42 passed in 10.0 s. Held to two cores with
``taskset -c 0,1`` on a machine loaded by other jobs, mismatch.test took
10.0 s, nearly all of it the one ngspice run of the Monte Carlo.
