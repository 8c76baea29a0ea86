* pfet pair capacitance imbalance testbench
* ------------------------------------------------------------------------
* guard_cap.sp                      drain and gate capacitance of prim_guard
* ------------------------------------------------------------------------

.param vbias = {vdd / 2}

Xdut da db ga gb s vsup prim_guard

* ---------------------------------------------------------------- bias
Vda da 0 dc {vbias} ac 0
Vdb db 0 dc {vbias} ac 0
Vga ga 0 dc {vbias} ac 0
Vgb gb 0 dc {vbias} ac 0
Vs  s  0 dc {vdd}
Vsup vsup 0 dc {vdd}

* ---------------------------------------------------------------- measure
* one source at a time carries 1 V of AC, so C = -Im(I) / w at 1 MHz
.control
set noaskquit
alter vda acmag = 1
ac lin 1 1e6 1e6
alter vda acmag = 0
alter vdb acmag = 1
ac lin 1 1e6 1e6
alter vdb acmag = 0
alter vga acmag = 1
ac lin 1 1e6 1e6
alter vga acmag = 0
alter vgb acmag = 1
ac lin 1 1e6 1e6

* figures
let w = 2 * pi * 1e6
let cda = -imag(ac1.i(vda)) / w
let cdb = -imag(ac2.i(vdb)) / w
let cga = -imag(ac3.i(vga)) / w
let cgb = -imag(ac4.i(vgb)) / w
let cd_a_ff = cda * 1e15
let cd_b_ff = cdb * 1e15
let cg_a_ff = cga * 1e15
let cg_b_ff = cgb * 1e15
let cd_imb_pct = 200 * abs(cda - cdb) / (cda + cdb)
let cg_imb_pct = 200 * abs(cga - cgb) / (cga + cgb)
echo "cd_a_ff = $&cd_a_ff"
echo "cd_b_ff = $&cd_b_ff"
echo "cg_a_ff = $&cg_a_ff"
echo "cg_b_ff = $&cg_b_ff"
echo "cd_imb_pct = $&cd_imb_pct"
echo "cg_imb_pct = $&cg_imb_pct"
.endc
.end
