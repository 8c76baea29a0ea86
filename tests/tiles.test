# ------------------------------------------------------------------------
# tiles.test                        layout primitives, without Magic
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

lappend auto_path [file join $::testRoot lib]
package require tiles

source [file join $::testRoot tests painting.tcl]

set nfet {-device nfet_01v8 -w 1 -l 0.15}

# ---------------------------------------------------------------- errors

test error-device-1 {unknown device} -body {
    refusal {tiles::pair -device nfet_03v3 -w 1 -l 0.15}
} -match glob -result {*unknown device 'nfet_03v3'*}

test error-device-2 {a resistor is not a MOS device} -body {
    refusal {tiles::mos -device res_high_po -w 1 -l 1}
} -match glob -result {*not a MOS device*}

test error-width-1 {width one grid step below the minimum} -body {
    refusal {tiles::pair -device nfet_01v8 -w 0.415 -l 0.15}
} -match glob -result {*width 0.415 um is below the minimum 0.42*}

test error-width-2 {width at the minimum is drawn} -body {
    draws {tiles::pair -device nfet_01v8 -w 0.42 -l 0.15}
} -match regexp -result {^[1-9][0-9]*$}

test error-length-1 {length one grid step below the minimum} -body {
    refusal {tiles::mos -device pfet_01v8 -w 1 -l 0.145}
} -match glob -result {*length 0.145 um is below the minimum 0.15*}

test error-grid-1 {width off the 5 nm grid} -body {
    refusal {tiles::pair -device nfet_01v8 -w 1.002 -l 0.15}
} -match glob -result {*1.002 um is off the 5 nm grid*}

test error-grid-2 {length off the grid} -body {
    refusal {tiles::quad -device nfet_01v8 -w 1 -l 0.1501}
} -match glob -result {*off the 5 nm grid*}

test error-grid-3 {origin off the grid} -body {
    refusal {tiles::pair {*}$nfet -origin {0.001 0}}
} -match glob -result {*off the 5 nm grid*}

test error-number-1 {width that is not a number} -body {
    refusal {tiles::pair -device nfet_01v8 -w wide -l 0.15}
} -match glob -result {*width 'wide' is not a number*}

test error-fingers-1 {odd finger count where the pattern needs an even one} -body {
    refusal {tiles::pair {*}$nfet -fingers 3}
} -match glob -result {*odd finger count 3*}

test error-fingers-2 {finger count that does not fill the pattern} -body {
    refusal {tiles::pair {*}$nfet -fingers 6 -pattern ABBA}
} -match glob -result {*do not fill whole repeats*}

test error-fingers-3 {quad with an odd finger count} -body {
    refusal {tiles::quad {*}$nfet -fingers 5}
} -match glob -result {*odd finger count 5*}

test error-pattern-1 {unknown pattern letter} -body {
    refusal {tiles::pair {*}$nfet -pattern ABCA}
} -match glob -result {*unknown pattern letter 'C'*}

test error-pattern-2 {pattern without one of the devices} -body {
    refusal {tiles::pair {*}$nfet -pattern AA}
} -match glob -result {*has no unit of device B*}

test error-pattern-3 {lower-case pattern} -body {
    refusal {tiles::pair {*}$nfet -pattern abba}
} -match glob -result {*must be capital letters*}

test error-dummies-1 {a pair needs dummies} -body {
    refusal {tiles::pair {*}$nfet -dummies 0}
} -match glob -result {*dummy count '0'*}

test error-grid-4 {origin that is not a number} -body {
    refusal {tiles::pair {*}$nfet -origin {left 0}}
} -match glob -result {*origin 'left' is not a number*}

test error-nets-2 {row nets must differ} -body {
    refusal {tiles::mos {*}$nfet -nets {D D S}}
} -match glob -result {*three nets must differ*}

test terminal-ring-4 {a short side still has its terminal} -body {
    set p [tiles::plan_guard_ring -kind p -net VSS -box {0 0 4 0.3}]
    list [lsort [dict keys [dict get $p terminals]]] [llength [shapes_of $p psc]]
} -result {{bottom left right top} 2}

test error-nets-1 {pair nets must differ} -body {
    refusal {tiles::pair {*}$nfet -nets {D D GA GB S}}
} -match glob -result {*nets must differ*}

test error-ring-1 {empty ring box} -body {
    refusal {tiles::guard_ring -kind p -net VSS -box {1 1 1 3}}
} -match glob -result {*ring box '1 1 1 3' is empty*}

test error-ring-2 {reversed ring box} -body {
    refusal {tiles::guard_ring -kind p -net VSS -box {3 3 1 1}}
} -match glob -result {*is empty*}

test error-ring-3 {unknown ring kind} -body {
    refusal {tiles::guard_ring -kind x -net VSS -box {0 0 2 2}}
} -match glob -result {*ring kind 'x'*}

test error-ring-4 {ring one grid step narrower than its contact needs} -body {
    refusal {tiles::guard_ring -kind n -net VDD -box {0 0 2 2} -width 0.285}
} -match glob -result {*below 0.29 um*}

test error-via-1 {via box too small for via1} -body {
    refusal {tiles::via_stack -from m1 -to m2 -box {0 0 0.315 0.315}}
} -match glob -result {*too small for via*}

test error-via-2 {via box just large enough} -body {
    draws {tiles::via_stack -from m1 -to m2 -box {0 0 0.32 0.32}}
} -result 3

test error-via-3 {via stack going down} -body {
    refusal {tiles::via_stack -from m2 -to li -box {0 0 1 1}}
} -match glob -result {*does not lie above*}

# via1 needs its 0.26 um cut tile and 0.03 um of metal at each end,
# via2 its 0.28 um tile and 0.045 um
test error-via-4 {the size a too small via1 box needs} -body {
    refusal {tiles::via_stack -from m1 -to m2 -box {0 0 0.315 0.315}}
} -result {tiles::via_stack: box 0.000 0.000 0.315 0.315 is too small for via (needs 0.320 um each way)}

test error-via-5 {the size a too small via2 box needs, lower cuts fitting} -body {
    refusal {tiles::via_stack -from li -to m3 -box {0 0 0.36 0.36}}
} -result {tiles::via_stack: box 0.000 0.000 0.360 0.360 is too small for via2 (needs 0.370 um each way)}

# via3 needs its 0.32 um tile and 0.03 um of m3 at each end; via4 its
# 1.18 um tile and 0.12 um of m5 all round
test error-via-6 {the size a too small via3 box needs} -body {
    refusal {tiles::via_stack -from m3 -to m4 -box {0 0 0.375 0.375}}
} -result {tiles::via_stack: box 0.000 0.000 0.375 0.375 is too small for via3 (needs 0.380 um each way)}

test error-via-7 {via3 box just large enough} -body {
    draws {tiles::via_stack -from m3 -to m4 -box {0 0 0.38 0.38}}
} -result 3

test error-via-8 {the size a too small via4 box needs, lower cuts fitting} -body {
    refusal {tiles::via_stack -from m2 -to m5 -box {0 0 1.415 1.415}}
} -result {tiles::via_stack: box 0.000 0.000 1.415 1.415 is too small for via4 (needs 1.420 um each way)}

test error-via-9 {a via4 box just large enough, with the cuts below it} -body {
    draws {tiles::via_stack -from m2 -to m5 -box {0 0 1.42 1.42}}
} -result 7

test error-via-10 {a stack above m5} -body {
    refusal {tiles::via_stack -from m4 -to m6 -box {0 0 2 2}}
} -match glob -result {*layers must be among poly, li, m1, m2, m3, m4, m5*}

test error-pin-1 {pin on poly} -body {
    refusal {tiles::pin -name A -layer poly -box {0 0 1 1}}
} -match glob -result {*not 'poly'*}

test error-option-1 {unknown option} -body {
    refusal {tiles::pair {*}$nfet -finger 2}
} -match glob -result {*unknown option '-finger'*}

test error-option-2 {missing required option} -body {
    refusal {tiles::pair -device nfet_01v8 -w 1}
} -match glob -result {*option -l is required*}

# ---------------------------------------------------------------- terminals

test terminal-pair-1 {pair terminals, layers and nets} -body {
    set r [tiles::result [tiles::plan_pair {*}$nfet -fingers 4]]
    lsort [lmap {name t} [dict get $r terminals] {list $name [dict get $t net] [dict get $t layer]}]
} -result {{DA DA m2} {DB DB m2} {GA GA m1} {GB GB m1} {S S m2}}

test terminal-pair-2 {drain A above the source track, drain B below} -body {
    set p [tiles::plan_pair {*}$nfet]
    set t [dict get $p terminals]
    set ya [lindex [dict get $t DA box] 1]
    set ys [lindex [dict get $t S box] 1]
    set yb [lindex [dict get $t DB box] 1]
    expr {$ya > $ys && $ys > $yb}
} -result 1

test terminal-pair-3 {every terminal box is painted on its layer} -body {
    set p [tiles::plan_pair {*}$nfet -fingers 4]
    set missing {}
    dict for {name t} [dict get $p terminals] {
        if {![covered $p [dict get $t layer] [dict get $t box]]} {lappend missing $name}
    }
    set missing
} -result {}

test terminal-pair-4 {the bounding box starts at the origin} -body {
    set r [tiles::pair {*}$nfet -origin {2.5 -1.25}]
    lrange [dict get $r bbox] 0 1
} -result {2.500 -1.250}

test terminal-pair-5 {terminals move with the origin} -body {
    set a [tiles::result [tiles::plan_pair {*}$nfet]]
    set b [tiles::result [tiles::plan_pair {*}$nfet -origin {1 2}]]
    set da [dict get $a terminals DA box]
    set db [dict get $b terminals DA box]
    list [format %.3f [expr {[lindex $db 0] - [lindex $da 0]}]] [format %.3f [expr {[lindex $db 1] - [lindex $da 1]}]]
} -result {1.000 2.000}

test terminal-pair-6 {every source strip spans both drain tracks} -body {
    set p [tiles::plan_pair {*}$nfet]
    set low [lindex [dict get $p terminals DB box] 1]
    set high [lindex [dict get $p terminals DA box] 3]
    set tall 0
    foreach b [shapes_of $p m1] {
        if {[lindex $b 1] <= $low && [lindex $b 3] >= $high} {incr tall}
    }
    set tall
} -result 7

test terminal-ring-1 {ring sides close around the box} -body {
    set r [tiles::result [tiles::plan_guard_ring -kind p -net VSS -box {0 0 4 3}]]
    set t [dict get $r terminals]
    list [dict get $t bottom box] [dict get $t top box] [dict get $t left box] [dict get $t right box]
} -result {{-0.290 -0.290 4.290 0.000} {-0.290 3.000 4.290 3.290} {-0.290 0.000 0.000 3.000} {4.000 0.000 4.290 3.000}}

test terminal-ring-2 {n ring lies in an n-well that covers its inside} -body {
    set p [tiles::plan_guard_ring -kind n -net VDD -box {0 0 4 3}]
    list [shapes_of $p nwell] [llength [shapes_of $p nsd]] [llength [shapes_of $p psd]]
} -result {{{-470 -470 4470 3470}} 4 0}

test terminal-ring-3 {p ring has no n-well} -body {
    set p [tiles::plan_guard_ring -kind p -net VSS -box {0 0 4 3}]
    list [llength [shapes_of $p nwell]] [llength [shapes_of $p psd]] [dict get $p terminals bottom net]
} -result {0 4 VSS}

test terminal-mos-1 {odd finger count in a plain row} -body {
    set r [tiles::result [tiles::plan_mos -device pfet_01v8 -w 1 -l 0.15 -fingers 3 -nets {D G S}]]
    lsort [dict keys [dict get $r terminals]]
} -result {D G S}

# ---------------------------------------------------------------- quad

test quad-width-1 {per-device finger width} -body {
    set p [tiles::plan_quad -device nfet_01v8 -w {4 3 4 4} -l 1 -fingers 4]
    set heights {}
    foreach b [shapes_of $p ndiff] {
        dict incr heights [expr {[lindex $b 3] - [lindex $b 1]}]
    }
    lsort -stride 2 -integer -index 0 $heights
} -result {3000 4 4000 14}

test quad-width-2 {one width for all four devices} -body {
    set p [tiles::plan_quad -device nfet_01v8 -w 2 -l 0.5 -fingers 4]
    lsort -unique [lmap b [shapes_of $p ndiff] {expr {[lindex $b 3] - [lindex $b 1]}}]
} -result 2000

test quad-width-3 {three widths for four devices} -body {
    refusal {tiles::quad -device nfet_01v8 -w {4 4 4} -l 1}
} -match glob -result {*one finger width or 4*}

test quad-drains-1 {cross-coupled drains share one track each} -body {
    set r [tiles::result [tiles::plan_quad {*}$nfet -drains {DN DP DP DN} -gates {INP REFP INN REFN}]]
    lsort [dict keys [dict get $r terminals]]
} -result {DN DP INN INP REFN REFP SA SB}

# Two drain nets on one side take two tracks, the first named nearer the
# row, each a via1 tile wide and m2 spacing apart.
proc drain_tracks {drains} {
    global nfet
    set p [tiles::plan_quad {*}$nfet -fingers 2 -pattern ABCD -drains $drains]
    set gaps {}
    foreach {near far} [list [lindex $drains 0] [lindex $drains 2] [lindex $drains 1] [lindex $drains 3]] {
        lassign [dict get $p terminals $near box] - n1 - n2
        lassign [dict get $p terminals $far box] - f1 - f2
        set gap [expr {$f1 > $n1 ? $f1 - $n2 : $n1 - $f2}]
        lappend gaps [expr {$n2 - $n1}] [expr {$f2 - $f1}] $gap
    }
    return $gaps
}

test quad-drains-3 {two drain tracks a side, DA and DB nearer} -body {
    expr {[drain_tracks {DA DB DC DD}] eq [lrepeat 2 320 320 [tiles::rule m2_space]]}
} -result 1

test quad-drains-4 {two drain tracks a side, DC and DD nearer} -body {
    expr {[drain_tracks {DC DD DA DB}] eq [lrepeat 2 320 320 [tiles::rule m2_space]]}
} -result 1

test quad-drains-2 {the two sources break the diffusion} -body {
    set one [tiles::plan_pair {*}$nfet -fingers 4 -pattern AABB]
    set two [tiles::plan_quad {*}$nfet -fingers 2 -pattern ABCD]
    list [llength [shapes_of $one ndc]] [llength [shapes_of $two ndc]]
} -result {11 12}

# ---------------------------------------------------------------- centroids

set mirror {-device nfet_01v8 -w 2 -l 1}

# offsets of each device from the array's centre, in um
proc offsets {result} {
    lassign [dict get $result centre] cx cy
    set offsets {}
    foreach device [lsort [dict keys [dict get $result centroids]]] {
        lassign [dict get $result centroids $device] x y
        dict set offsets $device [list [format %.3f [expr {$x - $cx}]] [format %.3f [expr {$y - $cy}]]]
    }
    return $offsets
}

# a plan of bare gate boxes, in nm
proc gate_plan {gates} {
    dict create shapes {} labels {} terminals {} bbox {} gates $gates
}

test centroid-1 {ABBA and ABCDDCBA sit on the centre} -body {
    list [offsets [tiles::result [tiles::plan_pair {*}$nfet]]] \
         [offsets [tiles::result [tiles::plan_quad {*}$nfet]]]
} -result {{A {0.000 0.000} B {0.000 0.000}} {A {0.000 0.000} B {0.000 0.000} C {0.000 0.000} D {0.000 0.000}}}

test centroid-2 {unequal finger widths keep the centroid} -body {
    set pair [tiles::result [tiles::plan_pair -device nfet_01v8 -w {1 0.75} -l 0.15 -centroid required]]
    set quad [tiles::result [tiles::plan_quad -device nfet_01v8 -w {3 4 4 4} -l 1 -centroid required]]
    list [offsets $pair] [offsets $quad]
} -result {{A {0.000 0.000} B {0.000 0.000}} {A {0.000 0.000} B {0.000 0.000} C {0.000 0.000} D {0.000 0.000}}}

test centroid-3 {centroids and centre move with the origin} -body {
    set a [tiles::result [tiles::plan_quad {*}$nfet]]
    set b [tiles::result [tiles::plan_quad {*}$nfet -origin {10 -5}]]
    list [expr {[lindex [dict get $b centre] 0] - [lindex [dict get $a centre] 0]}] \
         [expr {[lindex [dict get $b centroids] 1 1] - [lindex [dict get $a centroids] 1 1]}]
} -result {10.0 -5.0}

test centroid-4 {ABCDABCD refused where the centroid is required} -body {
    refusal {tiles::quad {*}$nfet -pattern ABCDABCD -centroid required}
} -match regexp -result {pattern 'ABCDABCD' is not common-centroid: A off by \(-[0-9.]+, 0.000\) um, B off by \(-[0-9.]+, 0.000\) um, C off by \([0-9.]+, 0.000\) um, D off by \([0-9.]+, 0.000\) um$}

test centroid-5 {AABB refused where the centroid is required} -body {
    refusal {tiles::pair {*}$nfet -pattern AABB -centroid required}
} -match regexp -result {pattern 'AABB' is not common-centroid: A off by \(-[0-9.]+, 0.000\) um, B off by \([0-9.]+, 0.000\) um$}

test centroid-6 {ABAB refused where the centroid is required} -body {
    refusal {tiles::pair {*}$nfet -pattern ABAB -centroid required}
} -match glob -result {*pattern 'ABAB' is not common-centroid: A off by (-0.*, 0.000) um, B off by (0.*, 0.000) um}

test centroid-7 {the same patterns are drawn where it is not required} -body {
    list [expr {[draws {tiles::quad {*}$nfet -pattern ABCDABCD}] > 0}] \
         [expr {[draws {tiles::pair {*}$nfet -pattern AABB}] > 0}] \
         [expr {[draws {tiles::pair {*}$nfet -pattern ABAB -centroid any}] > 0}] \
         [expr {[draws {tiles::mirror {*}$mirror -ratio 1 -pattern {AB AB}}] > 0}]
} -result {1 1 1 1}

test centroid-8 {an off-centre pattern reports its offsets} -body {
    offsets [tiles::result [tiles::plan_pair {*}$nfet -pattern AABB]]
} -result {A {-0.880 0.000} B {0.880 0.000}}

test centroid-9 {mirror patterns, default and user, on the centre} -body {
    lmap ratio {1 3 4} {
        offsets [tiles::result [tiles::plan_mirror {*}$mirror -ratio $ratio -centroid required]]
    }
} -result {{A {0.000 0.000} B {0.000 0.000}} {A {0.000 0.000} B {0.000 0.000}} {A {0.000 0.000} B {0.000 0.000}}}

test centroid-10 {a mirror off the centre in y alone} -body {
    refusal {tiles::mirror {*}$mirror -ratio 1 -pattern {AA BB} -centroid required}
} -match regexp -result {pattern 'AA BB' is not common-centroid: A off by \(0.000, -[0-9.]+\) um, B off by \(0.000, [0-9.]+\) um$}

test centroid-11 {an unknown centroid requirement} -body {
    refusal {tiles::pair {*}$nfet -centroid yes}
} -match glob -result {*-centroid takes required or any, got 'yes'}

# one grid step either side of the tolerance, each device off in turn
test centroid-12 {one grid step off passes} -body {
    tiles::require_centroid test [gate_plan {{A {0 0 100 100}} {B {10 0 110 100}}}] AB
} -result {}

test centroid-13 {two grid steps off is refused, A first} -body {
    refusal {tiles::require_centroid test [gate_plan {{A {0 0 100 100}} {B {20 0 120 100}}}] AB}
} -result {test: pattern 'AB' is not common-centroid: A off by (-0.010, 0.000) um, B off by (0.010, 0.000) um}

test centroid-13b {half a grid step past the tolerance is refused} -body {
    refusal {tiles::require_centroid test [gate_plan {{A {0 0 100 100}} {B {15 0 115 100}}}] AB}
} -result {test: pattern 'AB' is not common-centroid: A off by (-0.007, 0.000) um, B off by (0.007, 0.000) um}

test centroid-14 {only the device off the centre is named, either letter} -body {
    set one [gate_plan {{A {0 0 100 100}} {A {200 0 300 100}} {B {100 0 200 100}} {B {280 0 300 100}}}]
    set two [gate_plan {{B {0 0 100 100}} {B {200 0 300 100}} {A {100 0 200 100}} {A {280 0 300 100}}}]
    list [refusal {tiles::require_centroid test $one X}] [refusal {tiles::require_centroid test $two X}]
} -result {{test: pattern 'X' is not common-centroid: B off by (0.023, 0.000) um} {test: pattern 'X' is not common-centroid: A off by (0.023, 0.000) um}}

test centroid-15 {a device off in y is named, either order} -body {
    set one [gate_plan {{A {0 0 100 100}} {A {200 0 300 100}} {B {100 -20 200 80}}}]
    set two [gate_plan {{B {100 0 200 100}} {A {0 20 100 120}} {A {200 20 300 120}}}]
    list [refusal {tiles::require_centroid test $one X}] [refusal {tiles::require_centroid test $two X}]
} -result {{test: pattern 'X' is not common-centroid: A off by (0.000, 0.010) um, B off by (0.000, -0.010) um} {test: pattern 'X' is not common-centroid: B off by (0.000, -0.010) um, A off by (0.000, 0.010) um}}

# ---------------------------------------------------------------- lone finger
#
# A finger narrower than its gate contact needs (0.27 um) gets a wider
# strap centred on it; at 0.27 um the strap is the finger itself.

proc lone_finger {l} {
    set p [tiles::plan_mos -device nfet_01v8 -w 0.42 -l $l -dummies 0]
    set diff [lindex [shapes_of $p ndiff] 0]
    set gate {}
    foreach b [shapes_of $p poly] {
        if {[lindex $b 1] < [lindex $diff 1] && [lindex $b 3] > [lindex $diff 3]} {set gate $b}
    }
    lassign [shapes_of $p pc] contact
    set strap {}
    foreach b [shapes_of $p poly] {
        if {[lindex $b 0] <= [lindex $contact 0] - 50 && [lindex $b 2] >= [lindex $contact 2] + 50
            && [lindex $b 1] <= [lindex $contact 1] && [lindex $b 3] >= [lindex $contact 3]} {
            set strap $b
        }
    }
    set gc [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
    set cc [expr {([lindex $contact 0] + [lindex $contact 2]) / 2.0}]
    list [expr {[lindex $contact 2] - [lindex $contact 0]}] \
         [expr {[lindex $strap 2] - [lindex $strap 0]}] \
         [expr {abs($cc - $gc) <= 2.5}] \
         [expr {[lindex $strap 0] <= [lindex $gate 0] && [lindex $strap 2] >= [lindex $gate 2]}]
}

test lone-finger-1 {one finger at L = 0.15 um} -body {
    lone_finger 0.15
} -result {170 270 1 1}

test lone-finger-2 {one finger one grid step below the widening limit} -body {
    lone_finger 0.265
} -result {170 270 1 1}

test lone-finger-3 {one finger at the widening limit} -body {
    lone_finger 0.27
} -result {170 270 1 1}

# ---------------------------------------------------------------- gate lanes
#
# A top gate lane runs from its pad on the left to the farther of the
# last real gate and the last gate contact, with the li end enclosure.

proc lane_end {plan} {
    set gateTop [tcl::mathfunc::max {*}[lmap g [dict get $plan gates] {lindex $g 1 3}]]
    set gateEnd [tcl::mathfunc::max {*}[lmap g [dict get $plan gates] {lindex $g 1 2}]]
    set contactEnd [tcl::mathfunc::max {*}[lmap c [shapes_of $plan pc] {
        expr {[lindex $c 3] - [lindex $c 1] == 170 ? [lindex $c 2] : [continue]}
    }]]
    set ends {}
    foreach b [shapes_of $plan li] {
        if {[lindex $b 3] - [lindex $b 1] != 170 || [lindex $b 1] < $gateTop} continue
        lappend ends [expr {[lindex $b 2] - max($gateEnd, $contactEnd)}]
    }
    list [expr {$contactEnd > $gateEnd ? "contact" : "gate"}] [lsort -unique $ends]
}

proc top_row {count} {
    set fingers [lrepeat $count [dict create w 1000 dummy 0 gate G side top device A]]
    set sd [lrange [lrepeat $count S D] 0 $count]
    tiles::plan_row nfet_01v8 150 $fingers $sd {D top} {S}
}

test lane-end-1 {a pair's top lanes end past the last gate} -body {
    lane_end [tiles::plan_pair -device nfet_01v8 -w 1 -l 0.15]
} -result {gate 80}

test lane-end-2 {a strap of two fingers: past the last gate} -body {
    lane_end [top_row 2]
} -result {gate 80}

test lane-end-3 {a lone finger's widened strap: past its contact} -body {
    lane_end [top_row 1]
} -result {contact 80}

# ---------------------------------------------------------------- mirror

test error-mirror-1 {a ratio that does not tile the pattern} -body {
    refusal {tiles::mirror {*}$mirror -ratio 2 -pattern {ABBA BAAB}}
} -match glob -result {*ratio 1:2 does not tile pattern 'ABBA BAAB'*}

test error-mirror-2 {a ratio that is not whole} -body {
    refusal {tiles::mirror {*}$mirror -ratio 2.5}
} -match glob -result {*ratio 1:2.5 is not 1:N*}

test error-mirror-3 {a pattern off the centroid} -body {
    refusal {tiles::mirror {*}$mirror -ratio 1 -pattern {AB AB} -centroid required}
} -match glob -result {*pattern 'AB AB' is not common-centroid: A off by (-*, 0.000) um, B off by (*, 0.000) um}

test error-mirror-4 {rows of unequal length} -body {
    refusal {tiles::mirror {*}$mirror -ratio 1 -pattern {ABBA BA}}
} -match glob -result {*differ in length*}

test error-mirror-5 {a single row is not a 2-D pattern} -body {
    refusal {tiles::mirror {*}$mirror -ratio 1 -pattern ABBA}
} -match glob -result {*needs at least two rows*}

test error-mirror-6 {a third letter} -body {
    refusal {tiles::mirror {*}$mirror -ratio 1 -pattern {ABCA ACBA}}
} -match glob -result {*only the letters A and B*}

test error-mirror-7 {unknown device} -body {
    refusal {tiles::mirror -device nfet_05v0 -w 2 -l 1 -ratio 4}
} -match glob -result {*unknown device 'nfet_05v0'*}

test error-mirror-8 {finger width off the grid} -body {
    refusal {tiles::mirror -device pfet_01v8 -w 2.001 -l 1 -ratio 4}
} -match glob -result {*2.001 um is off the 5 nm grid*}

test error-mirror-9 {gate on the output drain} -body {
    refusal {tiles::mirror {*}$mirror -ratio 4 -nets {IREF IOUT IOUT VSS}}
} -match glob -result {*only G may equal DA*}

test error-mirror-10 {a mirror needs dummies all round} -body {
    refusal {tiles::mirror {*}$mirror -ratio 4 -dummies 0}
} -match glob -result {*dummy count '0'*}

test mirror-pattern-1 {default patterns, even and odd ratio} -body {
    list [tiles::mirror_pattern test 4 {}] [tiles::mirror_pattern test 3 {}] [tiles::mirror_pattern test 1 {}]
} -result {{BBABB BBABB} {ABBB BBBA} {AB BA}}

test mirror-terminals-1 {diode connection leaves three terminals} -body {
    set r [tiles::result [tiles::plan_mirror {*}$mirror -ratio 4 -nets {IREF IOUT IREF VSS}]]
    lsort [lmap {name t} [dict get $r terminals] {list $name [dict get $t layer]}]
} -result {{IOUT m3} {IREF m3} {VSS m3}}

test mirror-terminals-2 {plain mirror has its gate on m1} -body {
    set r [tiles::result [tiles::plan_mirror {*}$mirror -ratio 1]]
    lsort [lmap {name t} [dict get $r terminals] {list $name [dict get $t layer]}]
} -result {{DA m3} {DB m3} {G m1} {S m3}}

# two rows of five units with a dummy each end, and a dummy row above and
# below: 4 rows of 12 fingers
test mirror-fingers-1 {dummies all round} -body {
    set p [tiles::plan_mirror {*}$mirror -ratio 4]
    llength [shapes_of $p ndiff]
} -result 48

test mirror-well-1 {one n-well over a p-channel mirror} -body {
    set p [tiles::plan_mirror -device pfet_01v8 -w 1 -l 0.5 -ratio 1 -dummies 2]
    llength [shapes_of $p nwell]
} -result 1

test mirror-terminals-3 {every terminal box is painted on its layer} -body {
    set p [tiles::plan_mirror {*}$mirror -ratio 3]
    set missing {}
    dict for {name t} [dict get $p terminals] {
        if {![covered $p [dict get $t layer] [dict get $t box]]} {lappend missing $name}
    }
    set missing
} -result {}

test error-wire-1 {wire narrower than its layer allows} -body {
    refusal {tiles::wire -layer m3 -box {0 0 0.295 2}}
} -match glob -result {*narrower than 0.300 um*}

test error-wire-3 {m5 wire one grid step narrower than met5.1} -body {
    refusal {tiles::wire -layer m5 -box {0 0 1.595 4}}
} -match glob -result {*narrower than 1.600 um*}

test error-wire-4 {m5 wire just wide enough} -body {
    draws {tiles::wire -layer m5 -box {0 0 1.6 4}}
} -result 1

test error-wire-5 {m4 wire one grid step narrower than met4.1} -body {
    refusal {tiles::wire -layer m4 -box {0 0 4 0.295}}
} -match glob -result {*narrower than 0.300 um*}

test error-wire-2 {wire on poly} -body {
    refusal {tiles::wire -layer poly -box {0 0 1 1}}
} -match glob -result {*not 'poly'*}

# ---------------------------------------------------------------- painting

test paint-1 {contacts are painted after every metal} -body {
    set ::painted {}
    tiles::pair {*}$nfet
    set layers [lmap p $::painted {lindex $p 0}]
    expr {[lindex [lsearch -all $layers ndc] 0] > [lindex [lsort -integer [concat {*}[lmap l {li m1 m2} {lsearch -all $layers $l}]]] end]}
} -result 1

test paint-2 {a pin is labelled} -body {
    set ::painted {}
    tiles::pin -name VSS -layer m1 -box {0 0 1 1}
    lindex $::painted end 0
} -result label

cleanupTests
