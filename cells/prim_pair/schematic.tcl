# ------------------------------------------------------------------------
# schematic.tcl                     SPICE netlist of a pair test cell
# ------------------------------------------------------------------------

lappend auto_path [file join [file dirname [info script]] .. .. lib]
package require cellgen

set cell [lindex $argv 0]
set p [cellgen::params $cell]
lassign [dict get $p ports] da db ga gb s bulk
set w [dict get $p w]
if {[llength $w] == 1} {set w [list $w $w]}

set body [join [list \
    [cellgen::mos A [dict get $p device] $da $ga $s $bulk [lindex $w 0] [dict get $p l] [dict get $p fingers]] \
    [cellgen::mos B [dict get $p device] $db $gb $s $bulk [lindex $w 1] [dict get $p l] [dict get $p fingers]]] \n]
puts [cellgen::subckt $cell [dict get $p ports] $body]
