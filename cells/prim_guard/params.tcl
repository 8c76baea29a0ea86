# ------------------------------------------------------------------------
# params.tcl                        prim_guard sizes
# ------------------------------------------------------------------------

set params {
    device   pfet_01v8
    w        2.0
    l        0.5
    fingers  4
    pattern  ABBA
    dummies  2
    ring     n
    margin   0.3
    ports    {DA DB GA GB S VDD}
}
