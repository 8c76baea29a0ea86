* comparator slice testbench
* ------------------------------------------------------------------------
* slice.sp                          comparator slice characterisation
* ------------------------------------------------------------------------

.param tap     = 16
.param period  = {1 / 60e6}
.param vcm     = 1.1
.param lsb     = 0.028125
.param over    = 1m
.param vrefn   = 0.875
.param vrefp   = 1.325

* OUT's load beyond the slice's own wiring: the plan's 10 fF at the
* flash's T port (cout), and for the decision time alone that with the
* flash tile's heaviest thermometer line (cline): T2's 172.2 fF less the
* slice's own 34.3 fF of OUT wiring, summed capacitors of signoff run
* --only pex on both cells at revision 886a650.
.param cout    = 10f
.param cline   = 147.9f

* The bisections start from a bracket of +-halfwidth about the
* pre-amplifier's dc crossing and bisect it to 0.05 mV.  Of the widths
* that bisect in whole steps, 0.4 mV needed the fewest evaluations over
* the sign-off points, whose clocked trip points lay up to 4.5 mV from
* the crossing.
.param halfwidth = 0.4m

* Power is averaged over whole cycles after one settling cycle.  Two
* cycles agreed with eight within 0.25 % at tt, ss_cold and ff_hot, and
* one did not (up to 1.9 % low), because the decision toggles.
.param cycles    = 2

* The slice holds ladder unit tap (tap <= 16) or tap + 1 (tap >= 17), and
* its LADDER port is that unit's other end.
.param own     = {tap <= 16 ? tap : tap + 1}
.param far     = {tap <= 16 ? tap - 1 : tap + 1}

* The history cycle starts 1 ns after the operating point, which already
* holds the reset state; its falling CLK edge at tchange is where the
* input moves.  tedge is the rising edge of the cycle under test.
.param tfirst  = 1n
.param tchange = {tfirst + period / 2}
.param tedge   = {tchange + period / 2}

Xdut vdd 0 inp inn refp ladder refn clk vbn out comparator_slice

* ---------------------------------------------------------------- supplies
Vdd    vdd 0 {vdd}
Vrefn  t0  0 {vrefn}
Vrefp  t32 0 {vrefp}
* IBIAS into four fingers of the tail's size, so that each tail of eight
* fingers carries 20 uA
Ibias  0 vbn 10u
Xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
Xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
Xbias3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
Xbias4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1.0

* ---------------------------------------------------------------- ladder
* 32 units of the kit resistor from VREFN to VREFP; unit u runs from tap
* u - 1 to tap u and is cut out where the slice holds it.  Selection is by
* resistors of 1 mOhm or 1 TOhm, because ngspice's .if loses the kit's
* resistor parameters.
.subckt unit a b u=0
X1 a m 0 sky130_fd_pr__res_high_po_1p41 l=3.135
Rcut m b {u == own ? 1e12 : 1e-3}
.ends unit

* REFP to tap, REFN to tap 32 - tap, LADDER to the far end of the unit
.subckt taps t refp refn ladder j=0
Rrefp   refp   t {j == tap ? 1e-3 : 1e12}
Rrefn   refn   t {j == 32 - tap ? 1e-3 : 1e12}
Rladder ladder t {j == far ? 1e-3 : 1e12}
.ends taps

Xu1  t0  t1  unit u=1
Xu2  t1  t2  unit u=2
Xu3  t2  t3  unit u=3
Xu4  t3  t4  unit u=4
Xu5  t4  t5  unit u=5
Xu6  t5  t6  unit u=6
Xu7  t6  t7  unit u=7
Xu8  t7  t8  unit u=8
Xu9  t8  t9  unit u=9
Xu10 t9  t10 unit u=10
Xu11 t10 t11 unit u=11
Xu12 t11 t12 unit u=12
Xu13 t12 t13 unit u=13
Xu14 t13 t14 unit u=14
Xu15 t14 t15 unit u=15
Xu16 t15 t16 unit u=16
Xu17 t16 t17 unit u=17
Xu18 t17 t18 unit u=18
Xu19 t18 t19 unit u=19
Xu20 t19 t20 unit u=20
Xu21 t20 t21 unit u=21
Xu22 t21 t22 unit u=22
Xu23 t22 t23 unit u=23
Xu24 t23 t24 unit u=24
Xu25 t24 t25 unit u=25
Xu26 t25 t26 unit u=26
Xu27 t26 t27 unit u=27
Xu28 t27 t28 unit u=28
Xu29 t28 t29 unit u=29
Xu30 t29 t30 unit u=30
Xu31 t30 t31 unit u=31
Xu32 t31 t32 unit u=32

Xt0  t0  refp refn ladder taps j=0
Xt1  t1  refp refn ladder taps j=1
Xt2  t2  refp refn ladder taps j=2
Xt3  t3  refp refn ladder taps j=3
Xt4  t4  refp refn ladder taps j=4
Xt5  t5  refp refn ladder taps j=5
Xt6  t6  refp refn ladder taps j=6
Xt7  t7  refp refn ladder taps j=7
Xt8  t8  refp refn ladder taps j=8
Xt9  t9  refp refn ladder taps j=9
Xt10 t10 refp refn ladder taps j=10
Xt11 t11 refp refn ladder taps j=11
Xt12 t12 refp refn ladder taps j=12
Xt13 t13 refp refn ladder taps j=13
Xt14 t14 refp refn ladder taps j=14
Xt15 t15 refp refn ladder taps j=15
Xt16 t16 refp refn ladder taps j=16
Xt17 t17 refp refn ladder taps j=17
Xt18 t18 refp refn ladder taps j=18
Xt19 t19 refp refn ladder taps j=19
Xt20 t20 refp refn ladder taps j=20
Xt21 t21 refp refn ladder taps j=21
Xt22 t22 refp refn ladder taps j=22
Xt23 t23 refp refn ladder taps j=23
Xt24 t24 refp refn ladder taps j=24
Xt25 t25 refp refn ladder taps j=25
Xt26 t26 refp refn ladder taps j=26
Xt27 t27 refp refn ladder taps j=27
Xt28 t28 refp refn ladder taps j=28
Xt29 t29 refp refn ladder taps j=29
Xt30 t30 refp refn ladder taps j=30
Xt31 t31 refp refn ladder taps j=31
Xt32 t32 refp refn ladder taps j=32

* ---------------------------------------------------------------- stimulus
* CLK evaluates while high.  The differential input is the history
* value until tchange and the test value after it.  The step is a source
* rather than a function of time, because a dc sweep hands B-sources the
* swept value as time.  The control block
* sets both, and the toggle amplitude for the power run, with alter, so
* that one parse of the netlist (and one mismatch sample) serves every
* analysis.
Vclk  clk  0 pulse(0 {vdd} {tfirst} 100p 100p {period / 2 - 100p} {period})
Vhist hist 0 dc -0.45
Vtest test 0 dc 0
Vamp  amp  0 dc 0
Vunit unit 0 pulse(-1 1 {tchange} 100p 100p {period - 100p} {2 * period})
Vmove move 0 pwl(0 0 {tchange} 0 {tchange + 100p} 1)
Bvd   vd   0 v = v(hist) + (v(test) - v(hist)) * v(move) + v(amp) * v(unit)
Binp  inp  0 v = {vcm} + 0.5 * v(vd)
Binn  inn  0 v = {vcm} - 0.5 * v(vd)
Cout  out  0 {cout}

* ideal threshold and instants, read by the control block; their nodes
* are named apart from the control block's vectors
Vthr     mark_thr     0 {(tap - 16) * lsb}
Vover    mark_over    0 {over}
Vtchange mark_tchange 0 {tchange}
Vtedge   mark_tedge   0 {tedge}
Vhalf    mark_half    0 {halfwidth}
Vcycles  mark_cycles  0 {cycles}
Vcload   mark_cload   0 {cout}
Vcline   mark_cline   0 {cline}

* ---------------------------------------------------------------- measure
* The latch regenerates from a few millivolts, which the default reltol of
* 1e-3 does not resolve: at ff_cold it read the decision time 50 % long
* against a run at 1e-5 and 20 ps steps, where 1e-4 agrees within 2 %.
.options reltol=1e-4

.control
set noaskquit

* Values that outlive an analysis are kept in the const plot, because
* each analysis makes a plot of its own and every plot is destroyed
* after use.  A const vector must exist before another plot can write
* to it, and one of length 1 enters a waveform's arithmetic as a number
* ($&name), since ngspice cuts a sum of two vectors to the shorter.
* Comparisons are written gt, because ngspice reads > as a redirection.
setplot const
foreach name vth over halfwidth cycles dc_refp dc_refn supply half period tchange tedge tread tkick bad n lo hi dlo dhi lowest highest level d next evaluations crossings cross trip_low trip_high t_rise t_fall k_rise k_fall m cload cline tl_rise tl_fall oa ob pfrom pstop iavg
  let $name = 0
end
op
let const.vth = v(mark_thr)
let const.over = v(mark_over)
let const.halfwidth = v(mark_half)
let const.cycles = v(mark_cycles)
let const.cload = v(mark_cload)
let const.cline = v(mark_cline)
let const.dc_refp = v(refp)
let const.dc_refn = v(refn)
let const.supply = v(vdd)
let const.tchange = v(mark_tchange)
let const.tedge = v(mark_tedge)
destroy all
setplot const
let half = supply / 2
let period = 1 / 60e6
let tread = tedge + 5e-9
let tkick = tedge + period / 2 + 3e-9
let lowest = vth - 0.05
let highest = vth + 0.05

* Pre-amplifier crossing.  With CLK low, DP - DN is swept over +-50 mV
* about the ideal threshold in 5 mV steps and must rise through zero
* exactly once; the crossing is interpolated between the two points
* about it.
dc vhist $&lowest $&highest 5m
let x = v(vd)
let y = v(xdut.dp) - v(xdut.dn)
let i = 0
while i lt length(y) - 1
  if (y[i] gt 0) ne (y[i + 1] gt 0)
    let const.crossings = const.crossings + 1
    let const.cross = x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    if y[i + 1] lt y[i]
      let const.bad = 1
    end
  end
  let i = i + 1
end
destroy all
setplot const
if crossings ne 1
  echo "crossing: DP - DN crosses zero $&crossings times within 50 mV of the threshold"
  let bad = 1
end
if bad gt 0.5
  if crossings eq 1
    echo "crossing: DP - DN falls through zero, the wrong sense"
  end
end

* Trip points.  Each evaluation is a full-scale cycle of one sense
* followed by the cycle under test, and OUT is read 5 ns after the edge
* under test.  Only the decision is read, so these runs take steps of up
* to 1 ns away from the edges.  Each bisection starts from a bracket
* about the crossing whose low end must decide low and high end high.
* An end that does not confirm becomes the other end, and the bracket
* moves out a step at a time, never past 50 mV from the ideal threshold.
* Where it reaches that and both ends still decide alike, or the ends
* decide the wrong way round, the run prints no figure.  next selects the
* low end (0), the high end (1) or the middle (2) for the next
* evaluation, and 3 ends the search.
let n = 0
foreach hist -0.45 0.45
  alter vhist dc = $hist
  let lo = cross - halfwidth
  let hi = cross + halfwidth
  let lo = lo lt lowest ? lowest : lo
  let hi = hi gt highest ? highest : hi
  let dlo = -1
  let dhi = -1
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
    alter vtest dc = $&level
    tran 1n $&tread 0 1n
    let const.d = v(out)[length(time) - 1] gt half
    destroy all
    setplot const
    let evaluations = evaluations + 1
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
    if dlo lt 0
      let next = 0
    else
      if dhi lt 0
        let next = 1
      else
        if dlo gt dhi
          echo "bracket from $hist: the decision has the wrong sense"
          let bad = 1
          let next = 3
        end
        if dlo lt dhi
          let next = hi - lo gt 0.05001e-3 ? 2 : 3
        end
        if dlo eq dhi
          if dlo gt 0.5
            if lo le lowest
              echo "bracket from $hist: both ends decide 1"
              let bad = 1
              let next = 3
            else
              let hi = lo
              let lo = lo - 2 * halfwidth
              let lo = lo lt lowest ? lowest : lo
              let dlo = -1
              let next = 0
            end
          else
            if hi ge highest
              echo "bracket from $hist: both ends decide 0"
              let bad = 1
              let next = 3
            else
              let lo = hi
              let hi = hi + 2 * halfwidth
              let hi = hi gt highest ? highest : hi
              let dhi = -1
              let next = 1
            end
          end
        end
      end
    end
  end
  if n eq 0
    let trip_low = (lo + hi) / 2
  else
    let trip_high = (lo + hi) / 2
  end
  let n = n + 1
end

* The rest runs only on a trip point found in its bracket.
if bad eq 0

  * Decision time, rising an overdrive (1 mV) above the trip point after a
  * low cycle and falling that much below it after a high one.  Both runs go
  * on past the next falling edge, and the reference taps are watched over
  * the whole cycle under test, from the falling edge where the input moves.
  * The two decisions are made with OUT's own load (m = 0) and again with
  * the thermometer line's (m = 1), whose pair gives no kick figure.
  let m = 0
  while m lt 2
    if m eq 1
      alter cout = $&cline
    end
    let n = 0
    foreach hist -0.45 0.45
      alter vhist dc = $hist
      if n eq 0
        let level = trip_low + over
      else
        let level = trip_high - over
      end
      alter vtest dc = $&level
      tran 200p $&tkick
      meas tran tclk when v(clk)=$&half rise=2
      if n eq 0
        meas tran tout when v(out)=$&half rise=1 td=$&tchange
      else
        meas tran tout when v(out)=$&half fall=1 td=$&tchange
      end
      if m eq 1
        if n eq 0
          let const.tl_rise = tout - tclk
        else
          let const.tl_fall = tout - tclk
        end
      else
        let window = time gt $&tchange
        let kp = vecmax(abs(v(refp) - $&dc_refp) * window)
        let kn = vecmax(abs(v(refn) - $&dc_refn) * window)
        if n eq 0
          let const.t_rise = tout - tclk
          let const.k_rise = kp gt kn ? kp : kn
        else
          let const.t_fall = tout - tclk
          let const.k_fall = kp gt kn ? kp : kn
        end
      end
      destroy all
      setplot const
      let n = n + 1
    end
    let m = m + 1
  end
  alter cout = $&cload

  * pre-amplifier gain at the trip point, CLK low
  let level = (trip_low + trip_high) / 2 - 1e-3
  alter vhist dc = $&level
  op
  let const.oa = v(xdut.dp) - v(xdut.dn)
  destroy all
  setplot const
  let level = (trip_low + trip_high) / 2 + 1e-3
  alter vhist dc = $&level
  op
  let const.ob = v(xdut.dp) - v(xdut.dn)
  destroy all
  setplot const

  * Power over whole cycles after one settling cycle, the input toggling
  * a full scale about the threshold every cycle.  The ladder and bias
  * currents come from their own sources.
  alter vhist dc = $&vth
  alter vtest dc = $&vth
  alter vamp dc = 0.45
  let pfrom = tchange + period
  let pstop = pfrom + cycles * period
  tran 200p $&pstop
  meas tran ivdd avg i(vdd) from=$&pfrom to=$&pstop
  let const.iavg = ivdd
  destroy all
  setplot const

  * figures
  let vos_dc_mv = 1000 * (cross - vth)
  let vos_mv = 1000 * ((trip_low + trip_high) / 2 - vth)
  let hyst_mv = 1000 * abs(trip_high - trip_low)
  let tdec_ns = 1e9 * (t_rise gt t_fall ? t_rise : t_fall)
  let tdec_line_ns = 1e9 * (tl_rise gt tl_fall ? tl_rise : tl_fall)
  let kick_mv = 1000 * (k_rise gt k_fall ? k_rise : k_fall)
  let power_uw = -iavg * supply * 1e6
  let pre_gain = (ob - oa) / 2e-3
  let trip_low_mv = 1000 * trip_low
  let trip_high_mv = 1000 * trip_high
  let tdec_rise_ns = 1e9 * t_rise
  let tdec_fall_ns = 1e9 * t_fall
  let tdec_line_rise_ns = 1e9 * tl_rise
  let tdec_line_fall_ns = 1e9 * tl_fall
  let kick_rise_mv = 1000 * k_rise
  let kick_fall_mv = 1000 * k_fall
  echo "evaluations = $&evaluations"
  echo "vos_dc_mv = $&vos_dc_mv"
  echo "trip_low_mv = $&trip_low_mv"
  echo "trip_high_mv = $&trip_high_mv"
  echo "tdec_rise_ns = $&tdec_rise_ns"
  echo "tdec_fall_ns = $&tdec_fall_ns"
  echo "tdec_line_rise_ns = $&tdec_line_rise_ns"
  echo "tdec_line_fall_ns = $&tdec_line_fall_ns"
  echo "kick_rise_mv = $&kick_rise_mv"
  echo "kick_fall_mv = $&kick_fall_mv"
  echo "vos_mv = $&vos_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "tdec_ns = $&tdec_ns"
  echo "tdec_line_ns = $&tdec_line_ns"
  echo "kick_mv = $&kick_mv"
  echo "power_uw = $&power_uw"
  echo "pre_gain = $&pre_gain"
end
.endc
.end
