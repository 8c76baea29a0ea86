# ------------------------------------------------------------------------
# via_stack.tcl                     contacts and vias over a box
# ------------------------------------------------------------------------

namespace eval tiles {
    # Lower layer, upper layer, Magic cut type, inset of the cut in the
    # box, and the smallest cut tile.  The insets are the end enclosures
    # licon.8a, m1.5, via.5a less via.4a, via2.4a less via2.4 and via3.5
    # less via3.4, because Magic's via tiles already hold the all-round
    # enclosure; via4's is met5.3 less via4.4, on every side.
    variable steps {
        poly li  pc    80  170
        li   m1  mcon  60  170
        m1   m2  via   30  260
        m2   m3  via2  45  280
        m3   m4  via3  30  320
        m4   m5  via4 120 1180
    }
    variable metals {poly li m1 m2 m3 m4 m5}
    variable wires {li m1 m2 m3 m4 m5}
}

proc tiles::plan_via_stack {args} {
    set o [tiles::options {-from -required- -to -required- -box -required- -net ""} \
        $args tiles::via_stack]
    variable metals
    variable steps
    set from [dict get $o -from]
    set to [dict get $o -to]
    set lo [lsearch $metals $from]
    set hi [lsearch $metals $to]
    if {$lo < 0 || $hi < 0} {
        error "tiles::via_stack: layers must be among [join $metals {, }], got '$from' and '$to'"
    }
    if {$hi <= $lo} {
        error "tiles::via_stack: '$to' does not lie above '$from'"
    }
    set b [tiles::box_nm [dict get $o -box] "via box"]
    lassign $b x1 y1 x2 y2

    set plan [tiles::plan_new]
    set cuts {}
    foreach {bottom top cut inset least} $steps {
        set i [lsearch $metals $bottom]
        if {$i < $lo || $i >= $hi} continue
        set c [tiles::grow $b -$inset]
        lassign $c c1 d1 c2 d2
        if {$c2 - $c1 < $least || $d2 - $d1 < $least} {
            error "tiles::via_stack: box [tiles::box_um $b] is too small for $cut\
                (needs [tiles::um [expr {$least + 2 * $inset}]] um each way)"
        }
        lappend cuts $cut $c
    }

    # layers first, cuts last, so that no paint covers a cut
    for {set i $lo} {$i <= $hi} {incr i} {
        tiles::plan_shape plan [lindex $metals $i] $b
    }
    foreach {cut c} $cuts {
        tiles::plan_shape plan $cut $c
    }
    tiles::plan_terminal plan bottom [dict get $o -net] $from $b
    tiles::plan_terminal plan top [dict get $o -net] $to $b
    dict set plan bbox $b
    return $plan
}

proc tiles::via_stack {args} {
    tiles::emit [tiles::plan_via_stack {*}$args]
}

# ---------------------------------------------------------------- pin

proc tiles::plan_pin {args} {
    set o [tiles::options {-name -required- -layer -required- -box -required-} \
        $args tiles::pin]
    variable wires
    set layer [dict get $o -layer]
    if {$layer ni $wires} {
        error "tiles::pin: a pin goes on [join [lrange $wires 0 end-1] {, }] or [lindex $wires end], not '$layer'"
    }
    set name [dict get $o -name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "tiles::pin: '$name' is not a port name"
    }
    set b [tiles::box_nm [dict get $o -box] "pin box"]
    set plan [tiles::plan_new]
    tiles::plan_shape plan $layer $b
    dict lappend plan labels [list $name $layer $b]
    tiles::plan_terminal plan $name $name $layer $b
    dict set plan bbox $b
    return $plan
}

proc tiles::pin {args} {
    tiles::emit [tiles::plan_pin {*}$args]
}

# ---------------------------------------------------------------- wire

proc tiles::plan_wire {args} {
    set o [tiles::options {-layer -required- -box -required- -net ""} $args tiles::wire]
    variable wires
    set layer [dict get $o -layer]
    if {$layer ni $wires} {
        error "tiles::wire: a wire runs on [join [lrange $wires 0 end-1] {, }] or [lindex $wires end], not '$layer'"
    }
    set b [tiles::box_nm [dict get $o -box] "wire box"]
    set width [expr {min([lindex $b 2] - [lindex $b 0], [lindex $b 3] - [lindex $b 1])}]
    set least [tiles::rule ${layer}_width]
    if {$width < $least} {
        error "tiles::wire: $layer wire [tiles::box_um $b] is narrower than [tiles::um $least] um"
    }
    set plan [tiles::plan_new]
    tiles::plan_shape plan $layer $b
    tiles::plan_terminal plan wire [dict get $o -net] $layer $b
    dict set plan bbox $b
    return $plan
}

proc tiles::wire {args} {
    tiles::emit [tiles::plan_wire {*}$args]
}
