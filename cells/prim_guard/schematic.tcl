# ------------------------------------------------------------------------
# schematic.tcl                     prim_guard netlist, a pair test cell
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] .. prim_pair schematic.tcl]
