# ------------------------------------------------------------------------
# mirror.tcl                        common-centroid current mirror
# ------------------------------------------------------------------------

namespace eval tiles {
    variable row_gap 300   ;# between row boxes, above diff_space
}

# Device A is the reference, B the output.  Each pattern letter is one
# unit of two fingers as in tiles::pair; the rows of the pattern are
# stacked bottom to top.

proc tiles::mirror_pattern {proc ratio pattern} {
    if {![string is integer -strict $ratio] || $ratio < 1} {
        error "$proc: ratio 1:$ratio is not 1:N with N a whole number of at least 1"
    }

    # default: A in the middle of two equal rows, or at opposite ends
    if {$pattern eq ""} {
        if {$ratio % 2 == 0} {
            set half [string repeat B [expr {$ratio / 2}]]
            return [list $half\A$half $half\A$half]
        }
        set run [string repeat B $ratio]
        return [list A$run ${run}A]
    }

    if {[llength $pattern] < 2} {
        error "$proc: pattern '$pattern' needs at least two rows"
    }
    set length [string length [lindex $pattern 0]]
    set count {A 0 B 0}
    foreach row $pattern {
        if {![regexp {^[AB]+$} $row]} {
            error "$proc: pattern row '$row' must hold only the letters A and B"
        }
        if {[string length $row] != $length} {
            error "$proc: pattern rows '[join $pattern { }]' differ in length"
        }
        foreach letter [split $row ""] {dict incr count $letter}
    }
    set na [dict get $count A]
    set nb [dict get $count B]
    if {$na == 0 || $nb != $ratio * $na} {
        error "$proc: ratio 1:$ratio does not tile pattern '[join $pattern { }]' ($na units of A, $nb of B)"
    }
    return $pattern
}

proc tiles::plan_mirror {args} {
    variable row_gap
    set o [tiles::options {-device -required- -w -required- -l -required- -ratio -required-
        -pattern {} -dummies 1 -nets {DA DB G S} -centroid any -origin {0 0}} $args tiles::mirror]
    set proc tiles::mirror
    set required [tiles::check_centroid_option $proc [dict get $o -centroid]]
    lassign [tiles::check_mos [dict get $o -device] [dict get $o -w] [dict get $o -l] $proc] d wnm lnm
    if {[llength $wnm] != 1} {error "$proc: one finger width for both devices"}
    set nd [dict get $o -dummies]
    tiles::check_dummies $proc $nd
    set rows [tiles::mirror_pattern $proc [dict get $o -ratio] [dict get $o -pattern]]

    # nets; a gate net equal to DA makes A diode-connected
    if {[llength [dict get $o -nets]] != 4} {error "$proc: -nets takes DA DB G S"}
    lassign [dict get $o -nets] da db g s
    if {[llength [lsort -unique [list $da $db $s]]] != 3 || $g in [list $db $s]} {
        error "$proc: nets '[dict get $o -nets]' overlap; only G may equal DA"
    }
    set diode [expr {$g eq $da}]

    # rows of real units between rows of dummies; the rows name their gate
    # pads apart from every net, because G may be DA
    set pad mirror.gate
    set devices [dict create \
        A [dict create w $wnm gate $pad drain $da source $s side bottom] \
        B [dict create w $wnm gate $pad drain $db source $s side bottom]]
    set drains [dict create $da top $db bottom]
    set plans {}
    foreach row $rows {
        lassign [tiles::unit_row $row $devices $nd] fingers sd
        lappend plans [tiles::plan_row [dict get $o -device] $lnm $fingers $sd $drains [list $s]]
    }
    set nf [llength $fingers]
    set dummyRow [tiles::plan_row [dict get $o -device] $lnm \
        [lrepeat $nf [dict create w $wnm dummy 1]] [lrepeat [expr {$nf + 1}] $s] {} [list $s]]
    set plans [concat [lrepeat $nd $dummyRow] $plans [lrepeat $nd $dummyRow]]

    # stack the rows; every row starts its first region at x = 0
    set plan [tiles::plan_new]
    set wells {}
    set y 0
    set placed {}
    foreach p $plans {
        lassign [dict get $p bbox] x1 y1 x2 y2
        set dy [expr {$y - $y1}]
        foreach shape [dict get $p shapes] {
            lassign $shape layer box
            if {$layer eq "nwell"} {
                lappend wells [tiles::move $box 0 $dy]
            } else {
                tiles::plan_shape plan $layer [tiles::move $box 0 $dy]
            }
        }
        foreach gate [dict get $p gates] {
            dict lappend plan gates [list [lindex $gate 0] [tiles::move [lindex $gate 1] 0 $dy]]
        }
        set terms {}
        dict for {name t} [dict get $p terminals] {
            dict set terms $name [tiles::move [dict get $t box] 0 $dy]
        }
        lappend placed $terms
        set y [expr {$y2 + $dy + $row_gap}]
    }
    if {[llength $wells]} {
        tiles::plan_shape plan nwell [tiles::union $wells]
    }
    set real [lrange $placed $nd end-$nd]
    if {$required} {tiles::require_centroid $proc $plan [join $rows { }]}

    # m3 columns for DA, S and DB about the middle of the rows
    set xl [lindex [dict get [lindex $placed 0] $s] 0]
    set xr [lindex [dict get [lindex $placed 0] $s] 2]
    set stack [expr {280 + 2 * 45}]
    set pitch [expr {$stack + [tiles::rule m3_space]}]
    set xc [tiles::snap_down [expr {($xl + $xr) / 2.0 - $stack / 2.0}]]
    set columns [dict create $da [expr {$xc - $pitch}] $s $xc $db [expr {$xc + $pitch}]]
    dict for {net cx} $columns {
        set ys {}
        foreach terms $placed {
            if {![dict exists $terms $net]} continue
            lassign [dict get $terms $net] t1 ty1 t2 ty2
            set tc [expr {($ty1 + $ty2) / 2}]
            set v [list $cx [expr {$tc - $stack / 2}] [expr {$cx + $stack}] [expr {$tc + $stack / 2}]]
            tiles::plan_merge plan -shapes [tiles::plan_via_stack -from m2 -to m3 -box [tiles::box_um $v]]
            tiles::plan_shape plan m2 [list [expr {min($t1, $cx)}] $ty1 [expr {max($t2, $cx + $stack)}] $ty2]
            lappend ys [lindex $v 1] [lindex $v 3]
        }
        set col [list $cx [tcl::mathfunc::min {*}$ys] [expr {$cx + $stack}] [tcl::mathfunc::max {*}$ys]]
        tiles::plan_shape plan m3 $col
        tiles::plan_terminal plan $net $net m3 $col
    }

    # gate pads of the real rows joined by one m1 line at the right
    set pads [lmap terms $real {dict get $terms $pad}]
    set top [tcl::mathfunc::max {*}[lmap p $pads {lindex $p 3}]]
    lassign [lindex $pads 0] gx1 - gx2 -
    set gy1 [tcl::mathfunc::min {*}[lmap p $pads {lindex $p 1}]]

    # Diode connection: the line runs on up to the top row's DA track,
    # which is drawn out to it and joined by a via.
    if {$diode} {
        lassign [dict get [lindex $real end] $da] t1 ty1 t2 ty2
        set v [list $gx1 $ty1 [expr {$gx1 + $ty2 - $ty1}] $ty2]
        tiles::plan_merge plan -shapes [tiles::plan_via_stack -from m1 -to m2 -box [tiles::box_um $v]]
        tiles::plan_shape plan m2 [list $t1 $ty1 [lindex $v 2] $ty2]
        set top [expr {max($top, $ty2)}]
    }
    set line [list $gx1 $gy1 $gx2 $top]
    tiles::plan_shape plan m1 $line
    if {!$diode} {tiles::plan_terminal plan $g $g m1 $line}

    tiles::plan_bbox plan
    tiles::plan_place $plan [dict get $o -origin]
}

proc tiles::mirror {args} {
    tiles::emit [tiles::plan_mirror {*}$args]
}
