# ------------------------------------------------------------------------
# cellgen.tcl                       parameter files and SPICE schematics
# ------------------------------------------------------------------------

namespace eval cellgen {}
package provide cellgen 0.1

# a cell's parameter file, as a dict
proc cellgen::params {cell} {
    set file [file join [cellgen::root] cells $cell params.tcl]
    if {![file readable $file]} {
        error "cellgen: no parameter file for cell '$cell' ($file)"
    }
    set interp [interp create -safe]
    try {
        interp invokehidden $interp source $file
        set params [interp eval $interp {set params}]
    } finally {
        interp delete $interp
    }
    return $params
}

set cellgen::rootdir [file normalize [file join [file dirname [info script]] .. ..]]
proc cellgen::root {} {return $cellgen::rootdir}

# one kit transistor line a finger; the layout's fingers are separate
# devices too, so the two netlists compare finger for finger
proc cellgen::mos {name device d g s b w l fingers} {
    set lines {}
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend lines [format "X%s_%d %s %s %s %s sky130_fd_pr__%s w=%s l=%s" \
            $name $i $d $g $s $b $device $w $l]
    }
    join $lines \n
}

# the fingers of one size entry of a parameter file; an entry may give
# one width for each of its devices, taken by index
proc cellgen::fet {params size name d g s b {index 0}} {
    set entry [dict get $params $size]
    set w [dict get $entry w]
    if {[llength $w] > 1} {set w [lindex $w $index]}
    cellgen::mos $name [dict get $entry device] $d $g $s $b $w [dict get $entry l] [dict get $entry fingers]
}

# one kit resistor, written as the sized subcircuit of its width with l
# alone, which is how Magic extracts a precision resistor
proc cellgen::res {name device a b bulk w l} {
    format "X%s %s %s %s sky130_fd_pr__%s_%s l=%s" \
        $name $a $b $bulk $device [string map {. p} [format %.2f $w]] $l
}

# the flash's bias diode: the slice's tail entry with bias_ratio of its
# fingers, which must come to a whole number of at least one
proc cellgen::bias_diode {flash slice} {
    set tail [dict get $slice tail]
    set fingers [expr {[dict get $tail fingers] * [dict get $flash bias_ratio]}]
    if {$fingers != int($fingers) || $fingers < 1} {
        error "cellgen: bias_ratio gives $fingers fingers of the tail"
    }
    dict set tail fingers [expr {int($fingers)}]
    return $tail
}

proc cellgen::subckt {cell ports body} {
    set out {}
    lappend out "* $cell, written by cells/$cell/schematic.tcl from its params.tcl"
    lappend out ".subckt $cell [join $ports]"
    lappend out $body
    lappend out ".ends $cell"
    join $out \n
}
