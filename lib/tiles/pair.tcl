# ------------------------------------------------------------------------
# pair.tcl                          matched pair and common-centroid quad
# ------------------------------------------------------------------------

namespace eval tiles {}

# Each pattern letter is one unit of two fingers around a shared drain
# (source, drain, source), so any order of letters shares diffusion and
# every device sees the same number of drain regions.

proc tiles::expand_pattern {proc pattern letters fingers} {
    if {![regexp {^[A-Z]+$} $pattern]} {
        error "$proc: pattern '$pattern' must be capital letters"
    }
    foreach ch [split $pattern ""] {
        if {$ch ni $letters} {
            error "$proc: unknown pattern letter '$ch' (devices are [join $letters {, }])"
        }
    }
    set reps {}
    foreach letter $letters n $fingers {
        if {![string is integer -strict $n] || $n < 2} {
            error "$proc: finger count '$n' of device $letter is not a whole number of at least 2"
        }
        if {$n % 2} {
            error "$proc: device $letter has an odd finger count $n; the pattern needs an even one"
        }
        set count [llength [lsearch -all [split $pattern ""] $letter]]
        if {$count == 0} {
            error "$proc: pattern '$pattern' has no unit of device $letter"
        }
        set units [expr {$n / 2}]
        if {$units % $count} {
            error "$proc: $n fingers of device $letter do not fill whole repeats of '$pattern'"
        }
        lappend reps [expr {$units / $count}]
    }
    if {[llength [lsort -unique $reps]] != 1} {
        error "$proc: finger counts [join $fingers {, }] need different repeats of '$pattern'"
    }
    string repeat $pattern [lindex $reps 0]
}

# fingers and regions of a row of units; devices: letter -> dict of
# w (nm), gate, drain, source, side
proc tiles::unit_row {units devices ndummies} {
    set fingers {}
    set sd {}
    set first [dict get $devices [string index $units 0]]
    set last [dict get $devices [string index $units end]]

    for {set i 0} {$i < $ndummies} {incr i} {
        lappend fingers [dict create w [dict get $first w] dummy 1]
        lappend sd [dict get $first source]
    }
    set prev ""
    foreach letter [split $units ""] {
        set d [dict get $devices $letter]
        set s [dict get $d source]
        if {$prev ne "" && $prev ne $s} {
            lset sd end [list $prev $s]
        } elseif {$prev eq ""} {
            lappend sd $s
        }
        foreach k {0 1} {
            lappend fingers [dict create gate [dict get $d gate] w [dict get $d w] \
                side [dict get $d side] device $letter dummy 0]
        }
        lappend sd [dict get $d drain] $s
        set prev $s
    }
    if {[llength $sd] == [llength $fingers]} {lappend sd $prev}
    for {set i 0} {$i < $ndummies} {incr i} {
        lappend fingers [dict create w [dict get $last w] dummy 1]
        lappend sd [dict get $last source]
    }
    list $fingers $sd
}

proc tiles::check_count {proc what n least} {
    if {![string is integer -strict $n] || $n < $least} {
        error "$proc: $what '$n' is not a whole number of at least $least"
    }
}

proc tiles::check_dummies {proc n} {
    tiles::check_count $proc "dummy count" $n 1
}

proc tiles::widths {proc w n} {
    if {[llength $w] == 1} {return [lrepeat $n [lindex $w 0]]}
    if {[llength $w] != $n} {
        error "$proc: give one finger width or $n, got [llength $w]"
    }
    return $w
}

# ---------------------------------------------------------------- pair

proc tiles::plan_pair {args} {
    set o [tiles::options {-device -required- -w -required- -l -required- -fingers 4
        -pattern ABBA -dummies 1 -nets {DA DB GA GB S} -centroid any -origin {0 0}} $args tiles::pair]
    set proc tiles::pair
    set required [tiles::check_centroid_option $proc [dict get $o -centroid]]
    set w [tiles::widths $proc [dict get $o -w] 2]
    lassign [tiles::check_mos [dict get $o -device] $w [dict get $o -l] $proc] d wnm lnm
    tiles::check_dummies $proc [dict get $o -dummies]
    if {[llength [dict get $o -nets]] != 5} {
        error "$proc: -nets takes DA DB GA GB S"
    }
    lassign [dict get $o -nets] da db ga gb s
    if {[llength [lsort -unique [list $da $db $ga $gb $s]]] != 5} {
        error "$proc: the five nets must differ"
    }
    set n [dict get $o -fingers]
    set units [tiles::expand_pattern $proc [dict get $o -pattern] {A B} [list $n $n]]

    set devices [dict create \
        A [dict create w [lindex $wnm 0] gate $ga drain $da source $s side top] \
        B [dict create w [lindex $wnm 1] gate $gb drain $db source $s side bottom]]
    lassign [tiles::unit_row $units $devices [dict get $o -dummies]] fingers sd
    set plan [tiles::plan_row [dict get $o -device] $lnm $fingers $sd \
        [dict create $da top $db bottom] [list $s]]
    if {$required} {tiles::require_centroid $proc $plan [dict get $o -pattern]}
    tiles::plan_place $plan [dict get $o -origin]
}

proc tiles::pair {args} {
    tiles::emit [tiles::plan_pair {*}$args]
}

# ---------------------------------------------------------------- quad
#
# Devices A and B form the first pair (source SA), C and D the second
# (source SB).  Drains are named a device, so the pre-amplifier's cross
# coupling is drawn in the row: a net shared by two devices is one track.

proc tiles::plan_quad {args} {
    set o [tiles::options {-device -required- -w -required- -l -required- -fingers 4
        -pattern ABCDDCBA -dummies 1 -gates {GA GB GC GD} -drains {DA DB DC DD}
        -sources {SA SB} -centroid any -origin {0 0}} $args tiles::quad]
    set proc tiles::quad
    set required [tiles::check_centroid_option $proc [dict get $o -centroid]]
    set w [tiles::widths $proc [dict get $o -w] 4]
    lassign [tiles::check_mos [dict get $o -device] $w [dict get $o -l] $proc] d wnm lnm
    tiles::check_dummies $proc [dict get $o -dummies]
    foreach key {-gates -drains} {
        if {[llength [dict get $o $key]] != 4} {error "$proc: $key takes four nets"}
    }
    if {[llength [dict get $o -sources]] != 2} {error "$proc: -sources takes two nets"}
    set n [dict get $o -fingers]
    set units [tiles::expand_pattern $proc [dict get $o -pattern] {A B C D} [list $n $n $n $n]]

    lassign [dict get $o -sources] sa sb
    set devices {}
    set drainSide {}
    foreach letter {A B C D} g [dict get $o -gates] dn [dict get $o -drains] \
            s [list $sa $sa $sb $sb] side {top bottom top bottom} wi $wnm {
        if {![dict exists $drainSide $dn]} {dict set drainSide $dn $side}
        dict set devices $letter [dict create w $wi gate $g drain $dn source $s side $side]
    }
    set all [concat [dict get $o -gates] [dict keys $drainSide] $sa $sb]
    if {[llength [lsort -unique $all]] != [llength $all]} {
        error "$proc: gate, drain and source nets overlap: $all"
    }
    lassign [tiles::unit_row $units $devices [dict get $o -dummies]] fingers sd
    set plan [tiles::plan_row [dict get $o -device] $lnm $fingers $sd $drainSide [list $sa $sb]]
    if {$required} {tiles::require_centroid $proc $plan [dict get $o -pattern]}
    tiles::plan_place $plan [dict get $o -origin]
}

proc tiles::quad {args} {
    tiles::emit [tiles::plan_quad {*}$args]
}
