# ------------------------------------------------------------------------
# guard_ring.tcl                    closed tap ring around a box
# ------------------------------------------------------------------------

namespace eval tiles {}

proc tiles::plan_guard_ring {args} {
    set o [tiles::options {-kind -required- -box -required- -net -required-
        -width 0.29} $args tiles::guard_ring]
    set proc tiles::guard_ring
    set kind [dict get $o -kind]
    switch -- $kind {
        p {set tap psd; set cut psc}
        n {set tap nsd; set cut nsc}
        default {error "$proc: ring kind '$kind' must be p (p+ tap to VSS) or n (n+ tap in n-well to VDD)"}
    }
    set net [dict get $o -net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "$proc: '$net' is not a net name"
    }
    set b [tiles::box_nm [dict get $o -box] "ring box"]
    set wd [tiles::nm [dict get $o -width] "ring width"]
    if {$wd < 290} {
        error "$proc: ring width [dict get $o -width] um is below 0.29 um (contact 0.17 with 0.06 of tap each side)"
    }
    lassign $b x1 y1 x2 y2

    set sides [dict create \
        bottom [list [expr {$x1 - $wd}] [expr {$y1 - $wd}] [expr {$x2 + $wd}] $y1] \
        top    [list [expr {$x1 - $wd}] $y2 [expr {$x2 + $wd}] [expr {$y2 + $wd}]] \
        left   [list [expr {$x1 - $wd}] $y1 $x1 $y2] \
        right  [list $x2 $y1 [expr {$x2 + $wd}] $y2]]

    set plan [tiles::plan_new]
    set inset [expr {($wd - 170) / 2}]
    set endcap [tiles::rule tap_licon_end]
    dict for {side r} $sides {
        lassign $r a1 b1 a2 b2
        tiles::plan_shape plan $tap $r
        tiles::plan_shape plan li $r
        tiles::plan_shape plan m1 $r
        if {$side in {bottom top}} {
            set c [list [expr {$a1 + $endcap}] [expr {$b1 + $inset}] [expr {$a2 - $endcap}] [expr {$b2 - $inset}]]
        } else {
            set c [list [expr {$a1 + $inset}] [expr {$b1 + 170}] [expr {$a2 - $inset}] [expr {$b2 - 170}]]
        }

        # a side too short for a contact is tied through its corners
        if {[lindex $c 3] - [lindex $c 1] >= 170} {
            tiles::plan_shape plan $cut $c
            tiles::plan_shape plan mcon $c
        }
        tiles::plan_terminal plan $side $net m1 $r
    }
    set outer [tiles::grow $b $wd]
    if {$kind eq "n"} {
        tiles::plan_shape plan nwell [tiles::grow $outer [tiles::rule nwell_ntap]]
    }
    dict set plan bbox $outer
    return $plan
}

proc tiles::guard_ring {args} {
    tiles::emit [tiles::plan_guard_ring {*}$args]
}
