# ------------------------------------------------------------------------
# schematic.tcl                     SPICE netlist of the ladder test cell
# ------------------------------------------------------------------------

lappend auto_path [file join [file dirname [info script]] .. .. lib]
package require cellgen

set cell [lindex $argv 0]
set p [cellgen::params $cell]
set ports [dict get $p ports]
set bulk [lindex $ports end]

# unit k from tap k-1 to tap k; the dummies are shorted and left out
set lines {}
for {set k 1} {$k <= [dict get $p units]} {incr k} {
    lappend lines [cellgen::res R$k [dict get $p device] [lindex $ports [expr {$k - 1}]] \
        [lindex $ports $k] $bulk [dict get $p width] [dict get $p length]]
}
puts [cellgen::subckt $cell $ports [join $lines \n]]
