# ------------------------------------------------------------------------
# painting.tcl                      Magic painting stubs for the tests
# ------------------------------------------------------------------------

# Magic's painting commands, recorded
set ::painted {}
proc box {args} {set ::lastBox [lrange $args 1 end]}
proc paint {layer} {lappend ::painted [list $layer $::lastBox]}
proc label {args} {lappend ::painted [list label $args]}
proc port {args} {}

proc draws {script} {
    set ::painted {}
    catch {uplevel 1 $script}
    llength $::painted
}

# the message of a call expected to fail, and nothing painted
proc refusal {script} {
    set ::painted {}
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {[llength $::painted]} {
        return "painted [llength $::painted] shapes before: $message"
    }
    return $message
}

proc shapes_of {plan layer} {
    lmap s [dict get $plan shapes] {
        if {[lindex $s 0] ne $layer} continue
        lindex $s 1
    }
}

proc covered {plan layer box} {
    lassign $box x1 y1 x2 y2
    foreach s [shapes_of $plan $layer] {
        lassign $s a1 b1 a2 b2
        if {$a1 <= $x1 && $b1 <= $y1 && $a2 >= $x2 && $b2 >= $y2} {return 1}
    }
    return 0
}
