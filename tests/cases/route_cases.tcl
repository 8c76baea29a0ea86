# ------------------------------------------------------------------------
# route_cases.tcl                   small channels around one router rule
# ------------------------------------------------------------------------

# a block of bare shapes and labels
proc block {shapes {labels {}}} {
    set p [tiles::plan_new]
    foreach s $shapes {tiles::plan_shape p {*}$s}
    dict set p labels $labels
    tiles::plan_bbox p
    return $p
}

proc far_block {} {
    block {{m1 {-6000 0 -5710 290}}}
}

# one terminal of P, whose centred column at x = -40 would come within m3
# spacing of an m3 shape beside it
proc m3_neighbour {obstacle} {
    set lower [block [list {m1 {0 -290 290 0}} [list m3 $obstacle]]]
    tiles::plan_channel -lower $lower -upper [far_block] \
        -connect {{net P tier lower layer m1 box {0 -290 290 0}}}
}

# two terminals whose centred columns would lie 0.5 um apart, listed in
# the given order
proc close_pair {order} {
    set boxes {P {0 -290 290 0} Q {500 -290 790 0}}
    set lower [block [lmap n {P Q} {list m1 [dict get $boxes $n]}]]
    set connect [lmap n $order {dict create net $n tier lower layer m1 box [dict get $boxes $n]}]
    tiles::plan_channel -lower $lower -upper [far_block] -connect $connect
}

# Mirrored columns of A and B, their landings 0.11 um apart in height.
# A's column is drawn down to -3 um, where an m3 shape left of the axis
# leaves A's nearest free place right of the axis.  A's stub would then
# cross B's.
proc crossing_pair {aHigher} {
    set high {-290 0}
    set low {-690 -400}
    lassign [expr {$aHigher ? [list $high $low] : [list $low $high]}] ya yb
    set a [list -1000 [lindex $ya 0] -700 [lindex $ya 1]]
    set b [list 700 [lindex $yb 0] 1000 [lindex $yb 1]]
    set lower [block [list [list m1 $a] [list m1 $b] {m3 {-2000 -2500 -150 -2000}}]]
    set connect [list \
        [dict create net A tier lower layer m1 box $a pair p extend -3000] \
        [dict create net B tier lower layer m1 box $b pair p]]
    tiles::plan_channel -lower $lower -upper [far_block] -connect $connect -axis 0
}

# an m2 terminal of P 0.11 um below the m1 landing of P's other terminal,
# within a column pitch of it
proc stacked_terminals {} {
    set lower [block {{m1 {0 -290 290 0}} {m2 {500 -720 800 -400}}}]
    tiles::plan_channel -lower $lower -upper [far_block] -connect {
        {net P tier lower layer m1 box {0 -290 290 0}}
        {net P tier lower layer m2 box {500 -720 800 -400}}}
}

# terminals of odd height: 0.295 um on m1, 0.325 um on m2
proc odd_heights {} {
    set lower [block {{m1 {0 -295 290 0}} {m2 {1000 -325 1300 0}}}]
    tiles::plan_channel -lower $lower -upper [far_block] -connect {
        {net P tier lower layer m1 box {0 -295 290 0}}
        {net Q tier lower layer m2 box {1000 -325 1300 0}}}
}

# a mirror pair of m3 terminals about x = 0, B's left edge at x, beside
# other shapes
proc m3_pair {x {others {}}} {
    set a {-1000 -800 -630 0}
    set b [list $x -800 [expr {$x + 370}] 0]
    set lower [block [concat [list [list m3 $a] [list m3 $b]] $others]]
    tiles::plan_channel -lower $lower -upper [far_block] -axis 0 -connect [list \
        [dict create net A tier lower layer m3 box $a pair p] \
        [dict create net B tier lower layer m3 box $b pair p]]
}

# A pair's column drawn on to its partner's track: A reaches only the
# lower tier, its partner B both tiers, and C has a terminal straight
# above A's.  C and B share a track.
proc partner_track {} {
    set a {-1000 -290 -710 0}
    set b {710 -290 1000 0}
    set c {-3000 -290 -2710 0}
    set bUp {2000 0 2290 290}
    set cUp {-1000 0 -710 290}
    set lower [block [list [list m1 $a] [list m1 $b] [list m1 $c]]]
    set upper [block [list [list m1 $bUp] [list m1 $cUp]]]
    tiles::plan_channel -lower $lower -upper $upper -axis 0 -connect [list \
        [dict create net A tier lower layer m1 box $a pair p] \
        [dict create net B tier lower layer m1 box $b pair p] \
        [dict create net C tier lower layer m1 box $c] \
        [dict create net B tier upper layer m1 box $bUp] \
        [dict create net C tier upper layer m1 box $cUp]]
}
