# ------------------------------------------------------------------------
# params.tcl                        comparator_slice sizes
# ------------------------------------------------------------------------

# Widths and lengths in um; fingers are separate devices.  The quad's
# devices are INP, REFP, INN and REFN.  Its finger width is the one that
# tools/size_quad.tcl finds with lib/mismatch for quad_sigma, the sigma of
# one pair's threshold difference in mV; the overdrive is 2 n UT of weak
# inversion and does not move the size while the kit's beta term is zero.
set params {
    ports      {VDD VSS INP INN REFP LADDER REFN CLK VBN OUT}

    quad_sigma     1.35
    quad_overdrive 0.07
    quad       {device nfet_01v8 w 8.28 l 0.48 fingers 4}
    tail       {device nfet_01v8 w 5.0 l 1.0 fingers 4}
    load       {device res_high_po width 0.69 length 43.6}

    latch_tail {device nfet_01v8 w 2.0 l 0.15 fingers 2}
    latch_in   {device nfet_01v8 w 2.0 l 0.5 fingers 2}
    latch_n    {device nfet_01v8 w 2.0 l 0.3 fingers 1}
    latch_p    {device pfet_01v8 w 2.0 l 0.3 fingers 1}
    reset      {device pfet_01v8 w 0.5 l 0.15 fingers 1}

    inverter_n {device nfet_01v8 w 1.0 l 0.15 fingers 1}
    inverter_p {device pfet_01v8 w 0.42 l 0.15 fingers 1}
    nor_n      {device nfet_01v8 w 0.5 l 0.15 fingers 1}
    nor_p      {device pfet_01v8 w 2.0 l 0.15 fingers 1}
    clock_n    {device nfet_01v8 w 1.0 l 0.15 fingers 1}
    clock_p    {device pfet_01v8 w 2.0 l 0.15 fingers 1}

    unit       {device res_high_po width 1.41 length 3.135}
    decap      {device nfet_01v8 w 8.0 l 2.0 fingers 15}
}
