* mirror current ratio testbench
* ------------------------------------------------------------------------
* mirror_ratio.sp                   output to reference ratio of prim_mirror
* ------------------------------------------------------------------------

.param iref = 10u

Xdut iref iout 0 prim_mirror

* ---------------------------------------------------------------- bias
* The output drain follows the reference drain, so that only the layout
* and the sizes set the ratio, not the output resistance.
Iref  0 iref dc {iref}
Efollow follow 0 iref 0 1
Vout  follow iout dc 0

* ---------------------------------------------------------------- measure
.control
set noaskquit
op
let ratio_out = i(vout) / @iref[dc]
let ratio_err_pct = 100 * abs(ratio_out / 4 - 1)
let vgs_mv = v(iref) * 1000
echo "vgs_mv = $&vgs_mv"
echo "ratio = $&ratio_out"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
