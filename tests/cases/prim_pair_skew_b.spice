* prim_pair with device B 2.5 % wider, a test case for the pair bench
.subckt prim_pair DA DB GA GB S VSS
XA_1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XA_2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XA_3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XA_4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XB_1 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2.05 l=0.5
XB_2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2.05 l=0.5
XB_3 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2.05 l=0.5
XB_4 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2.05 l=0.5
.ends prim_pair
