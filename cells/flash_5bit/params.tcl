# ------------------------------------------------------------------------
# params.tcl                        flash_5bit sizes
# ------------------------------------------------------------------------

# The slices, the end cell's ladder unit and the bias diode take their
# sizes from the comparator_slice parameter file.  The bias diode has half
# the fingers of one tail, so that each tail carries twice IBIAS.  A clock
# buffer drives the CLK inputs of one column, 16 slices of about 5 fF each
# and the column's wire.
set params {
    ports {VDD VSS INP INN VREFP VREFN IBIAS CLK
           T1  T2  T3  T4  T5  T6  T7  T8  T9  T10 T11 T12 T13 T14 T15 T16
           T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31}

    slice      comparator_slice
    slices     31
    bias_ratio 0.5

    buffer_n1  {device nfet_01v8 w 1.0 l 0.15 fingers 1}
    buffer_p1  {device pfet_01v8 w 2.0 l 0.15 fingers 1}
    buffer_n2  {device nfet_01v8 w 2.0 l 0.15 fingers 2}
    buffer_p2  {device pfet_01v8 w 4.0 l 0.15 fingers 2}
}
