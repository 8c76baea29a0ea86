* prim_quad with REFN 2.5 % wider, a test case for the quad bench
.subckt prim_quad DN DP INP REFP INN REFN SA SB VSS
XA_1 DN INP SA VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA_2 DN INP SA VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA_3 DN INP SA VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XA_4 DN INP SA VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB_1 DP REFP SA VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB_2 DP REFP SA VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB_3 DP REFP SA VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB_4 DP REFP SA VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XC_1 DP INN SB VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XC_2 DP INN SB VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XC_3 DP INN SB VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XC_4 DP INN SB VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XD_1 DN REFN SB VSS sky130_fd_pr__nfet_01v8 w=4.1 l=1.0
XD_2 DN REFN SB VSS sky130_fd_pr__nfet_01v8 w=4.1 l=1.0
XD_3 DN REFN SB VSS sky130_fd_pr__nfet_01v8 w=4.1 l=1.0
XD_4 DN REFN SB VSS sky130_fd_pr__nfet_01v8 w=4.1 l=1.0
.ends prim_quad
