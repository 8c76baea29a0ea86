# ------------------------------------------------------------------------
# params.tcl                        prim_mirror sizes
# ------------------------------------------------------------------------

# A is the diode-connected reference, B the output; each letter is a unit
# of two fingers
set params {
    device   nfet_01v8
    w        2.0
    l        1.0
    ratio    4
    pattern  {BBABB BBABB}
    dummies  1
    ring     p
    margin   0.3
    ports    {IREF IOUT VSS}
}
