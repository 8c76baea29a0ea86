* ladder unit spread testbench
* ------------------------------------------------------------------------
* ladder_spread.sp                  unit resistances of prim_ladder
* ------------------------------------------------------------------------

* The segment spans eight taps of the flash ladder, from VREFN upwards.
.param vbottom = 0.875
.param vtop    = {0.875 + 8 * 0.0140625}

Xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 0 prim_ladder

Vbottom t0 0 dc {vbottom}
Vtop    t8 0 dc {vtop}

* ---------------------------------------------------------------- measure
.control
set noaskquit
op

* the top source delivers the ladder current, so its current is negative
let current = -i(vtop)
let units = vector(8)
let units[0] = (v(t1) - v(t0)) / current
let units[1] = (v(t2) - v(t1)) / current
let units[2] = (v(t3) - v(t2)) / current
let units[3] = (v(t4) - v(t3)) / current
let units[4] = (v(t5) - v(t4)) / current
let units[5] = (v(t6) - v(t5)) / current
let units[6] = (v(t7) - v(t6)) / current
let units[7] = (v(t8) - v(t7)) / current

* figures
let r_unit_ohm = mean(units)
let r_min_ohm = vecmin(units)
let r_max_ohm = vecmax(units)
let spread_pct = 100 * (r_max_ohm - r_min_ohm) / r_unit_ohm
let current_ua = current * 1e6
echo "current_ua = $&current_ua"
echo "r_unit_ohm = $&r_unit_ohm"
echo "r_min_ohm = $&r_min_ohm"
echo "r_max_ohm = $&r_max_ohm"
echo "spread_pct = $&spread_pct"
.endc
.end
