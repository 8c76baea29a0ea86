* flash testbench
* ------------------------------------------------------------------------
* flash.sp                          5-bit flash crossings and linearity
* ------------------------------------------------------------------------

.param period  = {1 / 60e6}
.param vcm     = 1.1
.param lsb     = 0.028125
.param delta   = 2m
.param vrefn   = 0.875
.param vrefp   = 1.325

* CLK rises at tfirst; the code is read 0.5 ns before its falling edge,
* at the end of the high phase, since a slice may take up to 3 ns.
.param tfirst  = 1n
.param tfall   = {tfirst + period / 2}
.param tread   = {tfall + 50p - 0.5n}

* Studies outside sign-off.  every = 1 confirms every transition on the
* clock, in the Monte Carlo runs too, and adds a sweep in quarter-LSB
* steps.  history = k evaluates transition k after a full-scale cycle of
* either sign.
.param every   = 0
.param history = 0

Xflash vdd 0 inp inn vrefp vrefn ibias clk
+ t1  t2  t3  t4  t5  t6  t7  t8  t9  t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ flash_5bit

Xdecoder
+ t1  t2  t3  t4  t5  t6  t7  t8  t9  t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ b4 b3 b2 b1 b0 decoder

* ---------------------------------------------------------------- supplies
Vdd    vdd   0 {vdd}
Vrefn  vrefn 0 {vrefn}
Vrefp  vrefp 0 {vrefp}
Ibias  0 ibias 10u

* ---------------------------------------------------------------- stimulus
Vclk  clk  0 pulse(0 {vdd} {tfirst} 100p 100p {period / 2 - 100p} {period})
Vcm   cm   0 {vcm}
Vin   vin  vstep 0
Vstep vstep 0 dc 0 pulse(0 0 1 100p 100p 1 2)
Einp  inp  cm vin 0 0.5
Einn  inn  cm vin 0 -0.5

* The output latches hold their last decision while CLK is low, and at dc
* they have no unique state: the operating point finds them balanced at
* VDD / 2, on the decoder's threshold.  Every evaluation therefore starts
* with every output low, as after a code of 0, so a slice must set its
* output to be read high.
.ic v(t1)=0  v(t2)=0  v(t3)=0  v(t4)=0  v(t5)=0  v(t6)=0  v(t7)=0  v(t8)=0
+   v(t9)=0  v(t10)=0 v(t11)=0 v(t12)=0 v(t13)=0 v(t14)=0 v(t15)=0 v(t16)=0
+   v(t17)=0 v(t18)=0 v(t19)=0 v(t20)=0 v(t21)=0 v(t22)=0 v(t23)=0 v(t24)=0
+   v(t25)=0 v(t26)=0 v(t27)=0 v(t28)=0 v(t29)=0 v(t30)=0 v(t31)=0

* each output drives a gate of the decoder
Cload1  t1  0 10f
Cload2  t2  0 10f
Cload3  t3  0 10f
Cload4  t4  0 10f
Cload5  t5  0 10f
Cload6  t6  0 10f
Cload7  t7  0 10f
Cload8  t8  0 10f
Cload9  t9  0 10f
Cload10 t10 0 10f
Cload11 t11 0 10f
Cload12 t12 0 10f
Cload13 t13 0 10f
Cload14 t14 0 10f
Cload15 t15 0 10f
Cload16 t16 0 10f
Cload17 t17 0 10f
Cload18 t18 0 10f
Cload19 t19 0 10f
Cload20 t20 0 10f
Cload21 t21 0 10f
Cload22 t22 0 10f
Cload23 t23 0 10f
Cload24 t24 0 10f
Cload25 t25 0 10f
Cload26 t26 0 10f
Cload27 t27 0 10f
Cload28 t28 0 10f
Cload29 t29 0 10f
Cload30 t30 0 10f
Cload31 t31 0 10f

* values read by the control block; their nodes are named apart from its
* vectors
Vmismatch mark_mismatch 0 {MC_MM_SWITCH}
Vlsb      mark_lsb      0 {lsb}
Vdelta    mark_delta    0 {delta}
Vtread    mark_tread    0 {tread}
Vtfall    mark_tfall    0 {tfall}
Vperiod   mark_period   0 {period}
Vevery    mark_every    0 {every}
Vhistory  mark_history  0 {history}

* ---------------------------------------------------------------- measure
* The latch regenerates from a few millivolts, as in the slice bench.
* The reset operating point has no unique solution at the output latches,
* and gmin stepping took 400 iterations where source stepping took 146,
* so the operating point goes straight to source stepping.
.options reltol=1e-4 noopiter gminsteps=0

.control
set noaskquit

* The decoder's bridges would cut trtol from 7 to 1 for the whole circuit,
* which took 54 % more transient iterations for the same decisions.
set xtrtol=7

* Values that outlive an analysis are kept in the const plot, as in the
* slice bench; comparisons are written gt because > is a redirection.
setplot const
foreach name mismatch supply half lsb delta bound resolution tread tfall period every history passes pass dcstep bad count c step worst g kd ki w lo hi dlo dhi next level d code moved evaluations replaced shifted ends kick base deviation s f q
  let $name = 0
end
foreach name hk hl full wide fine trise tend reset_kick side prior stage jump want_code same_mv other_mv shift_mv residue_mv reset_kick_mv
  let $name = 0
end
foreach name sweep out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31
  let $name = 0
end
let cross   = vector(31) * 0
let found   = vector(31) * 0
let quarter = vector(31) * 0
let final   = vector(31) * 0
let clocked = vector(31) * 0
let want    = vector(31) * 0
let confirm = vector(31) * 0
let bisected = vector(31) * 0

* Static crossings.  With CLK low the input is swept over +-17 LSB in
* one-LSB steps, and DP - DN of every slice must rise through zero exactly
* once; the crossing is interpolated between the two points about it.
* The every study sweeps once more, in quarter-LSB steps.
let passes = 1
let pass = 1
while pass le passes
  let dcstep = pass eq 1 ? 0.028125 : 0.00703125
  dc vin -0.478125 0.478125 $&dcstep
  if pass eq 1
    let const.mismatch = v(mark_mismatch)[0]
    let const.supply = v(vdd)[0]
    let const.lsb = v(mark_lsb)[0]
    let const.delta = v(mark_delta)[0]
    let const.tread = v(mark_tread)[0]
    let const.tfall = v(mark_tfall)[0]
    let const.period = v(mark_period)[0]
    let const.every = v(mark_every)[0]
    let const.history = v(mark_history)[0]
  end
  let const.sweep = v(vin)

  * Each slice's output is named in full, as sign-off renames the inner
  * nets of an extracted tile only where a probe is written out.  The
  * outputs are copied to the small const plot and the sweep's plot is
  * dropped before the crossings are searched, because every vector that
  * a control line names is looked up in the current plot, which holds
  * every node of the tile.
  let const.out1 = v(xflash.x1.dp) - v(xflash.x1.dn)
  let const.out2 = v(xflash.x2.dp) - v(xflash.x2.dn)
  let const.out3 = v(xflash.x3.dp) - v(xflash.x3.dn)
  let const.out4 = v(xflash.x4.dp) - v(xflash.x4.dn)
  let const.out5 = v(xflash.x5.dp) - v(xflash.x5.dn)
  let const.out6 = v(xflash.x6.dp) - v(xflash.x6.dn)
  let const.out7 = v(xflash.x7.dp) - v(xflash.x7.dn)
  let const.out8 = v(xflash.x8.dp) - v(xflash.x8.dn)
  let const.out9 = v(xflash.x9.dp) - v(xflash.x9.dn)
  let const.out10 = v(xflash.x10.dp) - v(xflash.x10.dn)
  let const.out11 = v(xflash.x11.dp) - v(xflash.x11.dn)
  let const.out12 = v(xflash.x12.dp) - v(xflash.x12.dn)
  let const.out13 = v(xflash.x13.dp) - v(xflash.x13.dn)
  let const.out14 = v(xflash.x14.dp) - v(xflash.x14.dn)
  let const.out15 = v(xflash.x15.dp) - v(xflash.x15.dn)
  let const.out16 = v(xflash.x16.dp) - v(xflash.x16.dn)
  let const.out17 = v(xflash.x17.dp) - v(xflash.x17.dn)
  let const.out18 = v(xflash.x18.dp) - v(xflash.x18.dn)
  let const.out19 = v(xflash.x19.dp) - v(xflash.x19.dn)
  let const.out20 = v(xflash.x20.dp) - v(xflash.x20.dn)
  let const.out21 = v(xflash.x21.dp) - v(xflash.x21.dn)
  let const.out22 = v(xflash.x22.dp) - v(xflash.x22.dn)
  let const.out23 = v(xflash.x23.dp) - v(xflash.x23.dn)
  let const.out24 = v(xflash.x24.dp) - v(xflash.x24.dn)
  let const.out25 = v(xflash.x25.dp) - v(xflash.x25.dn)
  let const.out26 = v(xflash.x26.dp) - v(xflash.x26.dn)
  let const.out27 = v(xflash.x27.dp) - v(xflash.x27.dn)
  let const.out28 = v(xflash.x28.dp) - v(xflash.x28.dn)
  let const.out29 = v(xflash.x29.dp) - v(xflash.x29.dn)
  let const.out30 = v(xflash.x30.dp) - v(xflash.x30.dn)
  let const.out31 = v(xflash.x31.dp) - v(xflash.x31.dn)
  destroy all
  setplot const
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let y = out$k
    let const.count = 0
    let i = 0
    while i lt length(y) - 1
      if (y[i] gt 0) ne (y[i + 1] gt 0)
        let const.count = const.count + 1
        let const.found[$k - 1] = sweep[i] - y[i] * (sweep[i + 1] - sweep[i]) / (y[i + 1] - y[i])
        if y[i + 1] lt y[i]
          echo "crossing: DP - DN of slice $k falls through zero"
          let const.bad = 1
        end
      end
      let i = i + 1
    end
    if const.count ne 1
      let n = const.count
      echo "crossing: DP - DN of slice $k crosses zero $&n times over the sweep"
      let const.bad = 1
    end
  end
  if pass eq 1
    let cross = found
    let passes = every gt 0.5 ? 2 : 1
  else
    let quarter = found
  end
  let pass = pass + 1
end
let half = supply / 2
let bound = lsb
let resolution = 0.25e-3
let i = 0
while (i lt 30) and (bad eq 0)
  if cross[i + 1] le cross[i]
    let n = i + 1
    echo "crossing: the crossings of slice $&n and the one above are out of order"
    let bad = 1
  end
  let i = i + 1
end

* The transitions that decide the figures: T1 and T31, the two about the
* code of largest |DNL| and the one of largest |INL|, from the static
* crossings.  A tie goes to the lower transition.
if bad eq 0
  let step = (cross[30] - cross[0]) / 30
  let worst = -1
  let i = 0
  while i lt 30
    let g = abs((cross[i + 1] - cross[i]) / step - 1)
    if g gt worst
      let worst = g
      let kd = i + 1
    end
    let i = i + 1
  end
  let worst = -1
  let i = 0
  while i lt 31
    let g = abs((cross[i] - cross[0]) / step - i)
    if g gt worst
      let worst = g
      let ki = i + 1
    end
    let i = i + 1
  end
  let want[0] = 1
  let want[30] = 1
  let want[kd - 1] = 1
  let want[kd] = 1
  let want[ki - 1] = 1
end
let final = cross
let clocked = cross
let confirm = every gt 0.5 ? vector(31) * 0 + 1 : want

* Clocked confirmation, without mismatch only.  Each evaluation starts
* from the reset operating point at its input level and reads the
* decoded code at tread.  The decoder's event nodes would keep their
* values from one analysis into the next one's operating point, so every
* evaluation begins with a reset.  Transition k must give code k - 1 at c - delta
* and k at c + delta.  Where an end does not confirm, the bracket moves
* out by 2 delta at a time, never past one LSB from c, and is then
* bisected to 0.25 mV; its middle replaces c.  next selects the low end
* (0), the high end (1) or the middle (2), and 3 ends the search.  The
* every study confirms every transition, and only the deciding ones
* replace their crossings in the sign-off's figures.
if (mismatch lt 0.5) or (every gt 0.5)
  if bad eq 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let w = confirm[$k - 1]
      if w gt 0.5
        let c = cross[$k - 1]
        let lo = c - delta
        let hi = c + delta
        let dlo = -1
        let dhi = -1
        let moved = 0
        let next = bad gt 0.5 ? 3 : 0
        while next lt 3
          if next eq 0
            let level = lo
          end
          if next eq 1
            let level = hi
          end
          if next eq 2
            let level = (lo + hi) / 2
          end
          reset
          alter vin dc = $&level
          tran 100p $&tread 0 1n
          let last = length(time) - 1
          let const.code = 16 * (v(b4)[last] gt half) + 8 * (v(b3)[last] gt half) + 4 * (v(b2)[last] gt half) + 2 * (v(b1)[last] gt half) + (v(b0)[last] gt half)

          * kick, the largest deviation of any tap from its value at the
          * operating point
          foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
            let const.base = v(xflash.tap$j)[0]
            let const.deviation = vecmax(abs(v(xflash.tap$j) - $&const.base))
            if const.deviation gt const.kick
              let const.kick = const.deviation
            end
          end
          destroy all
          setplot const
          let evaluations = evaluations + 1

          let d = code eq $k ? 1 : 0
          if (code ne $k) and (code ne $k - 1)
            echo "transition $k at $&level V: code $&code, neither $k nor the one below"
            let bad = 1
            let next = 3
          end
          if next eq 0
            let dlo = d
          end
          if next eq 1
            let dhi = d
          end
          if next eq 2
            if d gt 0.5
              let hi = level
            else
              let lo = level
            end
          end

          * the next evaluation
          if next lt 3
            if dlo lt 0
              let next = 0
            else
              if dhi lt 0
                let next = 1
              else
                if dlo gt dhi
                  echo "transition $k: the decision has the wrong sense"
                  let bad = 1
                  let next = 3
                end
                if dlo lt dhi
                  let next = ((moved gt 0.5) and (hi - lo gt resolution + 1e-9)) ? 2 : 3
                end
                if dlo eq dhi
                  let moved = 1
                  if dlo gt 0.5
                    if lo le c - bound + 1e-9
                      echo "transition $k: code $k down to one LSB below the static crossing"
                      let bad = 1
                      let next = 3
                    else
                      let hi = lo
                      let lo = lo - 2 * delta
                      let lo = lo lt c - bound ? c - bound : lo
                      let dlo = -1
                      let next = 0
                    end
                  else
                    if hi ge c + bound - 1e-9
                      echo "transition $k: code $k - 1 up to one LSB above the static crossing"
                      let bad = 1
                      let next = 3
                    else
                      let lo = hi
                      let hi = hi + 2 * delta
                      let hi = hi gt c + bound ? c + bound : hi
                      let dhi = -1
                      let next = 1
                    end
                  end
                end
              end
            end
          end
        end
        if moved gt 0.5
          let clocked[$k - 1] = (lo + hi) / 2
          let bisected[$k - 1] = 1
          let shifted = shifted + 1
          if (want[$k - 1] gt 0.5) and (mismatch lt 0.5)
            let final[$k - 1] = (lo + hi) / 2
            let replaced = replaced + 1
          end
        else
          if ($k eq 1) or ($k eq 31)
            let ends = ends + 1
          end
        end
      end
    end
  end
end

* History, without mismatch.  Each evaluation runs two clock periods:
* the input sits at full scale of one sign for the first decision and
* steps to its level at the falling CLK edge.  The level where the second
* code turns from k - 1 to k is bisected within c +-8 mV to 1/256 mV,
* after a cycle of the transition's own sign (side 0) and after one of
* the other sign (side 1).  The first evaluation of each side holds the
* input at full scale through both periods, must give code 0 or 31, and
* gives the largest tap deviation from the operating point between the
* falling and the next rising CLK edge.  The evaluation at c records
* TAP k - TAP 32-k at that rising edge.  k is rounded, since its marker
* is a node voltage.
if (history gt 0.5) and (mismatch lt 0.5) and (bad eq 0)
  let hk = floor(history + 0.5)
  let hl = 32 - hk
  let c = cross[hk - 1]
  let full = 16 * lsb
  let wide = 8e-3
  let fine = 1e-3 / 256
  let trise = tfall + period / 2
  let tend = tread + period
  let threshold = vector(2) * 0
  let residue = vector(2) * 0
  let reset_kick = 0
  let side = 0
  while (side lt 2) and (bad eq 0)
    let prior = ((side eq 0) eq (c gt 0)) ? full : -full
    let lo = c - wide
    let hi = c + wide
    let stage = 0
    while (stage lt 3) or (hi - lo gt fine + 1e-12)
      if stage eq 0
        let level = prior
      end
      if stage eq 1
        let level = lo
      end
      if stage eq 2
        let level = hi
      end
      if stage gt 2
        let level = (lo + hi) / 2
      end
      let jump = prior - level
      reset
      alter vin dc = $&level
      alter @vstep[pulse] = [ $&jump 0 $&tfall 1e-10 1e-10 1 2 ]
      tran 100p $&tend 0 1n
      let last = length(time) - 1
      let const.code = 16 * (v(b4)[last] gt half) + 8 * (v(b3)[last] gt half) + 4 * (v(b2)[last] gt half) + 2 * (v(b1)[last] gt half) + (v(b0)[last] gt half)
      if const.stage eq 0
        foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
          let const.base = v(xflash.tap$j)[0]
          let const.deviation = vecmax(abs(v(xflash.tap$j) - $&const.base) * (time ge $&const.tfall) * (time lt $&const.trise))
          if const.deviation gt const.reset_kick
            let const.reset_kick = const.deviation
          end
        end
      end
      if const.stage eq 3
        meas tran residue_upper find v(xflash.tap$&const.hk) at=$&const.trise
        meas tran residue_lower find v(xflash.tap$&const.hl) at=$&const.trise
        let const.residue[$&const.side] = residue_upper - residue_lower
      end
      destroy all
      setplot const
      let evaluations = evaluations + 1

      let want_code = hk
      if stage eq 0
        let want_code = prior gt 0 ? 31 : 0
      end
      if stage eq 1
        let want_code = hk - 1
      end
      if (stage gt 2) and (code eq hk)
        let hi = level
      end
      if (stage gt 2) and (code eq hk - 1)
        let lo = level
      end
      if (stage gt 2) and (code ne hk) and (code ne hk - 1)
        let bad = 1
      end
      if (stage lt 3) and (code ne want_code)
        let bad = 1
      end
      if bad gt 0.5
        echo "history: transition $&hk after a cycle at $&prior V: code $&code at $&level V"
      end
      let stage = bad gt 0.5 ? 99 : stage + 1
      if stage gt 98
        let lo = hi
      end
    end
    let threshold[side] = (lo + hi) / 2
    let side = side + 1
  end
  if bad eq 0
    let same_mv = 1000 * (threshold[0] - c)
    let other_mv = 1000 * (threshold[1] - c)
    let shift_mv = 1000 * (threshold[1] - threshold[0])
    let residue_mv = 1000 * (residue[1] - residue[0])
    let reset_kick_mv = 1000 * reset_kick
    echo "history_same_mv = $&same_mv"
    echo "history_other_mv = $&other_mv"
    echo "history_shift_mv = $&shift_mv"
    echo "history_residue_mv = $&residue_mv"
    echo "reset_kick_mv = $&reset_kick_mv"
  end
end

* figures; the linearity is computed from crossings.txt after the run
if bad eq 0
  echo "mismatch $&mismatch" > crossings.txt
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let s = 1000 * cross[$k - 1]
    let f = 1000 * final[$k - 1]
    let w = mismatch gt 0.5 ? 0 : want[$k - 1]
    echo "$k $&s $&f $&w" >> crossings.txt
  end
  if every gt 0.5
    echo "mismatch $&mismatch" > clocked.txt
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let s = 1000 * cross[$k - 1]
      let q = passes gt 1.5 ? 1000 * quarter[$k - 1] : s
      let f = 1000 * clocked[$k - 1]
      let w = bisected[$k - 1]
      echo "$k $&s $&q $&f $&w" >> clocked.txt
    end
    echo "shifted = $&shifted"
  end
  if (mismatch lt 0.5) or (every gt 0.5)
    let kick_mv = 1000 * kick
    echo "evaluations = $&evaluations"
    echo "kick_mv = $&kick_mv"
  end
  if mismatch lt 0.5
    echo "replaced = $&replaced"
    echo "ends_confirmed = $&ends"
  end
end
.endc
.end
