# ------------------------------------------------------------------------
# route.tcl                         columns and a channel between two tiers
# ------------------------------------------------------------------------

namespace eval tiles {
    variable column_width  370   ;# via2 stack: cut tile 280 and via2.4a
    variable column_end    165   ;# half the via2 cut and m3.4
    variable channel_width 140   ;# m2.1; each via sits on a pad
    variable channel_pad   280   ;# the via2 tile across the track
    variable channel_pitch 420   ;# two pads and m2.2
    variable group_gap     210   ;# m3.2 between column ends of two groups
    variable tier_gap      300
}

# Every terminal is joined by one m3 column to a horizontal m2 track of
# its net in a channel between a lower and an upper tier of blocks.  A
# column sits on its terminal, or on a short stub of the terminal's own
# layer at the terminal's height, wherever the blocks leave room.
#
# Columns of one tier share no x where their spans in y come near, except
# that one net's columns may coincide.  Nets only in the lower tier get the
# lowest tracks and nets only in the upper tier the highest, so a lower and
# an upper column may share x unless both nets reach both tiers.

proc tiles::plan_channel {args} {
    set o [tiles::options {-lower -required- -upper -required- -connect -required-
        -pins {} -axis {} -order {} -both_gap 0} $args tiles::channel]
    set proc tiles::channel

    set tiers [tiles::channel_tiers $o]
    lassign [tiles::channel_connections $o $tiers $proc] connections group
    set order [tiles::channel_order $o $connections $proc]
    set columns [tiles::channel_columns $order $tiers $group [dict get $o -axis] $proc]

    lassign [tiles::channel_spans $o $tiers $columns $proc] left right spans
    lassign [tiles::channel_tracks $o $group $spans $proc] trackOf base channel
    set upperDy [expr {$channel}]

    set plan [tiles::channel_plan $tiers $upperDy]
    set trackY [tiles::track_shapes plan $trackOf $base $spans]
    set edgeColumns [tiles::channel_shapes plan $columns $tiers $trackY $upperDy]
    tiles::channel_pins plan [dict get $o -pins] $left $right $trackY $edgeColumns $proc

    tiles::plan_bbox plan
    dict set plan channel [list 0 $channel]
    return $plan
}

# ---------------------------------------------------------------- terminals

# each tier's obstacles, with the lower one's top and the upper one's
# bottom at y = 0
proc tiles::channel_tiers {o} {
    set tiers {}
    foreach tier {lower upper} {
        set plan [dict get $o -$tier]
        lassign [dict get $plan bbox] x1 y1 x2 y2
        set dy [expr {$tier eq "lower" ? -$y2 : -$y1}]
        set obstacles {m1 {} m2 {} m3 {}}
        foreach s [dict get $plan shapes] {
            lassign $s layer box
            if {[dict exists $obstacles $layer]} {
                dict lappend obstacles $layer [tiles::move $box 0 $dy]
            }
        }
        dict set tiers $tier [dict create plan $plan dy $dy obstacles $obstacles \
            height [expr {$y2 - $y1}]]
    }
    return $tiers
}

# the checked connections, moved with their tiers, and each net's track
# group: lower only, both tiers or upper only
proc tiles::channel_connections {o tiers proc} {
    set connections {}
    set reaches {}
    foreach c [dict get $o -connect] {
        foreach key {net tier layer box} {
            if {![dict exists $c $key]} {error "$proc: connection '$c' has no $key"}
        }
        if {![dict exists $c reach]} {dict set c reach channel}
        set tier [dict get $c tier]
        if {$tier ni {lower upper}} {error "$proc: tier '$tier' is neither lower nor upper"}
        if {[dict get $c reach] ni {channel edge through drop}} {
            error "$proc: reach '[dict get $c reach]' is not channel, edge, through or drop"
        }
        if {[dict get $c reach] in {edge through} && $tier ne "lower"} {
            error "$proc: only a lower terminal reaches an edge, not [dict get $c net]"
        }
        if {([dict get $c reach] eq "drop") != [dict exists $c to]} {
            error "$proc: a drop, and only a drop, takes a box to drop to ([dict get $c net])"
        }
        if {[dict get $c layer] ni {m1 m2 m3}} {
            error "$proc: terminal of [dict get $c net] on '[dict get $c layer]', not m1, m2 or m3"
        }
        dict set c box [tiles::move [dict get $c box] 0 [dict get $tiers $tier dy]]
        if {[dict exists $c to]} {
            dict set c to [tiles::move [dict get $c to] 0 [dict get $tiers $tier dy]]
        }
        if {[dict exists $c extend]} {
            dict set c extend [expr {[dict get $c extend] + [dict get $tiers $tier dy]}]
        }
        if {[dict get $c reach] in {channel through}} {dict lappend reaches [dict get $c net] $tier}
        lappend connections $c
    }

    # track groups
    set group {}
    dict for {net tiers_of} $reaches {
        set u [lsort -unique $tiers_of]
        dict set group $net [expr {[llength $u] == 2 ? "both" : $u}]
    }
    list $connections $group
}

# The connections in the order their columns are placed: m3 terminals at
# their own x, then mirror pairs from the axis out, then the rest left to
# right.  A pair is one item of two connections.
proc tiles::channel_order {o connections proc} {
    set pairs {}
    set singles {}
    foreach c $connections {
        if {[dict exists $c pair]} {
            dict lappend pairs [dict get $c pair] $c
        } else {
            lappend singles $c
        }
    }
    dict for {id members} $pairs {
        if {[llength $members] != 2} {error "$proc: mirror pair '$id' has [llength $members] connections, not 2"}
        if {[dict get $o -axis] eq ""} {error "$proc: mirror pair '$id' needs an axis"}
    }
    set axis [dict get $o -axis]

    set fixed [lmap c $singles {expr {[dict get $c layer] eq "m3" ? $c : [continue]}}]
    set rest [lsort -command [list apply {{a b} {
        expr {[lindex [dict get $a box] 0] - [lindex [dict get $b box] 0]}
    }}] [lmap c $singles {expr {[dict get $c layer] ne "m3" ? $c : [continue]}}]]
    set near [lsort -real -index 0 [lmap {id members} $pairs {
        lassign [dict get [lindex $members 0] box] x1 - x2 -
        list [expr {abs(($x1 + $x2) / 2.0 - $axis)}] $members
    }]]
    concat [lmap c $fixed {list $c}] [lmap n $near {lindex $n 1}] [lmap c $rest {list $c}]
}

# ---------------------------------------------------------------- columns

# the placed columns, one a connection, in the order given
proc tiles::channel_columns {order tiers group axis proc} {
    set state [dict create columns {} placed {}]
    foreach item $order {
        if {[llength $item] == 1} {
            set c [lindex $item 0]
            set r [tiles::column_room $c $state $tiers $group]
            if {[dict get $c layer] eq "m3"} {
                set x [lindex [dict get $c box] 0]
                if {![tiles::is_free $x [dict get $r forbidden]]} {
                    error "$proc: the m3 terminal of [dict get $c net] at [tiles::box_um [dict get $c box]] has no free column"
                }
            } else {
                set x [tiles::free_point [dict get $r preferred] [dict get $r forbidden] [dict get $r aligned]]
                if {$x eq ""} {
                    error "$proc: no free column for [dict get $c net] at [tiles::box_um [dict get $c box]]"
                }
            }
            set state [tiles::column_commit $state $c $r $x]
            continue
        }
        lassign $item c1 c2
        set state [tiles::column_pair $state $c1 $c2 $tiers $group $axis $proc]
    }
    dict get $state columns
}

# a mirror pair's columns, the second the first's image about the axis
proc tiles::column_pair {state c1 c2 tiers group axis proc} {
    variable column_width
    set W $column_width
    dict set c1 partner [dict get $c2 net]
    dict set c2 partner [dict get $c1 net]
    set r1 [tiles::column_room $c1 $state $tiers $group]
    set r2 [tiles::column_room $c2 $state $tiers $group]
    set m [expr {2 * $axis - $W}]
    set forbidden [dict get $r1 forbidden]
    foreach f [dict get $r2 forbidden] {
        lassign $f p q
        lappend forbidden [list [expr {$m - $q}] [expr {$m - $p}]]
    }
    set aligned [concat [dict get $r1 aligned] [lmap a [dict get $r2 aligned] {expr {$m - $a}}]]

    # the two columns clear each other, and stubs at one height stay on
    # their own side
    set s3 [tiles::rule m3_space]
    set mid [expr {$axis - $W / 2.0}]
    lappend forbidden [list [expr {$mid - ($W + $s3) / 2.0}] [expr {$mid + ($W + $s3) / 2.0}]]
    set s [tiles::rule m2_space]
    lassign [dict get $r1 band] a1 a2
    lassign [dict get $r2 band] c1y c2y
    if {$a1 < $c2y + $s && $c1y < $a2 + $s} {
        lassign [dict get $c1 box] t1 - t2 -
        if {($t1 + $t2) / 2.0 < $axis} {
            lappend forbidden [list [expr {$axis - $s / 2 - $W}] 1e12]
        } else {
            lappend forbidden [list -1e12 [expr {$axis + $s / 2}]]
        }
    }
    # m3 terminals keep their own x, so both must be mirror images
    set fixed {}
    if {[dict get $c1 layer] eq "m3"} {lappend fixed [lindex [dict get $c1 box] 0]}
    if {[dict get $c2 layer] eq "m3"} {lappend fixed [expr {$m - [lindex [dict get $c2 box] 0]}]}
    if {[llength [lsort -unique $fixed]] > 1} {
        error "$proc: the m3 terminals of [dict get $c1 net] and [dict get $c2 net] are not\
            mirror images about x = [tiles::um $axis] um"
    }
    if {[llength $fixed]} {
        set x [lindex $fixed 0]
        if {![tiles::is_free $x $forbidden]} {set x ""}
    } else {
        set x [tiles::free_point [dict get $r1 preferred] $forbidden $aligned]
    }
    if {$x eq ""} {
        error "$proc: no mirrored columns for [dict get $c1 net] and [dict get $c2 net] at\
            [tiles::box_um [dict get $c1 box]]"
    }
    set state [tiles::column_commit $state $c1 $r1 $x]
    tiles::column_commit $state $c2 $r2 [expr {$m - $x}]
}

# the free room for one connection's column: forbidden open intervals of
# its left edge, points it may share with its own net, its landing band
# and its extent in y
proc tiles::column_room {c state tiers group} {
    variable column_width
    set W $column_width
    lassign [dict get $c box] tx1 ty1 tx2 ty2
    set room [tiles::column_extent $c]
    lassign [tiles::column_neighbours $c $room $state $tiers $group] forbidden aligned
    lassign [tiles::column_stub $c $room $state $tiers] stubForbidden bands
    dict create forbidden [concat $forbidden $stubForbidden] aligned $aligned \
        yc [dict get $room yc] band [dict get $room band] cy [dict get $room cy] \
        drop [dict get $room drop] bands $bands preferred [expr {($tx1 + $tx2) / 2.0 - $W / 2.0}]
}

# a column's landing band at the terminal's height, its extent in y, and
# a drop's target band
proc tiles::column_extent {c} {
    variable column_end
    set tier [dict get $c tier]
    set layer [dict get $c layer]
    set reach [dict get $c reach]
    lassign [dict get $c box] tx1 ty1 tx2 ty2

    # landing band
    set least [dict get {m1 290 m2 320 m3 370} $layer]
    set h [expr {min(max($ty2 - $ty1, $least), 370)}]
    set yc [tiles::snap_down [expr {($ty1 + $ty2) / 2.0}]]
    set b1 [tiles::snap_down [expr {$yc - $h / 2}]]
    set b2 [expr {$b1 + $h}]
    if {$b1 < $ty1 && $h <= $ty2 - $ty1} {set b1 $ty1; set b2 [expr {$ty1 + $h}]}
    set yc [tiles::snap_down [expr {($b1 + $b2) / 2.0}]]

    # extent in y
    set drop {}
    if {$reach eq "drop"} {
        lassign [dict get $c to] d1 e1 d2 e2
        set dc [tiles::snap_down [expr {($e1 + $e2) / 2.0}]]
        set drop [list [expr {$dc - 145}] [expr {$dc + 145}]]
        set cy [list [expr {min($dc, $yc) - $column_end}] [expr {max($dc, $yc) + $column_end}]]
    } elseif {$tier eq "lower"} {
        set cy [expr {$reach eq "edge" ? [list -1e9 [expr {$yc + $column_end}]] : [list [expr {$yc - $column_end}] 1e9]}]
    } else {
        set cy [list -1e9 [expr {$yc + $column_end}]]
    }
    # a column drawn on past its landing, to match a partner's length
    if {[dict exists $c extend]} {
        set e [dict get $c extend]
        set cy [list [expr {min([lindex $cy 0], $e - $column_end)}] [expr {max([lindex $cy 1], $e + $column_end)}]]
    }
    dict create yc $yc band [list $b1 $b2] cy $cy drop $drop
}

# Intervals kept clear of the blocks' m3 and of the columns placed so
# far, and the columns of the same net that this one may coincide with.
proc tiles::column_neighbours {c room state tiers group} {
    variable column_width
    set W $column_width
    set net [dict get $c net]
    set tier [dict get $c tier]
    set layer [dict get $c layer]
    set reach [dict get $c reach]
    lassign [dict get $c box] tx1 ty1 tx2 ty2
    set cy [dict get $room cy]
    if {$tier eq "lower"} {
        set cyTier [list [lindex $cy 0] [expr {min([lindex $cy 1], 0)}]]
    } else {
        set cyTier [list [expr {max([lindex $cy 0], 0)}] [lindex $cy 1]]
    }

    # m3 of the blocks
    set forbidden {}
    set s3 [tiles::rule m3_space]
    foreach box [dict get $tiers $tier obstacles m3] {
        lassign $box o1 p1 o2 p2
        if {$p2 + $s3 <= [lindex $cyTier 0] || $p1 - $s3 >= [lindex $cyTier 1]} continue
        if {$layer eq "m3" && $o1 >= $tx1 && $o2 <= $tx2 && $p1 >= $ty1 && $p2 <= $ty2} continue
        lappend forbidden [list [expr {$o1 - $s3 - $W}] [expr {$o2 + $s3}]]
    }
    if {$reach eq "through"} {
        set other [expr {$tier eq "lower" ? "upper" : "lower"}]
        foreach box [dict get $tiers $other obstacles m3] {
            lappend forbidden [list [expr {[lindex $box 0] - $s3 - $W}] [expr {[lindex $box 2] + $s3}]]
        }
    }

    # the other columns
    set aligned {}
    foreach col [dict get $state columns] {
        set cx [dict get $col x]
        if {[dict get $col net] eq $net && "through" ni [list $reach [dict get $col reach]]} {
            # one net's columns may coincide and merge, but not overlap
            lappend forbidden [list [expr {$cx - $s3 - $W}] $cx] [list $cx [expr {$cx + $W + $s3}]]
            lappend aligned $cx
            continue
        }
        if {![tiles::columns_clash $col $c $group $cy]} continue
        lappend forbidden [list [expr {$cx - $s3 - $W}] [expr {$cx + $W + $s3}]]
    }
    list $forbidden $aligned
}

# Intervals that keep the stub on the terminal's own layer from passing a
# shape at its height, and the m2 of a pad's landing and of a drop's clear
# of other m2.  Returns them and the m2 bands the column will draw.
proc tiles::column_stub {c room state tiers} {
    variable column_width
    set W $column_width
    set tier [dict get $c tier]
    set layer [dict get $c layer]
    lassign [dict get $c box] tx1 ty1 tx2 ty2
    lassign [dict get $room band] b1 b2
    set drop [dict get $room drop]
    set obstacles [dict get $tiers $tier obstacles]
    set placed [dict get $state placed]
    set forbidden {}
    set bands {}
    if {$layer eq "m3"} {return [list $forbidden $bands]}

    # stub
    set s [tiles::rule ${layer}_space]
    foreach box [concat [dict get $obstacles $layer] [tiles::placed_on $placed $tier $layer]] {
        lassign $box o1 p1 o2 p2
        if {$p2 + $s <= $b1 || $p1 - $s >= $b2} continue
        if {$o1 >= $tx1 && $o2 <= $tx2 && $p1 >= $ty1 && $p2 <= $ty2} continue
        set a [expr {$o1 - $s}]
        set b [expr {$o2 + $s}]
        if {$a < $tx2 && $b > $tx1} continue
        if {$a >= $tx2} {
            lappend forbidden [list [expr {$a - $W}] 1e12]
        } else {
            lappend forbidden [list -1e12 $b]
        }
    }

    # m2 bands
    if {$layer eq "m1"} {lappend bands [list $b1 $b2]}
    if {[llength $drop]} {lappend bands $drop}
    set s [tiles::rule m2_space]
    foreach band $bands {
        lassign $band q1 q2
        foreach box [concat [dict get $obstacles m2] [tiles::placed_on $placed $tier m2]] {
            lassign $box o1 p1 o2 p2
            if {$p2 + $s <= $q1 || $p1 - $s >= $q2} continue
            lappend forbidden [list [expr {$o1 - $s - $W}] [expr {$o2 + $s}]]
        }
    }
    list $forbidden $bands
}

# a connection's column placed at x
proc tiles::column_commit {state c room x} {
    variable column_width
    set W $column_width
    set tier [dict get $c tier]
    set layer [dict get $c layer]
    lassign [dict get $c box] tx1 ty1 tx2 ty2
    lassign [dict get $room band] b1 b2
    set stub {}
    if {$layer ne "m3"} {
        set stub [list [expr {min($tx1, $x)}] $b1 [expr {max($tx2, $x + $W)}] $b2]
        dict lappend state placed [list $tier $layer $stub]
        foreach band [dict get $room bands] {
            lassign $band q1 q2
            dict lappend state placed [list $tier m2 [list $x $q1 [expr {$x + $W}] $q2]]
        }
    }
    set col [dict create net [dict get $c net] tier $tier \
        reach [dict get $c reach] layer $layer x $x yc [dict get $room yc] \
        band [dict get $room band] stub $stub cy [dict get $room cy] drop [dict get $room drop]]
    if {[dict exists $c extend]} {dict set col extend [dict get $c extend]}
    if {[dict exists $c pair]} {dict set col pair [dict get $c pair]}
    if {[dict exists $c partner]} {dict set col partner [dict get $c partner]}
    dict lappend state columns $col
    return $state
}

proc tiles::is_free {x forbidden} {
    foreach f $forbidden {
        lassign $f p q
        if {$p < $x && $x < $q} {return 0}
    }
    return 1
}

# stubs and landings already placed in one tier on one layer
proc tiles::placed_on {placed tier layer} {
    set boxes {}
    foreach p $placed {
        lassign $p t l box
        if {$t eq $tier && $l eq $layer} {lappend boxes $box}
    }
    return $boxes
}

# whether a placed column and a new one may not share x
proc tiles::columns_clash {col c group cy} {
    if {[dict get $col tier] eq [dict get $c tier]} {
        lassign [dict get $col cy] a1 a2
        lassign $cy b1 b2
        set s [tiles::rule m3_space]
        return [expr {$a1 < $b2 + $s && $b1 < $a2 + $s}]
    }
    set reaches [list [dict get $c reach] [dict get $col reach]]
    if {"through" in $reaches} {return 1}
    if {"edge" in $reaches || "drop" in $reaches} {return 0}
    expr {[tiles::reaches_both $c $group] && [tiles::reaches_both $col $group]}
}

# whether a column reaches the tracks of the nets on both tiers; a pair's
# column is drawn on to its partner's track as well
proc tiles::reaches_both {c group} {
    set nets [list [dict get $c net]]
    if {[dict exists $c partner]} {lappend nets [dict get $c partner]}
    foreach net $nets {
        if {[dict exists $group $net] && [dict get $group $net] eq "both"} {return 1}
    }
    return 0
}

# the grid point nearest x outside every open interval, or a free one of
# the preferred points within a column pitch of it
proc tiles::free_point {x forbidden {preferred {}}} {
    foreach c [lsort -command [list apply {{x a b} {
            expr {abs($a - $x) < abs($b - $x) ? -1 : 1}}} $x] $preferred] {
        if {abs($c - $x) > 670} continue
        set ok 1
        foreach f $forbidden {
            lassign $f p q
            if {$p < $c && $c < $q} {set ok 0; break}
        }
        if {$ok} {return $c}
    }
    set candidates [list [tiles::snap_down $x] [tiles::snap_up $x]]
    foreach f $forbidden {
        lassign $f p q
        if {$p > -1e11} {lappend candidates [tiles::snap_down $p]}
        if {$q < 1e11} {lappend candidates [tiles::snap_up $q]}
    }
    set best ""
    foreach c $candidates {
        set ok 1
        foreach f $forbidden {
            lassign $f p q
            if {$p < $c && $c < $q} {set ok 0; break}
        }
        if {!$ok} continue
        if {$best eq "" || abs($c - $x) < abs($best - $x)} {set best $c}
    }
    return $best
}

# ---------------------------------------------------------------- tracks

# the channel's left and right ends and each net's track span, drawn on
# to an end for a pin there
proc tiles::channel_spans {o tiers columns proc} {
    variable column_width
    set W $column_width
    set xs {}
    foreach tier {lower upper} {
        lassign [dict get $tiers $tier plan bbox] x1 - x2 -
        lappend xs $x1 $x2
    }
    foreach col $columns {lappend xs [dict get $col x] [expr {[dict get $col x] + $W}]}
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]

    set spans {}
    foreach col $columns {
        if {[dict get $col reach] in {edge drop}} continue
        set net [dict get $col net]
        set x [dict get $col x]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x + $W)}]]
        } else {
            dict set spans $net [list $x [expr {$x + $W}]]
        }
    }
    dict for {net edges} [dict get $o -pins] {
        foreach edge $edges {
            if {$edge ni {left right top bottom}} {error "$proc: pin edge '$edge' of $net"}
            if {$edge ni {left right}} continue
            if {![dict exists $spans $net]} {error "$proc: pin $net on the $edge edge has no track"}
            lassign [dict get $spans $net] a b
            if {$edge eq "left"} {set a $left} else {set b $right}
            dict set spans $net [list $a $b]
        }
    }
    list $left $right $spans
}

# Within each group the nets of -order come first, a track each, in that
# order; the others share tracks by left-edge packing.  Groups stack
# upwards, the group of nets on both tiers set apart by -both_gap.
# Returns each net's group and track, each group's lowest y, and the
# channel's height.
proc tiles::channel_tracks {o group spans proc} {
    variable channel_pad
    variable channel_pitch
    variable group_gap
    variable tier_gap
    set seen {}
    foreach net [dict get $o -order] {
        if {![dict exists $group $net]} {error "$proc: net $net of -order has no track"}
        if {$net in $seen} {error "$proc: net $net is named twice in -order"}
        lappend seen $net
    }
    set trackOf {}
    set y $tier_gap
    set first 1
    set base {}
    foreach g {lower both upper} {
        set listed {}
        foreach net [dict get $o -order] {
            if {[dict get $group $net] eq $g} {lappend listed $net}
        }
        set nets {}
        dict for {net gr} $group {
            if {$gr eq $g && $net ni $listed} {lappend nets $net}
        }
        set nets [lsort -command [list apply {{spans a b} {
            expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}
        }} $spans] $nets]
        if {![llength $nets] && ![llength $listed]} continue
        if {!$first} {incr y $group_gap}
        if {!$first && $g in {both upper} && "both" in [dict values $group]} {
            incr y [dict get $o -both_gap]
        }
        set first 0
        set ends [lrepeat [llength $listed] 1e12]
        set k 0
        foreach net $listed {
            dict set trackOf $net [list $g $k]
            incr k
        }
        foreach net $nets {
            lassign [dict get $spans $net] a b
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] + [tiles::rule m2_space] > $a} {incr k}
            if {$k == [llength $ends]} {lappend ends $b} else {lset ends $k $b}
            dict set trackOf $net [list $g $k]
        }
        dict set base $g $y
        incr y [expr {[llength $ends] * $channel_pitch}]
    }
    set channel [expr {$y - $channel_pitch + $channel_pad + $tier_gap}]
    if {$first} {set channel [expr {2 * $tier_gap}]}
    list $trackOf $base $channel
}

# ---------------------------------------------------------------- shapes

# the two tiers' shapes, labels and gates, the upper one above the channel
proc tiles::channel_plan {tiers upperDy} {
    set plan [tiles::plan_new]
    dict set plan routes {}
    dict set plan tracks {}
    foreach tier {lower upper} {
        set p [dict get $tiers $tier plan]
        set dy [expr {[dict get $tiers $tier dy] + ($tier eq "upper" ? $upperDy : 0)}]
        foreach s [dict get $p shapes] {
            tiles::plan_shape plan [lindex $s 0] [tiles::move [lindex $s 1] 0 $dy]
        }
        foreach l [dict get $p labels] {
            dict lappend plan labels [list [lindex $l 0] [lindex $l 1] [tiles::move [lindex $l 2] 0 $dy]]
        }
        foreach gate [dict get $p gates] {
            dict lappend plan gates [list [lindex $gate 0] [tiles::move [lindex $gate 1] 0 $dy]]
        }
    }
    return $plan
}

# the m2 tracks; returns each net's track edges in y
proc tiles::track_shapes {planVar trackOf base spans} {
    upvar 1 $planVar plan
    variable channel_width
    variable channel_pad
    variable channel_pitch
    set trackY {}
    dict for {net t} $trackOf {
        lassign $t g k
        set tc [expr {[dict get $base $g] + $k * $channel_pitch + $channel_pad / 2}]
        set t1 [expr {$tc - $channel_width / 2}]
        set t2 [expr {$t1 + $channel_width}]
        dict set trackY $net [list $t1 $t2]
        lassign [dict get $spans $net] a b
        tiles::plan_shape plan m2 [list $a $t1 $b $t2]
        dict lappend plan routes [list m2 [list $a $t1 $b $t2] $net]
        dict set plan tracks $net [list $a $t1 $b $t2]
    }
    return $trackY
}

# the m3 columns; returns net -> {edge box} for each column to a cell edge
proc tiles::channel_shapes {planVar columns tiers trackY upperDy} {
    upvar 1 $planVar plan
    variable column_width
    set W $column_width

    # the cell's top and bottom edges
    set bottom [expr {-[dict get $tiers lower height]}]
    set edgeColumns {}
    set top [expr {$upperDy + [dict get $tiers upper height]}]

    foreach col $columns {
        set net [dict get $col net]
        set x [dict get $col x]
        set x2 [expr {$x + $W}]
        set dy [expr {[dict get $col tier] eq "upper" ? $upperDy : 0}]
        set ys [tiles::column_shapes plan $col $dy $trackY]
        switch [dict get $col reach] {
            edge    {lappend ys $bottom}
            through {lappend ys $top}
        }
        set box [list $x [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]]
        tiles::plan_shape plan m3 $box
        dict lappend plan routes [list m3 $box $net]
        if {[dict get $col reach] in {edge through}} {
            set edge [expr {[dict get $col reach] eq "edge" ? "bottom" : "top"}]
            dict lappend edgeColumns $net [list $edge $box]
        }
    }
    return $edgeColumns
}

# One column's landing, and its m2 pad and via on the track or a drop's
# box.  Returns the heights its m3 must span.
proc tiles::column_shapes {planVar col dy trackY} {
    upvar 1 $planVar plan
    variable column_width
    variable column_end
    variable channel_pad
    set W $column_width
    set net [dict get $col net]
    set x [dict get $col x]
    set x2 [expr {$x + $W}]
    set xc [expr {$x + $W / 2}]
    set yc [expr {[dict get $col yc] + $dy}]
    lassign [dict get $col band] b1 b2
    set b1 [expr {$b1 + $dy}]
    set b2 [expr {$b2 + $dy}]

    # landing
    if {[dict get $col layer] ne "m3"} {
        set stub [tiles::move [dict get $col stub] 0 $dy]
        tiles::plan_shape plan [dict get $col layer] $stub
        dict lappend plan routes [list [dict get $col layer] $stub $net]
        if {[dict get $col layer] eq "m1"} {
            tiles::plan_shape plan m2 [list $x $b1 $x2 $b2]
            tiles::plan_shape plan via [list [expr {$xc - 130}] [expr {$yc - 130}] [expr {$xc + 130}] [expr {$yc + 130}]]
        }
        tiles::plan_shape plan via2 [list [expr {$xc - 140}] [expr {$yc - 140}] [expr {$xc + 140}] [expr {$yc + 140}]]
    }

    # column to the track, on to an edge, or to a drop's box
    set ys [list [expr {$yc - $column_end}] [expr {$yc + $column_end}]]
    if {[dict exists $col extend]} {
        set e [expr {[dict get $col extend] + $dy}]
        lappend ys [expr {$e - $column_end}] [expr {$e + $column_end}]
    }
    if {[dict get $col reach] eq "drop"} {
        lassign [dict get $col drop] q1 q2
        set q1 [expr {$q1 + $dy}]
        set q2 [expr {$q2 + $dy}]
        set qc [expr {($q1 + $q2) / 2}]
        lappend ys [expr {$qc - $column_end}] [expr {$qc + $column_end}]
        tiles::plan_shape plan m1 [list $x $q1 $x2 $q2]
        tiles::plan_shape plan m2 [list $x $q1 $x2 $q2]
        tiles::plan_shape plan via [list [expr {$xc - 130}] [expr {$qc - 130}] [expr {$xc + 130}] [expr {$qc + 130}]]
        tiles::plan_shape plan via2 [list [expr {$xc - 140}] [expr {$qc - 140}] [expr {$xc + 140}] [expr {$qc + 140}]]
    } elseif {[dict get $col reach] ne "edge"} {
        lassign [dict get $trackY $net] t1 t2
        set tc [expr {($t1 + $t2) / 2}]
        lappend ys [expr {$tc - $column_end}] [expr {$tc + $column_end}]

        # A pair's columns both reach the farther of their two tracks,
        # so that they have one length and cross mirrored tracks.
        if {[dict exists $col partner] && [dict exists $trackY [dict get $col partner]]} {
            lassign [dict get $trackY [dict get $col partner]] o1 o2
            set oc [expr {($o1 + $o2) / 2}]
            lappend ys [expr {$oc - $column_end}] [expr {$oc + $column_end}]
        }
        tiles::plan_shape plan m2 [list $x [expr {$tc - $channel_pad / 2}] $x2 [expr {$tc + $channel_pad / 2}]]
        tiles::plan_shape plan via2 [list [expr {$xc - 140}] [expr {$tc - 140}] [expr {$xc + 140}] [expr {$tc + 140}]]
    }
    return $ys
}

# pins on the track ends and the column ends
proc tiles::channel_pins {planVar pins left right trackY edgeColumns proc} {
    upvar 1 $planVar plan
    dict for {net edges} $pins {
        foreach edge $edges {
            switch $edge {
                left - right {
                    lassign [dict get $trackY $net] t1 t2
                    set box [expr {$edge eq "left" ? [list $left $t1 [expr {$left + 500}] $t2]
                                                   : [list [expr {$right - 500}] $t1 $right $t2]}]
                    dict lappend plan labels [list $net m2 $box]
                }
                top - bottom {
                    set found 0
                    if {[dict exists $edgeColumns $net]} {
                        foreach e [dict get $edgeColumns $net] {
                            lassign $e side box
                            if {$side ne $edge} continue
                            lassign $box c1 c2 c3 c4
                            set box [expr {$edge eq "top" ? [list $c1 [expr {$c4 - 500}] $c3 $c4]
                                                          : [list $c1 $c2 $c3 [expr {$c2 + 500}]]}]
                            dict lappend plan labels [list $net m3 $box]
                            set found 1
                        }
                    }
                    if {!$found} {error "$proc: pin $net on the $edge edge has no column to it"}
                }
            }
        }
    }
}

proc tiles::channel {args} {
    tiles::emit [tiles::plan_channel {*}$args]
}
