* prim_pair cut short, a test case for the pair bench
.subckt prim_pair DA DB GA GB S VSS
XA_1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=
