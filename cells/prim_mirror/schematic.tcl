# ------------------------------------------------------------------------
# schematic.tcl                     SPICE netlist of the mirror test cell
# ------------------------------------------------------------------------

lappend auto_path [file join [file dirname [info script]] .. .. lib]
package require cellgen

set cell [lindex $argv 0]
set p [cellgen::params $cell]
lassign [dict get $p ports] iref iout bulk

# two fingers a pattern letter
set letters [split [join [dict get $p pattern] ""] ""]
set fa [expr {2 * [llength [lsearch -all $letters A]]}]
set fb [expr {2 * [llength [lsearch -all $letters B]]}]
if {$fb != [dict get $p ratio] * $fa} {
    error "$cell: pattern '[dict get $p pattern]' does not give the ratio 1:[dict get $p ratio]"
}

set body [join [list \
    [cellgen::mos A [dict get $p device] $iref $iref $bulk $bulk [dict get $p w] [dict get $p l] $fa] \
    [cellgen::mos B [dict get $p device] $iout $iref $bulk $bulk [dict get $p w] [dict get $p l] $fb]] \n]
puts [cellgen::subckt $cell [dict get $p ports] $body]
