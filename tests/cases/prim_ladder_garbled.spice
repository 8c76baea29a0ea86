* prim_ladder with a unit line cut short, a test case for the ladder bench
.subckt prim_ladder T0 T1 T2 T3 T4 T5 T6 T7 T8 VSS
XR1 T0 T1 VSS sky130_fd_pr__res_high_po_1p41 l=3.135
XR2 T1 T2 VSS sky130_fd_pr__res_high_po_1p41 l=
.ends prim_ladder
