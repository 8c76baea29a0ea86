# ------------------------------------------------------------------------
# params.tcl                        comparator_slice sizes
# ------------------------------------------------------------------------

# Widths and lengths in um; fingers are separate devices, and a load's
# units are resistors in series.  The quad's
# devices are INP, REFP, INN and REFN.  Its finger width is the one that
# tools/size_quad.tcl finds with lib/mismatch for quad_sigma, the sigma of
# one pair's threshold difference in mV; the overdrive is 2 n UT of weak
# inversion and does not move the size while the kit's beta term is zero.
# A decoupling capacitor's channel RC goes as its l squared and its gate
# poly's, strapped at one end, as its w squared, so keep l at 2 um and the
# fingers no wider than the tails are high.
set params {
    ports      {VDD VSS INP INN REFP LADDER REFN CLK VBN OUT}

    quad_sigma     1.35
    quad_overdrive 0.07
    quad       {device nfet_01v8 w 8.28 l 0.48 fingers 4 pattern ABCDDCBA}
    tail       {device nfet_01v8 w 2.5 l 1.0 fingers 8}
    load       {device res_high_po width 0.69 length 10.305 units 4}

    latch_tail {device nfet_01v8 w 2.0 l 0.15 fingers 2}
    latch_in   {device nfet_01v8 w 1.0 l 0.5 fingers 4}
    latch_n    {device nfet_01v8 w 4.0 l 0.15 fingers 1}
    latch_p    {device pfet_01v8 w 4.0 l 0.15 fingers 1}
    reset      {device pfet_01v8 w 0.5 l 0.15 fingers 1}

    inverter_n {device nfet_01v8 w 3.0 l 0.15 fingers 1}
    inverter_p {device pfet_01v8 w 1.26 l 0.15 fingers 1}
    nor_n      {device nfet_01v8 w 0.75 l 0.15 fingers 1}
    nor_p      {device pfet_01v8 w 3.0 l 0.15 fingers 1}
    nor_clear  {device nfet_01v8 w 2.0 l 0.15 fingers 1}
    drive_n    {device nfet_01v8 w 1.0 l 0.15 fingers 1}
    drive_p    {device pfet_01v8 w 0.75 l 0.15 fingers 1}
    boost      {device pfet_01v8 w 6.0 l 0.15 fingers 1}
    equaliser  {device pfet_01v8 w 1.0 l 0.15 fingers 2}
    eq_n       {device nfet_01v8 w 0.42 l 0.15 fingers 1}
    eq_p       {device pfet_01v8 w 0.42 l 0.15 fingers 1}
    clock_n    {device nfet_01v8 w 1.0 l 0.15 fingers 1}
    clock_p    {device pfet_01v8 w 2.0 l 0.15 fingers 1}

    unit       {device res_high_po width 1.41 length 3.135}
    decap      {device nfet_01v8 w 17.15 l 2.0 fingers 7}
}
