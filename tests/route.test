# ------------------------------------------------------------------------
# route.test                        channel routing between two tiers
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

lappend auto_path [file join $::testRoot lib]
package require tiles

source [file join $::testRoot tests painting.tcl]
source [file join $::testRoot tests cases route_cases.tcl]

# ---------------------------------------------------------------- fixtures

# two rows below the channel and their mirror images above it, each
# terminal a connection of its own net
proc tiers {{pairs 0}} {
    set lower [tiles::plan_new]
    set upper [tiles::plan_new]
    set connect {}
    set a [tiles::plan_place [tiles::plan_mos -device nfet_01v8 -w 1 -l 0.15 -nets {A G S}] {-6 0}]
    set b [tiles::plan_place [tiles::plan_flip [tiles::plan_mos -device nfet_01v8 -w 1 -l 0.15 -nets {B H S}]] \
        [list [expr {6 - [lindex [dict get $a bbox] 2] / 1000.0 - 6}] 0]]
    foreach p [list $a $b] tag {a b} {
        tiles::plan_merge lower -shapes $p
        dict for {name t} [dict get $p terminals] {
            set c [dict create net $name tier lower layer [dict get $t layer] box [dict get $t box]]
            if {$pairs && $name ne "S"} {dict set c pair [dict get {A d G g B d H g} $name]}
            lappend connect $c
        }
    }
    set c [tiles::plan_place [tiles::plan_mos -device pfet_01v8 -w 1 -l 0.15 -nets {A H VDD}] {-1 0}]
    tiles::plan_merge upper -shapes $c
    dict for {name t} [dict get $c terminals] {
        lappend connect [dict create net $name tier upper layer [dict get $t layer] box [dict get $t box]]
    }
    tiles::plan_bbox lower
    tiles::plan_bbox upper
    list $lower $upper $connect
}

# pairs of route shapes of different nets on one layer closer than the
# layer's spacing, or overlapping
proc clashes {plan} {
    set space {m1 140 m2 140 m3 300}
    set routes [dict get $plan routes]
    set found {}
    for {set i 0} {$i < [llength $routes]} {incr i} {
        lassign [lindex $routes $i] la ba na
        for {set j [expr {$i + 1}]} {$j < [llength $routes]} {incr j} {
            lassign [lindex $routes $j] lb bb nb
            if {$la ne $lb || $na eq $nb} continue
            set s [dict get $space $la]
            lassign $ba a1 a2 a3 a4
            lassign $bb b1 b2 b3 b4
            if {$a1 < $b3 + $s && $b1 < $a3 + $s && $a2 < $b4 + $s && $b2 < $a4 + $s} {
                lappend found "$na/$nb on $la"
            }
        }
    }
    return $found
}

proc columns_of {plan net} {
    lsort -integer [lmap r [dict get $plan routes] {
        lassign $r layer box n
        if {$layer ne "m3" || $n ne $net} continue
        lindex $box 0
    }]
}

# gap from the m3 columns of a net to a box beside them
proc m3_gap {plan net box} {
    lassign $box o1 - o2 -
    set gaps {}
    foreach r [dict get $plan routes] {
        lassign $r layer b n
        if {$layer ne "m3" || $n ne $net} continue
        lappend gaps [expr {max($o1 - [lindex $b 2], [lindex $b 0] - $o2)}]
    }
    return $gaps
}

# ---------------------------------------------------------------- routing

test route-1 {every terminal reaches its net's track, and nets keep apart} -body {
    lassign [tiers] lower upper connect
    set p [tiles::plan_channel -lower $lower -upper $upper -connect $connect]
    list [lsort [dict keys [dict get $p tracks]]] [clashes $p]
} -result {{A B G H S VDD} {}}

test route-2 {a net with terminals in both tiers has one track} -body {
    lassign [tiers] lower upper connect
    set p [tiles::plan_channel -lower $lower -upper $upper -connect $connect]
    llength [columns_of $p A]
} -result 2

test route-3 {mirror pairs get mirrored columns} -body {
    lassign [tiers 1] lower upper connect
    set p [tiles::plan_channel -lower $lower -upper $upper -connect $connect -axis 0]
    set a [columns_of $p A]
    set b [columns_of $p B]
    list [expr {[lindex $a 0] + 370 == -[lindex $b end]}] [clashes $p]
} -result {1 {}}

test route-4 {the listed order stacks the tracks} -body {
    lassign [tiers] lower upper connect
    set p [tiles::plan_channel -lower $lower -upper $upper -connect $connect -order {G S}]
    expr {[lindex [dict get $p tracks G] 1] < [lindex [dict get $p tracks S] 1]}
} -result 1

test route-5 {the listed order, the other way round} -body {
    lassign [tiers] lower upper connect
    set p [tiles::plan_channel -lower $lower -upper $upper -connect $connect -order {S G}]
    expr {[lindex [dict get $p tracks G] 1] < [lindex [dict get $p tracks S] 1]}
} -result 0

test route-6 {a pin on the left edge reaches the cell's left edge} -body {
    lassign [tiers] lower upper connect
    set p [tiles::plan_channel -lower $lower -upper $upper -connect $connect -pins {G left}]
    expr {[lindex [dict get $p tracks G] 0] == [lindex [dict get $p bbox] 0]}
} -result 1

test route-7 {a drop lands on its box and takes no track} -body {
    lassign [tiers] lower upper connect
    set connect [lmap c $connect {
        if {[dict get $c net] eq "S"} {
            dict set c reach drop
            dict set c to [list -8000 -2000 8000 -1710]
        }
        set c
    }]
    set p [tiles::plan_channel -lower $lower -upper $upper -connect $connect]
    list [dict exists [dict get $p tracks] S] [clashes $p]
} -result {0 {}}

test route-8 {a column is drawn on to its extension} -body {
    lassign [tiers] lower upper connect
    set connect [lmap c $connect {
        if {[dict get $c net] eq "G"} {dict set c extend -5000}
        set c
    }]
    set p [tiles::plan_channel -lower $lower -upper $upper -connect $connect]
    set lowest [tcl::mathfunc::min {*}[lmap r [dict get $p routes] {
        lassign $r layer box net
        if {$layer ne "m3" || $net ne "G"} continue
        lindex $box 1
    }]]
    expr {$lowest < -5000}
} -result 1

# ---------------------------------------------------------------- neighbours

foreach {name obstacle} {right {500 -800 800 0} left {-510 -800 -210 0}} {
    test route-m3-$name "a column keeps m3 spacing from a shape on its $name" -body {
        expr {[m3_gap [m3_neighbour $obstacle] P $obstacle] == [tiles::rule m3_space]}
    } -result 1
}

test route-labels-1 {labels of both tiers move with their shapes} -body {
    set lower [block {{m1 {0 -290 290 0}}} {{P m1 {0 -290 290 0}}}]
    set upper [block {{m1 {0 1000 290 1290}}} {{Q m1 {0 1000 290 1290}}}]
    set p [tiles::plan_channel -lower $lower -upper $upper \
        -connect {{net P tier lower layer m1 box {0 -290 290 0}}}]
    set up [lindex [dict get $p channel] 1]
    expr {[lsort [dict get $p labels]] eq [list {P m1 {0 -290 290 0}} [list Q m1 [list 0 $up 290 [expr {$up + 290}]]]]}
} -result 1

# The left terminal keeps its centred column and the right one moves to
# the m3 pitch, whatever order they are listed in.
foreach {name order} {listed {P Q} reversed {Q P}} {
    test route-order-$name "the left terminal is placed first, $name" -body {
        set p [close_pair $order]
        list [columns_of $p P] [columns_of $p Q] [clashes $p]
    } -result [list -40 [expr {-40 + 370 + 300}] {}]
}

# A's column must stay left of the axis, beyond the m3 shape.
test route-pair-band-1 {mirrored stubs 0.11 um apart, A's above} -body {
    set p [crossing_pair 1]
    list [expr {[lindex [columns_of $p A] end] + 370 <= 0}] [clashes $p]
} -result {1 {}}

test route-pair-band-2 {mirrored stubs 0.11 um apart, A's below} -body {
    set p [crossing_pair 0]
    list [expr {[lindex [columns_of $p A] end] + 370 <= 0}] [clashes $p]
} -result {1 {}}

# The m2 terminal's stub may not run beside the other landing's m2 pad, so
# it takes a column of its own at the m3 pitch.
test route-same-net-1 {a same-net column does not land by another's pad} -body {
    columns_of [stacked_terminals] P
} -result [list -40 [expr {-40 + 370 + 300}]]

# A landing band of an odd number of grid steps still centres its vias on
# the grid.
test route-odd-height-1 {terminals 0.295 um (m1) and 0.325 um (m2) tall} -body {
    set p [odd_heights]
    list [lsort [dict keys [dict get $p tracks]]] [clashes $p]
} -result {{P Q} {}}

test route-pair-track-1 {a column drawn on to its partner's track} -body {
    clashes [partner_track]
} -result {}

test route-pair-m3-1 {mirrored m3 terminals keep their own columns} -body {
    set p [m3_pair 630]
    list [columns_of $p A] [columns_of $p B]
} -result {-1000 630}

test route-pair-m3-2 {mirrored m3 terminals with an m3 shape 0.3 um from one} -body {
    set p [m3_pair 630 {{m3 {-1600 -800 -1300 0}}}]
    list [columns_of $p A] [columns_of $p B]
} -result {-1000 630}

# ---------------------------------------------------------------- errors

test route-error-1 {a tier that is neither lower nor upper} -body {
    lassign [tiers] lower upper connect
    lset connect 0 [dict replace [lindex $connect 0] tier middle]
    refusal {tiles::plan_channel -lower $lower -upper $upper -connect $connect}
} -match glob -result {*tier 'middle' is neither lower nor upper}

test route-error-2 {a connection without a box} -body {
    lassign [tiers] lower upper connect
    lset connect 0 [dict remove [lindex $connect 0] box]
    refusal {tiles::plan_channel -lower $lower -upper $upper -connect $connect}
} -match glob -result {*has no box}

test route-error-3 {a mirror pair of one connection} -body {
    lassign [tiers] lower upper connect
    lset connect 0 [dict replace [lindex $connect 0] pair lonely]
    refusal {tiles::plan_channel -lower $lower -upper $upper -connect $connect -axis 0}
} -match glob -result {*mirror pair 'lonely' has 1 connections, not 2}

test route-error-4 {a mirror pair without an axis} -body {
    lassign [tiers 1] lower upper connect
    refusal {tiles::plan_channel -lower $lower -upper $upper -connect $connect}
} -match glob -result {*needs an axis}

test route-error-5 {a drop without its box} -body {
    lassign [tiers] lower upper connect
    lset connect 0 [dict replace [lindex $connect 0] reach drop]
    refusal {tiles::plan_channel -lower $lower -upper $upper -connect $connect}
} -match glob -result {*a drop, and only a drop, takes a box*}

test route-error-6 {an upper terminal cannot reach an edge} -body {
    lassign [tiers] lower upper connect
    lset connect end [dict replace [lindex $connect end] reach edge]
    refusal {tiles::plan_channel -lower $lower -upper $upper -connect $connect}
} -match glob -result {*only a lower terminal reaches an edge*}

test route-error-7 {a terminal walled in by its neighbours} -body {
    lassign [tiers] lower upper connect
    set wall [tiles::plan_new]
    foreach c $connect {
        if {[dict get $c net] ne "G" || [dict get $c tier] ne "lower"} continue
        lassign [dict get $c box] x1 y1 x2 y2
        tiles::plan_shape wall m1 [list [expr {$x1 - 200}] $y1 [expr {$x1 - 145}] $y2]
        tiles::plan_shape wall m1 [list [expr {$x2 + 145}] $y1 [expr {$x2 + 200}] $y2]
    }
    tiles::plan_merge lower -shapes $wall
    refusal {tiles::plan_channel -lower $lower -upper $upper -connect $connect}
} -match glob -result {*no free column for G*}

test route-error-8 {a pin on an edge the net does not reach} -body {
    lassign [tiers] lower upper connect
    refusal {tiles::plan_channel -lower $lower -upper $upper -connect $connect -pins {G top}}
} -match glob -result {*pin G on the top edge has no column to it}

test route-error-9 {a net of -order with no track} -body {
    lassign [tiers] lower upper connect
    refusal {tiles::plan_channel -lower $lower -upper $upper -connect $connect -order {NONE}}
} -match glob -result {*net NONE of -order has no track}

test route-error-10 {a net named twice in -order} -body {
    lassign [tiers] lower upper connect
    refusal {tiles::plan_channel -lower $lower -upper $upper -connect $connect -order {G S G}}
} -match glob -result {*net G is named twice in -order}

test route-error-11 {m3 terminals of a pair that are not mirror images} -body {
    refusal {m3_pair 2000}
} -match glob -result {*m3 terminals of A and B are not mirror images about x = 0.000 um}

test route-error-12 {mirrored m3 terminals with an m3 shape 0.2 um from one} -body {
    refusal {m3_pair 630 {{m3 {-1500 -800 -1200 0}}}}
} -match glob -result {*no mirrored columns for A and B at*}

# ---------------------------------------------------------------- free point

test free-point-1 {the nearest point outside the intervals, either side} -body {
    list [tiles::free_point 100 {{50 180}}] [tiles::free_point 140 {{50 180}}]
} -result {50 180}

test free-point-2 {a preferred point within a pitch wins} -body {
    list [tiles::free_point 100 {} {700}] [tiles::free_point 100 {} {775}]
} -result {700 100}

test free-point-3 {no free point} -body {
    tiles::free_point 100 {{-1e12 1e12}}
} -result {}

# ---------------------------------------------------------------- flip

test flip-1 {a flipped plan keeps its box and mirrors its terminals} -body {
    set p [tiles::plan_mos -device nfet_01v8 -w 1 -l 0.15 -nets {D G S}]
    set f [tiles::plan_flip $p]
    lassign [dict get $p bbox] x1 - x2 -
    lassign [dict get $p terminals G box] g1 - g2 -
    lassign [dict get $f terminals G box] h1 - h2 -
    list [expr {[dict get $f bbox] eq [dict get $p bbox]}] [expr {$h1 == $x1 + $x2 - $g2 && $h2 == $x1 + $x2 - $g1}]
} -result {1 1}

cleanupTests
