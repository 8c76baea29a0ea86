* quad capacitance imbalance testbench
* ------------------------------------------------------------------------
* quad_cap.sp                       output and input capacitance of prim_quad
* ------------------------------------------------------------------------

.param vcm = 1.1
.param vtail = 0.5
.param vout = {vdd - 0.4}

Xdut dn dp inp refp inn refn sa sb 0 prim_quad

* ---------------------------------------------------------------- bias
Vdn   dn   0 dc {vout} ac 0
Vdp   dp   0 dc {vout} ac 0
Vinp  inp  0 dc {vcm}  ac 0
Vrefp refp 0 dc {vcm}  ac 0
Vinn  inn  0 dc {vcm}  ac 0
Vrefn refn 0 dc {vcm}  ac 0
Vsa   sa   0 dc {vtail}
Vsb   sb   0 dc {vtail}

* ---------------------------------------------------------------- measure
* one source at a time carries 1 V of AC, so C = -Im(I) / w at 1 MHz
.control
set noaskquit
alter vdn acmag = 1
ac lin 1 1e6 1e6
alter vdn acmag = 0
alter vdp acmag = 1
ac lin 1 1e6 1e6
alter vdp acmag = 0
alter vinp acmag = 1
ac lin 1 1e6 1e6
alter vinp acmag = 0
alter vrefp acmag = 1
ac lin 1 1e6 1e6
alter vrefp acmag = 0
alter vinn acmag = 1
ac lin 1 1e6 1e6
alter vinn acmag = 0
alter vrefn acmag = 1
ac lin 1 1e6 1e6

* figures
let w = 2 * pi * 1e6
let cdn = -imag(ac1.i(vdn)) / w
let cdp = -imag(ac2.i(vdp)) / w
let cinp = -imag(ac3.i(vinp)) / w
let crefp = -imag(ac4.i(vrefp)) / w
let cinn = -imag(ac5.i(vinn)) / w
let crefn = -imag(ac6.i(vrefn)) / w
let cd_n_ff = cdn * 1e15
let cd_p_ff = cdp * 1e15
let cg_inp_ff = cinp * 1e15
let cg_refn_ff = crefn * 1e15
let cd_imb_pct = 200 * abs(cdn - cdp) / (cdn + cdp)
let cg_imb_a_pct = 200 * abs(cinp - crefp) / (cinp + crefp)
let cg_imb_b_pct = 200 * abs(cinn - crefn) / (cinn + crefn)
echo "cd_n_ff = $&cd_n_ff"
echo "cd_p_ff = $&cd_p_ff"
echo "cg_inp_ff = $&cg_inp_ff"
echo "cg_refn_ff = $&cg_refn_ff"
echo "cd_imb_pct = $&cd_imb_pct"
echo "cg_imb_a_pct = $&cg_imb_a_pct"
echo "cg_imb_b_pct = $&cg_imb_b_pct"
.endc
.end
