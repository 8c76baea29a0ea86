* prim_guard with device B 1.25 % wider, just past the 1 % row
.subckt prim_guard DA DB GA GB S VDD
XA_1 DA GA S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5
XA_2 DA GA S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5
XA_3 DA GA S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5
XA_4 DA GA S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5
XB_1 DB GB S VDD sky130_fd_pr__pfet_01v8 w=2.025 l=0.5
XB_2 DB GB S VDD sky130_fd_pr__pfet_01v8 w=2.025 l=0.5
XB_3 DB GB S VDD sky130_fd_pr__pfet_01v8 w=2.025 l=0.5
XB_4 DB GB S VDD sky130_fd_pr__pfet_01v8 w=2.025 l=0.5
.ends prim_guard
