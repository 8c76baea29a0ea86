# ------------------------------------------------------------------------
# layout.tcl                        prim_guard layout, a pair test cell
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] .. prim_pair layout.tcl]
