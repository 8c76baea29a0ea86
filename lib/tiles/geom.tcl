# ------------------------------------------------------------------------
# geom.tcl                          grid, boxes, shapes and painting
# ------------------------------------------------------------------------

namespace eval tiles {}

# micrometres to whole nanometres on the manufacturing grid
proc tiles::nm {value {what value}} {
    if {![string is double -strict $value]} {
        error "tiles: $what '$value' is not a number"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % $tiles::grid != 0} {
        error "tiles: $what $value um is off the 5 nm grid"
    }
    return $nm
}

proc tiles::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc tiles::box_um {box} {
    lmap v $box {tiles::um $v}
}

proc tiles::box_nm {box {what box}} {
    if {[llength $box] != 4} {
        error "tiles: $what '$box' needs four coordinates"
    }
    lassign [lmap v $box {tiles::nm $v $what}] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "tiles: $what '$box' is empty"
    }
    return [list $x1 $y1 $x2 $y2]
}

proc tiles::grow {box d} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
}

# a box in micrometres grown by d micrometres, on the grid
proc tiles::grow_um {box d} {
    tiles::box_um [tiles::grow [tiles::box_nm $box] [tiles::nm $d margin]]
}

proc tiles::grow_xy {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

proc tiles::move {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

proc tiles::union {boxes} {
    set first 1
    foreach b $boxes {
        lassign $b a1 b1 a2 b2
        if {$first} {
            lassign $b x1 y1 x2 y2
            set first 0
            continue
        }
        set x1 [expr {min($x1, $a1)}]
        set y1 [expr {min($y1, $b1)}]
        set x2 [expr {max($x2, $a2)}]
        set y2 [expr {max($y2, $b2)}]
    }
    if {$first} {error "tiles: union of no boxes"}
    list $x1 $y1 $x2 $y2
}

proc tiles::snap_down {v} {expr {int(floor($v / double($tiles::grid))) * $tiles::grid}}
proc tiles::snap_up {v}   {expr {int(ceil($v / double($tiles::grid))) * $tiles::grid}}

# ---------------------------------------------------------------- plans
#
# Every primitive first builds a plan, a dict holding its shapes, labels,
# bounding box and terminals, all in nm.  Only a complete plan is painted,
# so a bad argument raises before anything reaches the layout.

proc tiles::plan_new {} {
    dict create shapes {} labels {} terminals {} bbox {} gates {}
}

proc tiles::plan_shape {planVar layer box} {
    upvar 1 $planVar plan
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "tiles: internal empty $layer shape $box"
    }
    foreach v $box {
        if {$v % $tiles::grid != 0} {error "tiles: internal off-grid $layer shape $box"}
    }
    dict lappend plan shapes [list $layer $box]
}

proc tiles::plan_terminal {planVar name net layer box} {
    upvar 1 $planVar plan
    dict set plan terminals $name [dict create net $net layer $layer box $box]
}

# -shapes takes the shapes alone, -all the labels and terminals too
proc tiles::plan_merge {planVar mode other {prefix ""}} {
    upvar 1 $planVar plan
    foreach s [dict get $other shapes] {dict lappend plan shapes $s}
    if {$mode eq "-shapes"} return
    foreach g [dict get $other gates] {dict lappend plan gates $g}
    foreach l [dict get $other labels] {dict lappend plan labels $l}
    dict for {name term} [dict get $other terminals] {
        dict set plan terminals $prefix$name $term
    }
}

proc tiles::plan_bbox {planVar} {
    upvar 1 $planVar plan
    set boxes [lmap s [dict get $plan shapes] {lindex $s 1}]
    dict set plan bbox [tiles::union $boxes]
}

# ---------------------------------------------------------------- painting

proc tiles::emit {plan} {
    variable order
    set ranked [lsort -integer -index 0 [lmap s [dict get $plan shapes] {
        set rank [lsearch $order [lindex $s 0]]
        if {$rank < 0} {error "tiles: no painting rank for layer '[lindex $s 0]'"}
        list $rank {*}$s
    }]]
    foreach s [lmap r $ranked {lrange $r 1 end}] {
        lassign $s layer b
        box values {*}[lmap v $b {format %sum [tiles::um $v]}]
        paint $layer
    }
    foreach l [dict get $plan labels] {
        lassign $l text layer b
        box values {*}[lmap v $b {format %sum [tiles::um $v]}]
        label $text c $layer
        port make
    }
    return [tiles::result $plan]
}

# the caller's view of a plan: micrometres, no shape list
proc tiles::result {plan} {
    set terms {}
    dict for {name term} [dict get $plan terminals] {
        dict set terms $name [dict create \
            net [dict get $term net] layer [dict get $term layer] \
            box [tiles::box_um [dict get $term box]]]
    }
    set result [dict create bbox [tiles::box_um [dict get $plan bbox]] terminals $terms]
    if {[llength [dict get $plan gates]]} {
        lassign [tiles::centroids $plan] centre centroids
        dict set result centre [lmap v $centre {format %.4f [expr {$v / 1000.0}]}]
        dict set result centroids [dict map {device c} $centroids {
            lmap v $c {format %.4f [expr {$v / 1000.0}]}
        }]
    }
    return $result
}

# ---------------------------------------------------------------- centroids
#
# A plan's gates are one {device box} a real finger of a matched array.
# Each device's centroid is weighted by gate area; the array's centre is
# the middle of the box around every gate.  Both come back in nm.

proc tiles::centroids {plan} {
    set sums {}
    foreach g [dict get $plan gates] {
        lassign $g device box
        lassign $box x1 y1 x2 y2
        set a [expr {double($x2 - $x1) * ($y2 - $y1)}]
        if {![dict exists $sums $device]} {dict set sums $device {0.0 0.0 0.0}}
        lassign [dict get $sums $device] sa sx sy
        dict set sums $device [list [expr {$sa + $a}] \
            [expr {$sx + $a * ($x1 + $x2) / 2.0}] [expr {$sy + $a * ($y1 + $y2) / 2.0}]]
    }
    lassign [tiles::union [lmap g [dict get $plan gates] {lindex $g 1}]] x1 y1 x2 y2
    set centre [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    set centroids [dict map {device s} $sums {
        lassign $s sa sx sy
        list [expr {$sx / $sa}] [expr {$sy / $sa}]
    }]
    list $centre $centroids
}

# Refuses a plan whose devices miss the array's centre by more than one
# grid step in either axis, naming each device that does.
proc tiles::require_centroid {proc plan pattern} {
    lassign [tiles::centroids $plan] centre centroids
    lassign $centre cx cy
    set misses {}
    dict for {device c} $centroids {
        lassign $c x y
        set dx [expr {$x - $cx}]
        set dy [expr {$y - $cy}]
        if {abs($dx) > $tiles::grid + 1e-6 || abs($dy) > $tiles::grid + 1e-6} {
            lappend misses [format "%s off by (%.3f, %.3f) um" $device \
                [expr {$dx / 1000.0}] [expr {$dy / 1000.0}]]
        }
    }
    if {[llength $misses]} {
        error "$proc: pattern '$pattern' is not common-centroid: [join $misses {, }]"
    }
}

proc tiles::check_centroid_option {proc value} {
    if {$value ni {required any}} {
        error "$proc: -centroid takes required or any, got '$value'"
    }
    expr {$value eq "required"}
}

# ---------------------------------------------------------------- options

proc tiles::options {defaults arguments proc} {
    if {[llength $arguments] % 2 != 0} {
        error "$proc: options come in pairs, got '$arguments'"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$proc: unknown option '$key' (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq "-required-"} {error "$proc: option $key is required"}
    }
    return $options
}

# every box of a plan but its bounding box, passed through a command that
# takes the box as its last argument
proc tiles::plan_boxes {plan command} {
    dict set plan shapes [lmap s [dict get $plan shapes] {
        list [lindex $s 0] [{*}$command [lindex $s 1]]
    }]
    dict set plan labels [lmap l [dict get $plan labels] {
        list [lindex $l 0] [lindex $l 1] [{*}$command [lindex $l 2]]
    }]
    dict set plan gates [lmap g [dict get $plan gates] {
        list [lindex $g 0] [{*}$command [lindex $g 1]]
    }]
    set terms {}
    dict for {name t} [dict get $plan terminals] {
        dict set t box [{*}$command [dict get $t box]]
        dict set terms $name $t
    }
    dict set plan terminals $terms
    return $plan
}

# a plan mirrored left to right about its own bounding box
proc tiles::plan_flip {plan} {
    lassign [dict get $plan bbox] x1 - x2 -
    tiles::plan_boxes $plan [list apply {{sum box} {
        lassign $box a b c d
        list [expr {$sum - $c}] $b [expr {$sum - $a}] $d
    }} [expr {$x1 + $x2}]]
}
