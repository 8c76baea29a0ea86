# ------------------------------------------------------------------------
# mos.tcl                           MOS finger row with routing tracks
# ------------------------------------------------------------------------

namespace eval tiles {
    # painting order, so that no later paint covers a contact
    variable order {nwell ndiff pdiff psd nsd poly xhrpoly li m1 m2 m3 m4 m5
                    ndc pdc psc nsc pc xpc mcon via via2 via3 via4}

    # fixed dimensions of the row, in nm
    variable sd_width    290   ;# contact 170 with 60 to the gate each side
    variable lane_height 170   ;# li lane, as wide as its poly contact
    variable lane_pitch  460   ;# lane, pad growth 60 twice, li space 170
    variable pad_size    290   ;# li to m1 pad
    variable dummy_pad   340   ;# poly to li pad of the dummies
    variable via_tile    260   ;# Magic's via1 tile, cut and via.4a
    variable via_end      30   ;# via.5a less via.4a
    variable track_width 320   ;# via1 tile with 30 of m2 each way
    variable track_space 140
}

# sizes of a MOS device, checked against the kit's minimum and the grid
proc tiles::check_mos {device w l proc} {
    set d [tiles::device $device]
    if {[dict get $d kind] ne "mos"} {
        error "$proc: '$device' is not a MOS device"
    }
    set lnm [tiles::nm $l "length"]
    if {$lnm < round([dict get $d lmin] * 1000)} {
        error "$proc: length $l um is below the minimum [dict get $d lmin] um of $device"
    }
    set wnm {}
    foreach v $w {
        set n [tiles::nm $v "width"]
        if {$n < round([dict get $d wmin] * 1000)} {
            error "$proc: width $v um is below the minimum [dict get $d wmin] um of $device"
        }
        lappend wnm $n
    }
    if {[llength $wnm] == 0} {error "$proc: no width given"}
    list $d $wnm $lnm
}

# ---------------------------------------------------------------- row plan
#
# fingers  one dict a finger: width (nm), dummy flag, and for a real
#          finger its gate net and head side (top or bottom)
# sd       one net a source/drain region, one more than the fingers; a
#          pair of nets {left right} breaks the diffusion there
# drains   net -> side, for nets routed on a track outside the row
# sources  nets routed on tracks through the middle of the row
#
# Gate nets run on li lanes beside the diffusion, one lane a net and side,
# each with an m1 pad at one end of the row.  Dummies are tied on li to
# their outer source/drain region.

proc tiles::plan_row {device lnm fingers sd drains sources} {
    set d [tiles::device $device]
    set plan [tiles::plan_new]

    lassign [tiles::row_regions $lnm $fingers $sd] regions gates
    lassign [tiles::row_fingers plan $fingers $gates] ys ytop ybot
    set strips [tiles::row_diffusion plan $d $fingers $regions $ys]
    lassign [tiles::row_lanes $fingers $ytop $ybot] lanes laneY laneReach
    lassign [tiles::row_dummies plan $fingers $gates $strips $lanes $laneReach $ytop $ybot] \
        dummyPad padReach
    set contactX [tiles::row_straps plan $fingers $gates $ys $laneY]

    # row ends, beyond which the gate pads lie
    set xr [lindex [dict get [lindex $strips end] box] 2]
    set xl [lindex [dict get [lindex $strips 0] box] 0]
    tiles::row_gate_pads plan $fingers $gates $lanes $laneY $contactX $xl $xr

    set trackY [tiles::row_tracks $drains $sources $laneReach $dummyPad $padReach $ytop $ybot]
    tiles::row_track_shapes plan $strips $trackY $drains $sources $xl $xr

    # n-well over p-channel rows
    if {[dict get $d well] ne ""} {
        set db [list [dict get [lindex $regions 0] x1] $ybot [dict get [lindex $regions end] x2] $ytop]
        tiles::plan_shape plan nwell [tiles::grow $db [tiles::rule nwell_pdiff]]
    }

    tiles::plan_bbox plan
    return $plan
}

# x positions of source/drain regions and gates
proc tiles::row_regions {lnm fingers sd} {
    variable sd_width
    set nf [llength $fingers]
    set x 0
    set regions {}
    set gates {}
    lappend regions [dict create net [lindex $sd 0] x1 $x left -1 right 0]
    incr x $sd_width
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [list $x [expr {$x + $lnm}]]
        incr x $lnm
        set net [lindex $sd [expr {$i + 1}]]
        lassign [list [lindex $net 0] [lindex $net end]] lnet rnet
        set wi [dict get [lindex $fingers $i] w]
        set next [expr {$i + 1 < $nf ? $i + 1 : -1}]
        if {$next >= 0 && ([llength $net] == 2 || [dict get [lindex $fingers $next] w] != $wi)} {
            lappend regions [dict create net $lnet x1 $x left $i right -1]
            incr x [expr {$sd_width + [tiles::rule diff_space]}]
            lappend regions [dict create net $rnet x1 $x left -1 right $next]
        } else {
            lappend regions [dict create net $net x1 $x left $i right $next]
        }
        incr x $sd_width
    }
    set regions [lmap r $regions {dict set r x2 [expr {[dict get $r x1] + $sd_width}]}]
    list $regions $gates
}

# Each finger's diffusion in y, centred on y = 0, and the gate areas of
# the devices of a matched array.  Returns the extents and the row's top
# and bottom.
proc tiles::row_fingers {planVar fingers gates} {
    upvar 1 $planVar plan
    set nf [llength $fingers]
    set ys {}
    foreach f $fingers {
        set w [dict get $f w]
        set y1 [expr {-[tiles::snap_down [expr {$w / 2.0}]]}]
        lappend ys [list $y1 [expr {$y1 + $w}]]
    }
    set ytop [tcl::mathfunc::max {*}[lmap y $ys {lindex $y 1}]]

    # gate areas
    for {set i 0} {$i < $nf} {incr i} {
        set f [lindex $fingers $i]
        if {[dict get $f dummy] || ![dict exists $f device]} continue
        lassign [lindex $gates $i] g1 g2
        lassign [lindex $ys $i] y1 y2
        dict lappend plan gates [list [dict get $f device] [list $g1 $y1 $g2 $y2]]
    }
    set ybot [tcl::mathfunc::min {*}[lmap y $ys {lindex $y 0}]]
    list $ys $ytop $ybot
}

# Diffusion, one box a finger from its left region to its right one, and
# contacts, li and m1 on each region.  Returns the m1 strips.
proc tiles::row_diffusion {planVar d fingers regions ys} {
    upvar 1 $planVar plan
    variable via_tile
    set half [expr {$via_tile / 2}]
    set diff [dict get $d diff]
    set cont [dict get $d contact]
    set nf [llength $fingers]

    foreach r $regions {
        if {[dict get $r right] >= 0} {dict set from [dict get $r right] [dict get $r x1]}
        if {[dict get $r left] >= 0} {dict set to [dict get $r left] [dict get $r x2]}
    }
    for {set i 0} {$i < $nf} {incr i} {
        lassign [lindex $ys $i] y1 y2
        tiles::plan_shape plan $diff [list [dict get $from $i] $y1 [dict get $to $i] $y2]
    }

    # contacts, li and m1
    set strips {}
    foreach r $regions {
        set lo -1e9
        set hi 1e9
        foreach side {left right} {
            set i [dict get $r $side]
            if {$i < 0} continue
            lassign [lindex $ys $i] y1 y2
            set lo [expr {max($lo, $y1)}]
            set hi [expr {min($hi, $y2)}]
        }
        set e [tiles::rule diff_licon_end]
        set c [list [expr {[dict get $r x1] + $e}] [expr {int($lo) + $e}] \
                    [expr {[dict get $r x2] - $e}] [expr {int($hi) - $e}]]
        tiles::plan_shape plan $cont $c
        tiles::plan_shape plan li [tiles::grow_xy $c 0 [tiles::rule li_licon_end]]
        tiles::plan_shape plan mcon $c
        set xc [expr {([lindex $c 0] + [lindex $c 2]) / 2}]
        set m [list [expr {$xc - $half}] [expr {[lindex $c 1] - [tiles::rule m1_mcon_end]}] \
                    [expr {$xc + $half}] [expr {[lindex $c 3] + [tiles::rule m1_mcon_end]}]]
        lappend strips [dict create net [dict get $r net] box $m xc $xc contact $c]
    }
    return $strips
}

# Gate lanes on each side, one a gate net.  Returns the lanes' nets by
# side, each lane's edges in y, and each side's reach out from the
# diffusion, pads included.
proc tiles::row_lanes {fingers ytop ybot} {
    variable lane_height
    variable lane_pitch
    variable pad_size
    set lanes {top {} bottom {}}
    foreach f $fingers {
        if {[dict get $f dummy]} continue
        set side [dict get $f side]
        set g [dict get $f gate]
        if {$g ni [dict get $lanes $side]} {dict lappend lanes $side $g}
    }

    # lane k: li from base + k * pitch; base clears the other fingers' end
    # caps by the poly space and the strap's own enclosure
    set base [expr {[tiles::rule poly_endcap] + [tiles::rule poly_space] + [tiles::rule poly_licon_end]}]
    set laneY {}
    foreach side {top bottom} {
        set k 0
        foreach g [dict get $lanes $side] {
            set off [expr {$base + $k * $lane_pitch}]
            if {$side eq "top"} {
                set y1 [expr {$ytop + $off}]
            } else {
                set y1 [expr {$ybot - $off - $lane_height}]
            }
            dict set laneY $side,$g [list $y1 [expr {$y1 + $lane_height}]]
            incr k
        }
    }

    # end of the lanes on each side
    foreach side {top bottom} {
        set n [llength [dict get $lanes $side]]
        set growth [expr {($pad_size - $lane_height) / 2}]
        set reach [expr {$base + ($n > 0 ? ($n - 1) * $lane_pitch + $lane_height + $growth : -[tiles::rule poly_licon_end])}]
        dict set laneReach $side $reach
    }
    list $lanes $laneY $laneReach
}

# The dummies' poly to their pads.  Left dummies are tied below the row
# and right dummies above it, each on li to its outer region, where no
# gate lane runs.  Returns the pad of each end and each side's reach.
proc tiles::row_dummies {planVar fingers gates strips lanes laneReach ytop ybot} {
    upvar 1 $planVar plan
    variable dummy_pad
    variable pad_size
    variable lane_height
    set nf [llength $fingers]
    set leftDummies {}
    set rightDummies {}
    set seenReal 0
    for {set i 0} {$i < $nf} {incr i} {
        set f [lindex $fingers $i]
        if {[dict get $f dummy]} {
            if {$seenReal} {lappend rightDummies $i} else {lappend leftDummies $i}
        } else {
            set seenReal 1
        }
    }

    set dummyPad {}
    set padReach {}
    foreach {end group} [list left $leftDummies right $rightDummies] {
        if {[llength $group] == 0} continue
        set side [expr {$end eq "left" ? "bottom" : "top"}]
        set x1 [lindex $gates [lindex $group 0] 0]
        set x2 [lindex $gates [lindex $group end] 1]
        set xc [expr {($x1 + $x2) / 2}]
        set hw [tiles::snap_up [expr {max($dummy_pad, $x2 - $x1) / 2.0}]]
        set reach [expr {[dict get $laneReach $side] + [tiles::rule li_space]}]
        # clear the gate straps by the poly space too, as a strap widened
        # over a lone short finger comes within 0.15 um of the pad
        if {[llength [dict get $lanes $side]]} {
            set strapEdge [expr {[dict get $laneReach $side] - ($pad_size - $lane_height) / 2 + [tiles::rule poly_licon_end]}]
            set reach [expr {max($reach, $strapEdge + [tiles::rule poly_space])}]
        }
        if {$side eq "top"} {
            set pb [list [expr {$xc - $hw}] [expr {$ytop + $reach}] [expr {$xc + $hw}] [expr {$ytop + $reach + $dummy_pad}]]
        } else {
            set pb [list [expr {$xc - $hw}] [expr {$ybot - $reach - $dummy_pad}] [expr {$xc + $hw}] [expr {$ybot - $reach}]]
        }
        dict set dummyPad $end $pb
        dict set padReach $side [expr {$reach + $dummy_pad}]
        tiles::plan_merge plan -shapes [tiles::plan_via_stack -from poly -to li -box [tiles::box_um $pb]]
        foreach i $group {
            lassign [lindex $gates $i] g1 g2
            if {$side eq "top"} {
                tiles::plan_shape plan poly [list $g1 [expr {$ybot - [tiles::rule poly_endcap]}] $g2 [lindex $pb 1]]
            } else {
                tiles::plan_shape plan poly [list $g1 [lindex $pb 3] $g2 [expr {$ytop + [tiles::rule poly_endcap]}]]
            }
        }

        # li from the outer region's contact to the pad
        set c [dict get [lindex $strips [expr {$end eq "left" ? 0 : [llength $strips] - 1}]] contact]
        lassign $c c1 c2 c3 c4
        lassign $pb p1 p2 p3 p4
        if {$side eq "top"} {
            tiles::plan_shape plan li [list $c1 $c2 $c3 $p4]
            tiles::plan_shape plan li [list $p1 $p2 $c3 $p4]
        } else {
            tiles::plan_shape plan li [list $c1 $p2 $c3 $c4]
            tiles::plan_shape plan li [list $c1 $p2 $p3 $p4]
        }
    }
    list $dummyPad $padReach
}

# Gate straps, consecutive real fingers with one gate net sharing one, and
# the fingers' poly to them.  Returns the edges in x of every contact.
proc tiles::row_straps {planVar fingers gates ys laneY} {
    upvar 1 $planVar plan
    set nf [llength $fingers]
    set groups {}
    set cur {}
    for {set i 0} {$i < $nf} {incr i} {
        set f [lindex $fingers $i]
        if {[dict get $f dummy]} {
            if {[llength $cur]} {lappend groups $cur; set cur {}}
            continue
        }
        if {[llength $cur] && [dict get [lindex $fingers [lindex $cur 0]] gate] ne [dict get $f gate]} {
            lappend groups $cur
            set cur {}
        }
        lappend cur $i
    }
    if {[llength $cur]} {lappend groups $cur}

    set contactX {}
    foreach group $groups {
        set f [lindex $fingers [lindex $group 0]]
        set side [dict get $f side]
        lassign [dict get $laneY $side,[dict get $f gate]] ly1 ly2
        set x1 [lindex $gates [lindex $group 0] 0]
        set x2 [lindex $gates [lindex $group end] 1]
        set need [expr {[tiles::rule licon_size] + 2 * [tiles::rule poly_licon]}]
        if {$x2 - $x1 < $need} {
            set xc [expr {($x1 + $x2) / 2}]
            set x1 [tiles::snap_down [expr {$xc - $need / 2.0}]]
            set x2 [expr {$x1 + $need}]
        }
        set e [tiles::rule poly_licon_end]
        tiles::plan_shape plan poly [list $x1 [expr {$ly1 - $e}] $x2 [expr {$ly2 + $e}]]
        tiles::plan_shape plan pc [list [expr {$x1 + [tiles::rule poly_licon]}] $ly1 \
                                        [expr {$x2 - [tiles::rule poly_licon]}] $ly2]
        lappend contactX [expr {$x1 + [tiles::rule poly_licon]}] [expr {$x2 - [tiles::rule poly_licon]}]
        foreach i $group {
            lassign [lindex $gates $i] g1 g2
            lassign [lindex $ys $i] y1 y2
            if {$side eq "top"} {
                tiles::plan_shape plan poly [list $g1 [expr {$y1 - [tiles::rule poly_endcap]}] $g2 $ly1]
            } else {
                tiles::plan_shape plan poly [list $g1 $ly2 $g2 [expr {$y2 + [tiles::rule poly_endcap]}]]
            }
        }
    }
    return $contactX
}

# Top lanes run from pads at the left end to the last real finger, bottom
# lanes from the first real finger to pads at the right end, so that no
# lane crosses a dummy; the nearest lane gets the nearest pad.
proc tiles::row_gate_pads {planVar fingers gates lanes laneY contactX xl xr} {
    upvar 1 $planVar plan
    variable pad_size
    set nf [llength $fingers]
    set real {}
    for {set i 0} {$i < $nf} {incr i} {
        if {![dict get [lindex $fingers $i] dummy]} {lappend real $i}
    }
    if {[llength $real]} {
        set gx1 [expr {[tcl::mathfunc::min [lindex $gates [lindex $real 0] 0] {*}$contactX] - [tiles::rule li_licon_end]}]
        set gx2 [expr {[tcl::mathfunc::max [lindex $gates [lindex $real end] 1] {*}$contactX] + [tiles::rule li_licon_end]}]
    }
    set step [expr {$pad_size + [tiles::rule li_space]}]
    foreach side {top bottom} {
        set k 0
        foreach g [dict get $lanes $side] {
            lassign [dict get $laneY $side,$g] ly1 ly2
            set yc [expr {($ly1 + $ly2) / 2}]
            if {$side eq "top"} {
                set px2 [expr {$xl - [tiles::rule m1_space] - $k * $step}]
                set pad [list [expr {$px2 - $pad_size}] [expr {$yc - $pad_size / 2}] $px2 [expr {$yc + $pad_size / 2}]]
                tiles::plan_shape plan li [list [lindex $pad 0] $ly1 $gx2 $ly2]
            } else {
                set px1 [expr {$xr + [tiles::rule m1_space] + $k * $step}]
                set pad [list $px1 [expr {$yc - $pad_size / 2}] [expr {$px1 + $pad_size}] [expr {$yc + $pad_size / 2}]]
                tiles::plan_shape plan li [list $gx1 $ly1 [lindex $pad 2] $ly2]
            }
            tiles::plan_merge plan -shapes [tiles::plan_via_stack -from li -to m1 -box [tiles::box_um $pad]]
            tiles::plan_terminal plan $g $g m1 $pad
            incr k
        }
    }
}

# Source tracks run through the middle of the row, drain tracks beyond
# the lanes and the dummy pads, equally far out on both sides.  Returns
# each net's track edges in y.
proc tiles::row_tracks {drains sources laneReach dummyPad padReach ytop ybot} {
    variable dummy_pad
    variable track_width
    variable track_space
    set ns [llength $sources]
    set span [expr {$ns * $track_width + ($ns - 1) * $track_space}]
    set ty [expr {-[tiles::snap_down [expr {$span / 2.0}]]}]
    set trackY {}
    foreach net $sources {
        dict set trackY $net [list $ty [expr {$ty + $track_width}]]
        incr ty [expr {$track_width + $track_space}]
    }

    # drain tracks
    set reach [tcl::mathfunc::max {*}[dict values $laneReach]]
    if {[dict size $dummyPad]} {
        set reach [tcl::mathfunc::max [expr {$reach + [tiles::rule li_space] + $dummy_pad}] {*}[dict values $padReach]]
    }
    incr reach [tiles::rule m2_space]
    foreach side {top bottom} {
        set k 0
        dict for {net s} $drains {
            if {$s ne $side} continue
            set off [expr {$reach + $k * ($track_width + $track_space)}]
            if {$side eq "top"} {
                set y1 [expr {$ytop + $off}]
            } else {
                set y1 [expr {$ybot - $off - $track_width}]
            }
            dict set trackY $net [list $y1 [expr {$y1 + $track_width}]]
            incr k
        }
    }
    return $trackY
}

# the strips on to their tracks, one via each, and the m2 tracks
proc tiles::row_track_shapes {planVar strips trackY drains sources xl xr} {
    upvar 1 $planVar plan
    variable via_tile
    variable via_end
    set half [expr {$via_tile / 2}]

    # drain tracks all span the drain strips, source tracks the row
    set dx1 [tcl::mathfunc::min {*}[lmap s $strips {
        expr {[dict exists $drains [dict get $s net]] ? [lindex [dict get $s box] 0] : 1e9}}]]
    set dx2 [tcl::mathfunc::max {*}[lmap s $strips {
        expr {[dict exists $drains [dict get $s net]] ? [lindex [dict get $s box] 2] : -1e9}}]]

    # Source strips run the full height of the tracks, so that every drain
    # strip has a source strip beside it on both sides, whatever the pattern.
    set ty1 [tcl::mathfunc::min {*}[lmap t [dict values $trackY] {lindex $t 0}]]
    set ty2 [tcl::mathfunc::max {*}[lmap t [dict values $trackY] {lindex $t 1}]]

    foreach s $strips {
        set net [dict get $s net]
        if {![dict exists $trackY $net]} {
            error "tiles: internal, no track for net '$net'"
        }
        lassign [dict get $trackY $net] t1 t2
        set xc [dict get $s xc]
        lassign [dict get $s box] m1 m2y1 m2 m2y2
        set tc [expr {($t1 + $t2) / 2}]
        set v [list [expr {$xc - $half}] [expr {$tc - $half}] [expr {$xc + $half}] [expr {$tc + $half}]]
        set y1 [expr {min($m2y1, $tc - $half - $via_end)}]
        set y2 [expr {max($m2y2, $tc + $half + $via_end)}]
        if {$net in $sources} {
            set y1 [expr {min($y1, $ty1)}]
            set y2 [expr {max($y2, $ty2)}]
        }
        tiles::plan_shape plan m1 [list $m1 $y1 $m2 $y2]
        tiles::plan_shape plan via $v
    }
    dict for {net t} $trackY {
        lassign $t t1 t2
        if {[dict exists $drains $net]} {
            set box [list [expr {int($dx1)}] $t1 [expr {int($dx2)}] $t2]
        } else {
            set box [list $xl $t1 $xr $t2]
        }
        tiles::plan_shape plan m2 $box
        tiles::plan_terminal plan $net $net m2 $box
    }
}

# place a plan with its bounding box's lower-left corner at the origin
proc tiles::plan_place {plan origin} {
    if {[llength $origin] != 2} {error "tiles: origin '$origin' needs two coordinates"}
    lassign [lmap v $origin {tiles::nm $v origin}] ox oy
    lassign [dict get $plan bbox] x1 y1
    set dx [expr {$ox - $x1}]
    set dy [expr {$oy - $y1}]
    set plan [tiles::plan_boxes $plan [list apply {{dx dy box} {tiles::move $box $dx $dy}} $dx $dy]]
    dict set plan bbox [tiles::move [dict get $plan bbox] $dx $dy]
    return $plan
}

# ---------------------------------------------------------------- mos

proc tiles::plan_mos {args} {
    set o [tiles::options {-device -required- -w -required- -l -required- -fingers 1
        -dummies 1 -nets {D G S} -origin {0 0}} $args tiles::mos]
    lassign [tiles::check_mos [dict get $o -device] [dict get $o -w] [dict get $o -l] tiles::mos] \
        d wnm lnm
    if {[llength $wnm] != 1} {error "tiles::mos: one width for all fingers"}
    set n [dict get $o -fingers]
    tiles::check_count tiles::mos "finger count" $n 1
    set nd [dict get $o -dummies]
    tiles::check_count tiles::mos "dummy count" $nd 0
    if {[llength [dict get $o -nets]] != 3} {
        error "tiles::mos: -nets takes drain, gate and source"
    }
    lassign [dict get $o -nets] dn gn sn
    if {[llength [lsort -unique [list $dn $gn $sn]]] != 3} {
        error "tiles::mos: the three nets must differ"
    }

    set fingers {}
    set sd {}
    for {set i 0} {$i < $nd} {incr i} {
        lappend fingers [dict create w $wnm dummy 1]
        lappend sd $sn
    }
    for {set i 0} {$i < $n} {incr i} {
        lappend fingers [dict create gate $gn w $wnm side bottom dummy 0]
        lappend sd [expr {$i % 2 ? $dn : $sn}]
    }
    set last [expr {$n % 2 ? $dn : $sn}]
    for {set i 0} {$i < $nd} {incr i} {
        lappend fingers [dict create w $wnm dummy 1]
        lappend sd $last
    }
    lappend sd $last

    set drains [dict create $dn top]
    set plan [tiles::plan_row [dict get $o -device] $lnm $fingers $sd $drains [list $sn]]
    tiles::plan_place $plan [dict get $o -origin]
}

proc tiles::mos {args} {
    tiles::emit [tiles::plan_mos {*}$args]
}
