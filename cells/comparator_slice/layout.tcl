# ------------------------------------------------------------------------
# layout.tcl                        comparator slice on two tiers
# ------------------------------------------------------------------------

# The slice is mirror-symmetric about one axis.  The lower tier holds the
# quad on the axis with the loads either side, the tails to the left and
# the decoupling capacitors and the ladder unit to the right.  The upper
# tier holds the latch's input pair and tail on the axis, then the two
# halves of the latch and output latch, and the clock buffer at the left
# end.  Every terminal reaches the channel between the tiers on one m3
# column, and the two halves' columns are placed as mirror images.  The
# references leave on the right, toward the flash's spine.

set gap    0.6    ;# between the blocks of a tier
set slot   4      ;# columns in the slot of a logic device
set margin 0.3    ;# block to its guard ring
set pitch  0.67   ;# a column and its m3 space
set inset  [expr {0.29 + $margin}]
set room   [expr {2 * $pitch}]

set lower [tiles::plan_new]
set upper [tiles::plan_new]
set connect {}

proc entry {name} {dict get $::params $name}

# devices split into mirror halves of one finger each
foreach name {latch_tail equaliser} {
    dict set params $name.half [dict replace [entry $name] fingers [expr {[dict get [entry $name] fingers] / 2}]]
}

# the middle of a terminal's box in y, in um
proc middle {plan name} {
    lassign [dict get $plan terminals $name box] - y1 - y2
    tiles::um [tiles::snap_down [expr {($y1 + $y2) / 2.0}]]
}

proc row {size nets {dummies 0}} {
    set z [entry $size]
    tiles::plan_mos -device [dict get $z device] -w [dict get $z w] -l [dict get $z l] \
        -fingers [dict get $z fingers] -dummies $dummies -nets $nets
}

proc width {plan} {
    lassign [dict get $plan bbox] x1 - x2 -
    expr {($x2 - $x1) / 1000.0}
}

proc height {plan} {
    lassign [dict get $plan bbox] - y1 - y2
    expr {($y2 - $y1) / 1000.0}
}

proc at {plan x y} {
    tiles::plan_place $plan [list [tiles::um [tiles::snap_down [expr {$x * 1000}]]] $y]
}

# a plan's mirror image, placed with its left edge at x
proc mirrored {plan x y} {
    at [tiles::plan_flip $plan] $x $y
}

# A placed plan's shapes join its tier, and its terminals the routing.
# nets maps a terminal to another net ("" leaves it unrouted), reach maps
# one to edge, through, or a box to drop to, pairs names the mirror pair
# a terminal's column belongs to, and extend a height in um its column is
# drawn on to, to match its partner's length.
proc add {tier plan {nets {}} {reach {}} {pairs {}} {extend {}}} {
    upvar #0 $tier t
    tiles::plan_merge t -shapes $plan
    dict for {name term} [dict get $plan terminals] {
        set net [expr {[dict exists $nets $name] ? [dict get $nets $name] : [dict get $term net]}]
        if {$net eq ""} continue
        set c [dict create net $net tier $tier layer [dict get $term layer] box [dict get $term box]]
        if {[dict exists $reach $name]} {
            set r [dict get $reach $name]
            if {[llength $r] == 4} {
                dict set c reach drop
                dict set c to $r
            } else {
                dict set c reach $r
            }
        }
        if {[dict exists $pairs $name]} {dict set c pair [dict get $pairs $name]}
        if {[dict exists $extend $name]} {dict set c extend [tiles::nm [dict get $extend $name]]}
        lappend ::connect $c
    }
}

# A guard ring around placed plans with room for columns beside them,
# joined on the side facing the channel.  Returns the ring plan, whose far
# side the supplies inside drop to.
proc ring {tier kind net plans {room 0} {pair ""}} {
    set boxes [lmap p $plans {dict get $p bbox}]
    lassign [tiles::grow_um [tiles::box_um [tiles::union $boxes]] $::margin] x1 y1 x2 y2
    set box [list [expr {$x1 - $room}] $y1 [expr {$x2 + $room}] $y2]
    set r [tiles::plan_guard_ring -kind $kind -net $net -box $box]
    set near [expr {$tier eq "lower" ? "top" : "bottom"}]
    set keep [dict create $near [dict get $r terminals $near]]
    set whole $r
    dict set r terminals $keep
    add $tier $r [dict create $near $net] {} [expr {$pair eq "" ? {} : [dict create $near $pair]}]
    return $whole
}

proc far {tier ring} {
    dict get $ring terminals [expr {$tier eq "lower" ? "bottom" : "top"}] box
}

proc left {plan} {expr {[lindex [dict get $plan bbox] 0] / 1000.0}}
proc right {plan} {expr {[lindex [dict get $plan bbox] 2] / 1000.0}}

# ---------------------------------------------------------------- upper tier

set axis 0.0

# Plans on the axis are placed on the 5 nm grid, so their halves mirror to
# within 2.5 nm.

# Two halves of a row, from x = start outward, each device in a slot wide
# enough for its columns.  A device's gate pad lies at its right, so in
# the left half the device sits at the left of its slot; the right half
# is the left one's mirror image with the partner nets.  Returns the left
# half's outer edge and the two halves, each a list of {plan nets}.
proc halves {start devices} {
    global axis inset pitch slot
    set lefts {}
    set rights {}
    set edge $start
    foreach {size netsA netsB} $devices {
        set a [row $size $netsA]
        set b [row $size $netsB]
        set w [expr {max([width $a], $slot * $pitch)}]
        set x [expr {$edge - $w}]
        set a [at $a $x $inset]
        set b [mirrored $b [expr {2 * $axis - [right $a]}] $inset]
        lappend lefts [list $a $netsA]
        lappend rights [list $b $netsB]
        set edge $x
    }
    list $edge $lefts $rights
}

# the slots between two x positions of a half, as a bounding box for a ring
proc slots {x1 x2 half} {
    lassign [dict get [lindex $half 0 0] bbox] - y1 - y2
    dict create bbox [list [tiles::snap_down [expr {$x1 * 1000}]] $y1 [tiles::snap_up [expr {$x2 * 1000}]] $y2]
}

proc mirror_x {x} {expr {2 * $::axis - $x}}

# a half's devices routed, terminals paired by their place in the nets
# list, the supply dropping to the ring's far side
proc route_halves {tier supply lefts rights ringA ringB name} {
    set k 0
    foreach da $lefts db $rights {
        foreach ring [list $ringA $ringB] d [list $da $db] {
            lassign $d p nets
            set pairs {}
            set reach {}
            foreach net $nets role {d g s} {
                dict set pairs $net $name.$k.$role
                if {$net eq $supply} {dict set reach $net [far $tier $ring]}
            }
            add $tier $p {} $reach $pairs
        }
        incr k
    }
}

# latch input pair on the axis, with the latch tail, the cross-coupled
# pair and the inverters either side, in one ring.  X2 lies below the row
# and X1 above, so X2's column is drawn on up to X1's height, and DN's
# to DP's.
set z [entry latch_in]
set pair [tiles::plan_pair -device [dict get $z device] -w [dict get $z w] -l [dict get $z l] \
    -fingers [dict get $z fingers] -nets {X1 X2 DP DN LT} -centroid required]
set pair [at $pair [expr {$axis - [width $pair] / 2}] $inset]
lassign [halves [expr {[left $pair] - $room}] {
    latch_tail.half {LT CLKI VSS} {LT CLKI VSS}
    latch_n    {QN QP X1}     {QP QN X2}
    inverter_n {SET QN VSS}   {CLR QP VSS}
}] edge lefts rights
set core [ring upper p VSS [concat [list $pair] [lmap d $lefts {lindex $d 0}] \
    [lmap d $rights {lindex $d 0}] [list [slots $edge [mirror_x $edge] $lefts]]]]
add upper $pair {} {} {X1 x DP d X2 x DN d} [dict create X2 [middle $pair X1] DN [middle $pair DP]]
route_halves upper VSS $lefts $rights $core $core core

# a ring each side around a set of halves
proc ringed_halves {kind supply start devices name} {
    global gap inset
    lassign [halves [expr {$start - $gap - $inset}] $devices] edge lefts rights
    set plansA [concat [lmap d $lefts {lindex $d 0}] [list [slots $edge [expr {$start - $gap - $inset}] $lefts]]]
    set plansB [concat [lmap d $rights {lindex $d 0}] \
        [list [slots [mirror_x [expr {$start - $gap - $inset}]] [mirror_x $edge] $lefts]]]
    set ringA [ring upper $kind $supply $plansA 0 $name.ring]
    set ringB [ring upper $kind $supply $plansB 0 $name.ring]
    route_halves upper $supply $lefts $rights $ringA $ringB $name
    return $ringA
}

# latch p-channel and resets, output latch n-channel, output latch
# p-channel, outward
set r [ringed_halves n VDD [left $core] {
    equaliser.half {DN EQB DP} {DP EQB DN}
    latch_p    {QN QP VDD}    {QP QN VDD}
    reset      {QN CLKI VDD}  {QP CLKI VDD}
    reset      {X1 CLKI VDD}  {X2 CLKI VDD}
    inverter_p {SET QN VDD}   {CLR QP VDD}
} pcore]
set r [ringed_halves p VSS [left $r] {
    eq_n       {EQB SET VSS}  {EQB CLR VSS}
    nor_clear  {OUTB SET VSS} {OUT CLR VSS}
    nor_n      {OUTB OUT VSS} {OUT OUTB VSS}
    drive_n    {SETB SET VSS} {CLRB CLR VSS}
} nnor]
set r [ringed_halves n VDD [left $r] {
    eq_p       {EQ1 SET VDD}  {EQ2 CLR VDD}
    eq_p       {EQB CLR EQ1}  {EQB SET EQ2}
    nor_p      {NS1 SET VDD}  {NR1 CLR VDD}
    nor_p      {OUTB OUT NS1} {OUT OUTB NR1}
    drive_p    {SETB SET VDD} {CLRB CLR VDD}
    boost      {OUT SETB VDD} {OUTB CLRB VDD}
} pnor]

# clock buffer at the left end
foreach {kind supply devices} {
    n VDD {clock_p {CLKI CLKN VDD} clock_p {CLKN CLK VDD}}
    p VSS {clock_n {CLKI CLKN VSS} clock_n {CLKN CLK VSS}}
} {
    set x [expr {[left $r] - $gap - $inset}]
    set plans {}
    foreach {size nets} $devices {
        set p [row $size $nets]
        set w [expr {max([width $p], $slot * $pitch)}]
        set x [expr {$x - $w}]
        lappend plans [at $p $x $inset]
    }
    set r [ring upper $kind $supply $plans]
    foreach p $plans {add upper $p {} [dict create $supply [far upper $r]]}
}

# ---------------------------------------------------------------- lower tier

# pre-amplifier quad on the axis, with room beside it for two gate columns
# each end; the inputs leave on columns to the bottom edge
set z [entry quad]
set quad [tiles::plan_quad -device [dict get $z device] -w [dict get $z w] -l [dict get $z l] \
    -fingers [dict get $z fingers] -pattern [dict get $z pattern] -gates {INP REFP INN REFN} \
    -drains {DN DP DP DN} -sources {SA SB} -centroid required]
set quad [at $quad [expr {$axis - [width $quad] / 2}] $inset]
set quadRing [ring lower p VSS [list $quad] $room]
add lower $quad {} {INP edge INN edge} {DN quad.drain DP quad.drain SA quad.source SB quad.source} \
    [dict create DN [middle $quad DP]]

# loads either side, mirror images, each a series chain from VDD
set z [entry load]
set n [dict get $z units]
set inner [lmap i [lrange {1 2 3 4 5 6 7 8 9} 0 $n-2] {string cat L $i}]
set load [tiles::plan_ladder -width [dict get $z width] -length [dict get $z length] \
    -units $n -nets [concat VDD $inner OUT]]
set x [expr {[left $quadRing] - $gap - [width $load]}]
set loadn [at $load $x 0]
set loadp [mirrored $load [expr {2 * $axis - [right $loadn]}] 0]
set unrouted [dict create {*}[concat {*}[lmap net $inner {list $net ""}]]]
add lower $loadn [dict merge $unrouted {OUT DN}] {} {VDD load.vdd OUT load.out}
add lower $loadp [dict merge $unrouted {OUT DP}] {} {VDD load.vdd OUT load.out}

# tails to the left, common-centroid in two dimensions
set z [entry tail]
set tails [tiles::plan_mirror -device [dict get $z device] -w [dict get $z w] -l [dict get $z l] \
    -ratio 1 -pattern {ABBA BAAB} -nets {SA SB VBN VSS} -centroid required]
set tails [at $tails [expr {[left $loadn] - $gap - $inset - $pitch - [width $tails]}] $inset]
ring lower p VSS [list $tails] $pitch
add lower $tails {} {VBN edge}

# decoupling capacitors to the right, side by side, drains and sources
# on VSS.  They have no dummy fingers, as they need no matching and the
# dummies' poly pads would make the rows taller than the tails.
set x [expr {[right $loadp] + $gap + $inset}]
set decn [at [row decap {VSSD REFN VSS}] $x $inset]
set decp [at [row decap {VSSD REFP VSS}] [expr {[right $decn] + $gap}] $inset]
set r [ring lower p VSS [list $decn $decp]]
add lower $decn {VSSD VSS} [dict create VSSD [far lower $r] VSS [far lower $r]]
add lower $decp {VSSD VSS} [dict create VSSD [far lower $r] VSS [far lower $r]]

# ladder unit at the right edge, LADDER to the bottom edge and REFP
# through to the top, on a column clear of the upper tier's devices
tiles::plan_bbox upper
set z [entry unit]
set unit [tiles::plan_ladder -width [dict get $z width] -length [dict get $z length] \
    -units 1 -nets {LADDER REFP} -origin [list [expr {max([right $r], [right $upper]) + $gap}] $inset]]
add lower $unit {} {LADDER edge REFP through}

# ---------------------------------------------------------------- channel

# The latch's tracks stack as a palindrome about CLKI, so that each net of
# a mirror pair has its partner's neighbours; DN and DP lie either side of
# VSS and apart from the other groups.

tiles::plan_bbox lower
tiles::plan_bbox upper
set slice [tiles::plan_channel -lower $lower -upper $upper -connect $connect \
    -axis [tiles::nm [format %.3f $axis]] -both_gap 700 -order {
    REFN REFP SA SB
    DN DP
    CLK CLKN NS1 EQ1 SETB OUT SET QN X1 CLKI X2 QP CLR OUTB CLRB EQ2 NR1 LT EQB
} -pins {
    CLK left OUT left VDD left VSS left INP bottom INN bottom VBN bottom
    REFN right REFP {right top} LADDER bottom
}]
tiles::emit $slice

# the bench probes the pre-amplifier outputs by name
foreach net {DN DP} {
    box values {*}[lmap v [dict get $slice tracks $net] {format %sum [tiles::um $v]}]
    label $net c m2
}
