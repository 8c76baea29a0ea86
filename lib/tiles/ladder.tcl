# ------------------------------------------------------------------------
# ladder.tcl                        res_high_po units in series
# ------------------------------------------------------------------------

namespace eval tiles {}

# ---------------------------------------------------------------- ladder
#
# Each stripe is an xpc head, an xhrpoly body and another head, the
# stripes side by side at one pitch.  Units run alternately up and down,
# so node k joins units k-1 and k with an m1 strap over their heads, at
# the top for odd k.  Dummy stripes have both heads on one m1 spine and
# are tied to the neighbouring end tap.
#
# The length is the kit's l, measured between the contact cuts of the two
# heads, which is what Magic extracts; the drawn body is shorter by the
# cut inset at each end.

proc tiles::plan_ladder {args} {
    set o [tiles::options {-width -required- -length -required- -units 1
        -dummies 1 -nets -required- -origin {0 0}} $args tiles::ladder]
    set proc tiles::ladder

    # sizes
    set widths [dict get [tiles::device res_high_po] widths]
    set w [tiles::nm [dict get $o -width] width]
    if {$w ni [lmap v $widths {expr {round($v * 1000)}}]} {
        error "$proc: width [dict get $o -width] um is not one the kit models for\
            res_high_po ([join $widths {, }] um)"
    }
    set l [tiles::nm [dict get $o -length] length]
    set least [expr {[tiles::rule res_body_min] + 2 * [tiles::rule res_cut_inset]}]
    if {$l < $least} {
        error "$proc: length [dict get $o -length] um is below the minimum\
            [tiles::um $least] um of res_high_po"
    }

    # counts and nets
    set units [dict get $o -units]
    tiles::check_count $proc "unit count" $units 1
    set dummies [dict get $o -dummies]
    tiles::check_count $proc "dummy count" $dummies 0
    set nets [dict get $o -nets]
    if {[llength $nets] != $units + 1} {
        error "$proc: $units units take [expr {$units + 1}] tap nets, got [llength $nets]"
    }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "$proc: the tap nets must differ: $nets"
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$proc: '$net' is not a net name"
        }
    }

    # stripes, left to right
    set head [tiles::rule res_head]
    set body [expr {$l - 2 * [tiles::rule res_cut_inset]}]
    set height [expr {2 * $head + $body}]
    set pitch [expr {$w + [tiles::rule res_space]}]
    set inset [tiles::rule m1_mcon_end]
    set count [expr {$units + 2 * $dummies}]
    set plan [tiles::plan_new]
    set heads {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i * $pitch}]
        set ends [dict create \
            bottom [list $x 0 [expr {$x + $w}] $head] \
            top    [list $x [expr {$head + $body}] [expr {$x + $w}] $height]]
        tiles::plan_shape plan xhrpoly [list $x $head [expr {$x + $w}] [expr {$head + $body}]]
        dict for {end b} $ends {
            tiles::plan_shape plan xpc $b
            tiles::plan_shape plan m1 $b
            tiles::plan_shape plan mcon [tiles::grow $b -$inset]
        }
        lappend heads $ends
        if {$i < $dummies || $i >= $dummies + $units} {
            tiles::plan_shape plan m1 [list $x 0 [expr {$x + $w}] $height]
        }
    }

    # taps, the end ones reaching over their dummies
    for {set k 0} {$k <= $units} {incr k} {
        set end [expr {$k % 2 ? "top" : "bottom"}]
        if {$k == 0} {
            set first 0
            set last $dummies
        } elseif {$k == $units} {
            set first [expr {$dummies + $units - 1}]
            set last [expr {$count - 1}]
        } else {
            set first [expr {$dummies + $k - 1}]
            set last [expr {$dummies + $k}]
        }
        lassign [dict get [lindex $heads $first] $end] x1 y1
        lassign [dict get [lindex $heads $last] $end] - - x2 y2
        set strap [list $x1 $y1 $x2 $y2]
        if {$last > $first} {tiles::plan_shape plan m1 $strap}
        set net [lindex $nets $k]
        tiles::plan_terminal plan $net $net m1 $strap
    }

    tiles::plan_bbox plan
    tiles::plan_place $plan [dict get $o -origin]
}

proc tiles::ladder {args} {
    tiles::emit [tiles::plan_ladder {*}$args]
}
