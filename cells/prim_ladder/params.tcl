# ------------------------------------------------------------------------
# params.tcl                        prim_ladder sizes
# ------------------------------------------------------------------------

# one unit is about 1 kOhm at tt, 221 Ohm in the heads and 779 Ohm in the body
set params {
    device   res_high_po
    width    1.41
    length   3.135
    units    8
    dummies  1
    ring     p
    margin   0.5
    ports    {T0 T1 T2 T3 T4 T5 T6 T7 T8 VSS}
}
