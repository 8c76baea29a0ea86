* pre-amplifier overload recovery probe
* ------------------------------------------------------------------------
* preamp_recovery.sp                output residue after a full-scale cycle
* ------------------------------------------------------------------------

* Not a sign-off bench: ideal tails, loads and load capacitors stand in for
* the slice that is not built yet.  Three copies of the pre-amplifier see
* a full-scale input of either sense and then the trip point, or the trip
* point plus 1 mV throughout; the input changes at the falling clock edge
* (t = 5 ns) and the latch would evaluate 8.33 ns later.  Run as
* ngspice -b benches/probes/preamp_recovery.sp with PDK_ROOT set.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.62
.param vcm = 1.1
.param rload = 21k
.param cload = 100f
.param itail = 20u
.param wq = 33
.param lq = 0.48

.subckt preamp inp inn refp refn outn outp vdd
XA1 outn inp  ta 0 sky130_fd_pr__nfet_01v8 w={wq} l={lq}
XA2 outp refp ta 0 sky130_fd_pr__nfet_01v8 w={wq} l={lq}
XB1 outp inn  tb 0 sky130_fd_pr__nfet_01v8 w={wq} l={lq}
XB2 outn refn tb 0 sky130_fd_pr__nfet_01v8 w={wq} l={lq}
Ia ta 0 dc {itail}
Ib tb 0 dc {itail}
Rn vdd outn {rload}
Rp vdd outp {rload}
Cn outn 0 {cload}
Cp outp 0 {cload}
.ends preamp

Vdd vdd 0 dc {vdd}
Vref ref 0 dc {vcm}

* ---------------------------------------------------------------- inputs
* low history: -0.45 V differential, then the trip point
Vlp inpl 0 pwl(0 {vcm - 0.225} 5n {vcm - 0.225} 5.1n {vcm})
Vln innl 0 pwl(0 {vcm + 0.225} 5n {vcm + 0.225} 5.1n {vcm})
* high history: +0.45 V differential, then the trip point
Vhp inph 0 pwl(0 {vcm + 0.225} 5n {vcm + 0.225} 5.1n {vcm})
Vhn innh 0 pwl(0 {vcm - 0.225} 5n {vcm - 0.225} 5.1n {vcm})
* settled: 1 mV past the trip point throughout, for the gain
Vsp inps 0 dc {vcm + 0.0005}
Vsn inns 0 dc {vcm - 0.0005}

Xlow  inpl innl ref ref onl opl vdd preamp
Xhigh inph innh ref ref onh oph vdd preamp
Xset  inps inns ref ref ons ops vdd preamp

.control
set noaskquit
foreach c 30f 60f 100f
    alterparam cload = $c
    reset
    tran 10p 20n
    let dlow = v(opl) - v(onl)
    let dhigh = v(oph) - v(onh)
    let dset = v(ops) - v(ons)
    meas tran vstart find dlow at=5n
    meas tran vlow   find dlow  at=13.33n
    meas tran vhigh  find dhigh at=13.33n
    meas tran vset   find dset  at=13.33n
    let gain = vset / 1e-3
    let hyst_mv = (vhigh - vlow) / gain * 1e3
    echo "cload $c: start_v = $&vstart pre_gain = $&gain hyst_mv = $&hyst_mv"
end
.endc
.end
