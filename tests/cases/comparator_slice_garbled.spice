* comparator_slice cut short, a test case for the slice bench
.subckt comparator_slice VDD VSS INP INN REFP LADDER REFN CLK VBN OUT
XINP_1 DN INP SA VSS sky130_fd_pr__nfet_01v8 w=8.28 l=0.48
XINP_2 DN INP SA VSS sky130_fd_pr__nfet_01v8 w=8.28 l=0.48
XINP_3 DN INP SA VSS sky130_fd_pr__nfet_01v8 w=8.28 l=0.48
XREFP_1 DP REFP SA VSS sky130_fd_pr__nfet_01v8 w=8.28 l=
