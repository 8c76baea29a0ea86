* flash_5bit netlist cut short after slice 12, for the netlist check
.subckt flash_5bit VDD VSS INP INN VREFP VREFN IBIAS CLK T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
XBIAS_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
XBIAS_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
XBIAS_3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
XBIAS_4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
XCKLN1_1 CLKLB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XCKLP1_1 CLKLB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XCKLN2_1 CLKL CLKLB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XCKLN2_2 CLKL CLKLB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XCKLP2_1 CLKL CLKLB VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XCKLP2_2 CLKL CLKLB VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XCKRN1_1 CLKRB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XCKRP1_1 CLKRB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XCKRN2_1 CLKR CLKRB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XCKRN2_2 CLKR CLKRB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XCKRP2_1 CLKR CLKRB VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XCKRP2_2 CLKR CLKRB VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XEND TAP16 TAP17 VSS sky130_fd_pr__res_high_po_1p41 l=3.135
X1 VDD VSS INP INN TAP1 VREFN TAP31 CLKL IBIAS T1 comparator_slice
X2 VDD VSS INP INN TAP2 TAP1 TAP30 CLKL IBIAS T2 comparator_slice
X3 VDD VSS INP INN TAP3 TAP2 TAP29 CLKL IBIAS T3 comparator_slice
X4 VDD VSS INP INN TAP4 TAP3 TAP28 CLKL IBIAS T4 comparator_slice
X5 VDD VSS INP INN TAP5 TAP4 TAP27 CLKL IBIAS T5 comparator_slice
X6 VDD VSS INP INN TAP6 TAP5 TAP26 CLKL IBIAS T6 comparator_slice
X7 VDD VSS INP INN TAP7 TAP6 TAP25 CLKL IBIAS T7 comparator_slice
X8 VDD VSS INP INN TAP8 TAP7 TAP24 CLKL IBIAS T8 comparator_slice
X9 VDD VSS INP INN TAP9 TAP8 TAP23 CLKL IBIAS T9 comparator_slice
X10 VDD VSS INP INN TAP10 TAP9 TAP22 CLKL IBIAS T10 comparator_slice
X11 VDD VSS INP INN TAP11 TAP10 TAP21 CLKL IBIAS T11 comparator_slice
