* decoder model
* ------------------------------------------------------------------------
* decoder.spice                     thermometer-to-binary decoder
* ------------------------------------------------------------------------

.subckt decoder
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ B4 B3 B2 B1 B0

* ---------------------------------------------------------------- input

* The threshold is VDD / 2 of the global parameter vdd, which every
* testbench must define.
ain [T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+    T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31]
+   [d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+    d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31] sense
.model sense adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2}
+                       rise_delay = 2p fall_delay = 2p)

* ends of the thermometer, T0 and C0 high, T32 and C32 low
ahigh  high  pullup
alow   low   pulldown
.model pullup   d_pullup
.model pulldown d_pulldown

* ---------------------------------------------------------------- majority

* The table is high where two or more of the three inputs are high.
av1    [high d1 d2]       c1   vote
av2    [d1 d2 d3]         c2   vote
av3    [d2 d3 d4]         c3   vote
av4    [d3 d4 d5]         c4   vote
av5    [d4 d5 d6]         c5   vote
av6    [d5 d6 d7]         c6   vote
av7    [d6 d7 d8]         c7   vote
av8    [d7 d8 d9]         c8   vote
av9    [d8 d9 d10]        c9   vote
av10   [d9 d10 d11]       c10  vote
av11   [d10 d11 d12]      c11  vote
av12   [d11 d12 d13]      c12  vote
av13   [d12 d13 d14]      c13  vote
av14   [d13 d14 d15]      c14  vote
av15   [d14 d15 d16]      c15  vote
av16   [d15 d16 d17]      c16  vote
av17   [d16 d17 d18]      c17  vote
av18   [d17 d18 d19]      c18  vote
av19   [d18 d19 d20]      c19  vote
av20   [d19 d20 d21]      c20  vote
av21   [d20 d21 d22]      c21  vote
av22   [d21 d22 d23]      c22  vote
av23   [d22 d23 d24]      c23  vote
av24   [d23 d24 d25]      c24  vote
av25   [d24 d25 d26]      c25  vote
av26   [d25 d26 d27]      c26  vote
av27   [d26 d27 d28]      c27  vote
av28   [d27 d28 d29]      c28  vote
av29   [d28 d29 d30]      c29  vote
av30   [d29 d30 d31]      c30  vote
av31   [d30 d31 low]      c31  vote
.model vote d_lut(table_values = "00010111" rise_delay = 3p fall_delay = 3p)

* ---------------------------------------------------------------- one-hot

ah0    [high ~c1]     h0   edge
ah1    [c1 ~c2]       h1   edge
ah2    [c2 ~c3]       h2   edge
ah3    [c3 ~c4]       h3   edge
ah4    [c4 ~c5]       h4   edge
ah5    [c5 ~c6]       h5   edge
ah6    [c6 ~c7]       h6   edge
ah7    [c7 ~c8]       h7   edge
ah8    [c8 ~c9]       h8   edge
ah9    [c9 ~c10]      h9   edge
ah10   [c10 ~c11]     h10  edge
ah11   [c11 ~c12]     h11  edge
ah12   [c12 ~c13]     h12  edge
ah13   [c13 ~c14]     h13  edge
ah14   [c14 ~c15]     h14  edge
ah15   [c15 ~c16]     h15  edge
ah16   [c16 ~c17]     h16  edge
ah17   [c17 ~c18]     h17  edge
ah18   [c18 ~c19]     h18  edge
ah19   [c19 ~c20]     h19  edge
ah20   [c20 ~c21]     h20  edge
ah21   [c21 ~c22]     h21  edge
ah22   [c22 ~c23]     h22  edge
ah23   [c23 ~c24]     h23  edge
ah24   [c24 ~c25]     h24  edge
ah25   [c25 ~c26]     h25  edge
ah26   [c26 ~c27]     h26  edge
ah27   [c27 ~c28]     h27  edge
ah28   [c28 ~c29]     h28  edge
ah29   [c29 ~c30]     h29  edge
ah30   [c30 ~c31]     h30  edge
ah31   [c31 ~low]     h31  edge
.model edge d_and(rise_delay = 2p fall_delay = 2p)

* ---------------------------------------------------------------- encoder

* The vote removes any single bubble.  Where it leaves more than one edge,
* the output is the bitwise OR of the indices k of every h(k) that is high.
ab4 [h16 h17 h18 h19 h20 h21 h22 h23
+    h24 h25 h26 h27 h28 h29 h30 h31] q4 encode
ab3 [h8 h9 h10 h11 h12 h13 h14 h15
+    h24 h25 h26 h27 h28 h29 h30 h31] q3 encode
ab2 [h4 h5 h6 h7 h12 h13 h14 h15
+    h20 h21 h22 h23 h28 h29 h30 h31] q2 encode
ab1 [h2 h3 h6 h7 h10 h11 h14 h15
+    h18 h19 h22 h23 h26 h27 h30 h31] q1 encode
ab0 [h1 h3 h5 h7 h9 h11 h13 h15
+    h17 h19 h21 h23 h25 h27 h29 h31] q0 encode
.model encode d_or(rise_delay = 3p fall_delay = 3p)

* ---------------------------------------------------------------- output

aout [q4 q3 q2 q1 q0] [B4 B3 B2 B1 B0] drive
.model drive dac_bridge(out_low = 0 out_high = {vdd} t_rise = 2p t_fall = 2p)

* ---------------------------------------------------------------- timing

* Both edges of every stage take the same delay, which adds up to the
* total from a T input crossing VDD / 2 to a B output crossing VDD / 2.
*
*   stage      model    delay
*   input      sense    2 ps
*   majority   vote     3 ps
*   one-hot    edge     2 ps
*   encoder    encode   3 ps
*   output     drive    1 ps    half of its 2 ps ramp
*   total               11 ps

.ends decoder
