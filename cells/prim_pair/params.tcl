# ------------------------------------------------------------------------
# params.tcl                        prim_pair sizes
# ------------------------------------------------------------------------

set params {
    device   nfet_01v8
    w        2.0
    l        0.5
    fingers  4
    pattern  ABBA
    dummies  2
    ring     p
    margin   0.3
    ports    {DA DB GA GB S VSS}
}
