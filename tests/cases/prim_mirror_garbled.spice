* prim_mirror with its output device line cut short, a test case for the mirror bench
.subckt prim_mirror IREF IOUT VSS
XA_1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0
XB_1 IOUT IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=
.ends prim_mirror
