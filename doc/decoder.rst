..
   ------------------------------------------------------------------------
   decoder.rst                       thermometer-to-binary decoder datasheet
   ------------------------------------------------------------------------

Thermometer-to-binary decoder
=============================

1 Design
--------

The decoder turns the 31 slice outputs of the 5-bit flash converter into
the binary code B4 to B0. It is a behavioural model for benches,
models/decoder.spice, built only from ngspice's XSPICE digital primitives,
and it has no layout.

Each input T1 to T31 passes an adc_bridge whose threshold is VDD / 2. The
threshold is taken from the global parameter ``vdd``, so every bench that
includes the model must define it. A three-input majority vote (a d_lut)
gives C\ :sub:`k` = MAJ(T\ :sub:`k−1`, T\ :sub:`k`, T\ :sub:`k+1`) for k = 1
to 31, with T0 held high by a d_pullup and T32 held low by a d_pulldown. A
d_and with one inverted input then marks the edge, H\ :sub:`k` =
C\ :sub:`k` AND NOT C\ :sub:`k+1` for k = 0 to 31, with C0 high and C32
low. Output bit j is the OR (a d_or of 16 inputs) of every H\ :sub:`k`
whose index k has bit j set, and dac_bridge outputs drive B4 to B0 between
0 V and VDD. The two ends of the thermometer use the same gates as every
other position, with the constants on their outer inputs.

2 Ports
-------

The ports are listed below in the order of the subcircuit ``decoder``. The
model has no supply port.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - T1 to T31
     - input
     - thermometer code, high above VDD / 2, T1 from the lowest threshold
   * - B4 to B0
     - output
     - binary code, 0 V or VDD, B4 the most significant bit

3 Bubbles
---------

A clean thermometer code of value n has T1 to Tn high and the others low,
and the decoder gives n. The vote removes a single bubble, a 0 inside the
ones or a 1 inside the zeros whose two neighbours are correct. A bubble one
bit from the edge leaves the ones, a 0, a 1 and then the zeros. Such a
split lies one bit from two codes that are two apart, and the vote gives the
code between them.

Where the vote cannot correct the code, as with two wrong bits side by side
or two bubbles with one good bit between them, the output is the bitwise OR
of the indices k of every H\ :sub:`k` that is high. The examples below are
among the tests' own cases, with T13 to T31 low.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - T1 to T12
     - Code
     - Reading
   * - 111011000000
     - 6
     - single bubble at T4
   * - 110100000000
     - 3
     - split between 2 and 4
   * - 110011100000
     - 7
     - edges at 2 and 7, 2 OR 7
   * - 111100111000
     - 13
     - edges at 4 and 9, 4 OR 9

4 Timing
--------

Every stage delays rising and falling edges alike, so a change of T reaches
each B output that changes after the same total. The delays below are those
of the models in models/decoder.spice. They are kept to a few picoseconds
because ngspice's default of 1 ns a gate would hide the timing of the
slices' decisions in a flash bench.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Stage
     - Model
     - Delay (ps)
   * - input
     - adc_bridge
     - 2
   * - majority
     - d_lut
     - 3
   * - one-hot
     - d_and
     - 2
   * - encoder
     - d_or
     - 3
   * - output
     - dac_bridge, half of its 2 ps ramp
     - 1
   * - total, T to B at VDD / 2
     -
     - 11

In the run of tests/decoder.test on this revision, the 23 output edges of
the codes 15, 16, 15, 0, 1, 0, 31, 30 and 31 in turn came 11.01 to 11.03 ps
after their input.

A bench that runs several transient analyses in one ngspice run must give
``reset`` before each of them. Without it the event nodes keep their values
from the end of one analysis into the operating point of the next, and a
code set by dc inputs is not decoded again. The test runs-repeated decodes
the codes 16, 1, 31 and 0 in four analyses with a reset before each. Without
the resets the same deck decoded 16, 0, 0 and 0.

5 Tests
-------

tests/decoder.test drives the model with every vector of
tests/cases/decoder_vectors.txt in one ngspice run. Each vector is held for
50 ps with edges of 1 ps, and B4 to B0 are read at nine tenths of its
period. The vector file is written by tests/cases/decoder_vectors.tcl, and
the test checks that it is current.

The expected codes are computed apart from the model. A clean code or a
single bubble must give the code whose thermometer vector is at most one bit
away, and a vector that lies that near two codes is refused. A split must
give the code between its two. A double bubble must give the OR rule of
section 3, computed in plain Tcl from the vote and the falling edges.

Each group is a named test. Its vectors are listed below with the counts
that decoder.test prints when tests/all.tcl runs it on this revision.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 60

   * - Test
     - Kind
     - Vectors
     - Content
   * - codes-clean
     - clean
     - 32
     - every code 0 to 31
   * - codes-bubble0
     - bubble0
     - 435
     - a 0 inside the ones, at every position of every code
   * - codes-bubble1
     - bubble1
     - 435
     - a 1 inside the zeros, at every position of every code
   * - codes-split
     - split
     - 30
     - a bubble one bit from the edge, read as n, each standing for a 0 in
       code n + 1 and a 1 in code n − 1
   * - codes-double
     - double
     - 1652
     - two 0 or two 1 side by side, two bubbles with one good bit between
       them, one bubble on each side of the edge
   * - codes-zeros
     - zeros
     - 1
     - every input low
   * - codes-ones
     - ones
     - 1
     - every input high

Every vector above drives each input rail to rail, so none of them places
the bridges' input threshold. The test threshold-near holds T1 to T15 high
and steps T16 between 0, VDD / 2 − 20 mV, VDD / 2 + 20 mV and VDD, so that
each level near the threshold is reached once from below and once from
above. The level 20 mV below must read code 15 and the level 20 mV above
code 16, which differ in every output bit. On copies of the model with
``in_low = {vdd / 3}``, with both thresholds at VDD / 3, or with
``in_high = {2 * vdd / 3}``, threshold-near fails and the other 28 tests
pass.

The test also checks that the timing comment of the model agrees with its
models and that a change of T reaches B after the stated total. Its reader,
its expectations and its handling of a failed ngspice run are tested on
cases of their own.
