# ------------------------------------------------------------------------
# params.tcl                        prim_quad sizes
# ------------------------------------------------------------------------

# devices A to D are INP, REFP, INN and REFN of the pre-amplifier
set params {
    device   nfet_01v8
    w        {4.0 4.0 4.0 4.0}
    l        1.0
    fingers  4
    pattern  ABCDDCBA
    dummies  1
    ring     p
    margin   0.3
    gates    {INP REFP INN REFN}
    drains   {DN DP DP DN}
    sources  {SA SB}
    ports    {DN DP INP REFP INN REFN SA SB VSS}
}
