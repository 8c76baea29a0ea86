# ------------------------------------------------------------------------
# schematic.tcl                     SPICE netlist of the quad test cell
# ------------------------------------------------------------------------

lappend auto_path [file join [file dirname [info script]] .. .. lib]
package require cellgen

set cell [lindex $argv 0]
set p [cellgen::params $cell]
set bulk [lindex [dict get $p ports] end]
set w [dict get $p w]
if {[llength $w] == 1} {set w [lrepeat 4 $w]}

lassign [dict get $p sources] sa sb
set lines {}
foreach name {A B C D} g [dict get $p gates] d [dict get $p drains] wi $w \
        s [list $sa $sa $sb $sb] {
    lappend lines [cellgen::mos $name [dict get $p device] $d $g $s $bulk $wi [dict get $p l] [dict get $p fingers]]
}
puts [cellgen::subckt $cell [dict get $p ports] [join $lines \n]]
