# ------------------------------------------------------------------------
# schematic.tcl                     SPICE netlist of the 5-bit flash
# ------------------------------------------------------------------------

lappend auto_path [file join [file dirname [info script]] .. .. lib]
package require cellgen

set cell [lindex $argv 0]
set p [cellgen::params $cell]
set slice [dict get $p slice]
set s [cellgen::params $slice]
set slices [dict get $p slices]
set top [expr {$slices + 1}]
set middle [expr {$top / 2}]

# Tap k of the ladder; its ends are the reference ports.
proc tap {k} {
    if {$k == 0} {return VREFN}
    if {$k == $::top} {return VREFP}
    return TAP$k
}

# Slice k holds unit k below the middle and unit k + 1 above it, so that
# both columns run from the reference ports up to the middle tap.  Its
# LADDER port is that unit's far end.
proc far_tap {k} {
    expr {$k <= $::middle ? $k - 1 : $k + 1}
}

proc column {k} {
    expr {$k <= $::middle ? "L" : "R"}
}

set lines {}

# bias diode, sized from one tail
lappend lines [cellgen::fet [dict create bias [cellgen::bias_diode $p $s]] bias BIAS IBIAS IBIAS VSS VSS]

# clock buffer of each column
foreach side {L R} {
    lappend lines [cellgen::fet $p buffer_n1 CK${side}N1 CLK${side}B CLK VSS VSS]
    lappend lines [cellgen::fet $p buffer_p1 CK${side}P1 CLK${side}B CLK VDD VDD]
    lappend lines [cellgen::fet $p buffer_n2 CK${side}N2 CLK$side CLK${side}B VSS VSS]
    lappend lines [cellgen::fet $p buffer_p2 CK${side}P2 CLK$side CLK${side}B VDD VDD]
}

# end cell: the unit between the middle tap and the one above it
set unit [dict get $s unit]
lappend lines [cellgen::res END [dict get $unit device] [tap $middle] [tap [expr {$middle + 1}]] \
    VSS [dict get $unit width] [dict get $unit length]]

# slices
for {set k 1} {$k <= $slices} {incr k} {
    lappend lines [format "X%d VDD VSS INP INN %s %s %s CLK%s IBIAS T%d %s" $k [tap $k] \
        [tap [far_tap $k]] [tap [expr {$top - $k}]] [column $k] $k $slice]
}

puts [cellgen::subckt $cell [dict get $p ports] [join $lines \n]]

# the slice's own subcircuit, so that the netlist is whole
puts ""
puts [exec [info nameofexecutable] [file join [cellgen::root] cells $slice schematic.tcl] $slice]
