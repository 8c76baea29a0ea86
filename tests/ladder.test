# ------------------------------------------------------------------------
# ladder.test                       resistor ladder, without Magic
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

lappend auto_path [file join $::testRoot lib]
package require tiles

source [file join $::testRoot tests painting.tcl]

proc taps {n} {
    set nets {}
    for {set k 0} {$k <= $n} {incr k} {lappend nets T$k}
    return $nets
}

set unit {-width 1.41 -length 3.135}
set eight [list {*}$unit -units 8 -dummies 1 -nets [taps 8]]

# ---------------------------------------------------------------- errors

test error-width-1 {width the kit does not model} -body {
    refusal {tiles::ladder -width 1.4 -length 3 -nets {A B}}
} -match glob -result {*width 1.4 um is not one the kit models*0.35, 0.69, 1.41, 2.85, 5.73*}

test error-width-2 {width between two modelled ones} -body {
    refusal {tiles::ladder -width 1 -length 3 -nets {A B}}
} -match glob -result {*width 1 um is not one the kit models*}

test error-width-3 {width off the grid} -body {
    refusal {tiles::ladder -width 1.412 -length 3 -nets {A B}}
} -match glob -result {*width 1.412 um is off the 5 nm grid*}

test error-width-4 {width that is not a number} -body {
    refusal {tiles::ladder -width wide -length 3 -nets {A B}}
} -match glob -result {*width 'wide' is not a number*}

test error-length-1 {length one grid step below the minimum} -body {
    refusal {tiles::ladder -width 0.35 -length 0.505 -nets {A B}}
} -match glob -result {*length 0.505 um is below the minimum 0.510 um*}

test error-length-2 {length at the minimum is drawn} -body {
    draws {tiles::ladder -width 0.35 -length 0.51 -nets {A B}}
} -match regexp -result {^[1-9][0-9]*$}

test error-length-3 {length off the grid} -body {
    refusal {tiles::ladder {*}$unit -length 3.001 -nets {A B}}
} -match glob -result {*length 3.001 um is off the 5 nm grid*}

test error-length-4 {negative length} -body {
    refusal {tiles::ladder -width 1.41 -length -2 -nets {A B}}
} -match glob -result {*below the minimum*}

test error-units-1 {no units} -body {
    refusal {tiles::ladder {*}$unit -units 0 -nets {A}}
} -match glob -result {*unit count '0' is not a whole number of at least 1*}

test error-units-2 {fractional unit count} -body {
    refusal {tiles::ladder {*}$unit -units 2.5 -nets {A B C}}
} -match glob -result {*unit count '2.5'*}

test error-units-3 {unit count that is not a number} -body {
    refusal {tiles::ladder {*}$unit -units eight -nets {A B}}
} -match glob -result {*unit count 'eight'*}

test error-dummies-1 {negative dummy count} -body {
    refusal {tiles::ladder {*}$unit -dummies -1 -nets {A B}}
} -match glob -result {*dummy count '-1'*}

test error-nets-1 {one net short} -body {
    refusal {tiles::ladder {*}$unit -units 8 -nets [taps 7]}
} -match glob -result {*8 units take 9 tap nets, got 8*}

test error-nets-2 {one net too many} -body {
    refusal {tiles::ladder {*}$unit -units 1 -nets {A B C}}
} -match glob -result {*1 units take 2 tap nets, got 3*}

test error-nets-3 {repeated net} -body {
    refusal {tiles::ladder {*}$unit -units 3 -nets {T0 T1 T2 T1}}
} -match glob -result {*tap nets must differ*}

test error-nets-4 {net that is not a name} -body {
    refusal {tiles::ladder {*}$unit -nets {A 2B}}
} -match glob -result {*'2B' is not a net name*}

test error-option-1 {unknown option} -body {
    refusal {tiles::ladder {*}$unit -unit 2 -nets {A B C}}
} -match glob -result {*unknown option '-unit'*}

test error-option-2 {missing nets} -body {
    refusal {tiles::ladder {*}$unit}
} -match glob -result {*option -nets is required*}

test error-option-3 {missing width} -body {
    refusal {tiles::ladder -length 3 -nets {A B}}
} -match glob -result {*option -width is required*}

test error-origin-1 {origin off the grid} -body {
    refusal {tiles::ladder {*}$unit -nets {A B} -origin {0 0.002}}
} -match glob -result {*off the 5 nm grid*}

# ---------------------------------------------------------------- terminals

test terminal-1 {every tap is a terminal on m1 with its net} -body {
    set r [tiles::result [tiles::plan_ladder {*}$eight]]
    lsort -dictionary [lmap {name t} [dict get $r terminals] {list $name [dict get $t net] [dict get $t layer]}]
} -result {{T0 T0 m1} {T1 T1 m1} {T2 T2 m1} {T3 T3 m1} {T4 T4 m1} {T5 T5 m1} {T6 T6 m1} {T7 T7 m1} {T8 T8 m1}}

test terminal-2 {every terminal box is painted on m1} -body {
    set p [tiles::plan_ladder {*}$eight]
    set missing {}
    dict for {name t} [dict get $p terminals] {
        if {![covered $p m1 [dict get $t box]]} {lappend missing $name}
    }
    set missing
} -result {}

test terminal-3 {an inner tap covers the heads of the two units it joins} -body {
    set p [tiles::plan_ladder {*}$eight]
    set heads [lsort -integer -index 0 [shapes_of $p xpc]]
    set counts {}
    dict for {name t} [dict get $p terminals] {
        set n 0
        foreach h $heads {
            lassign $h a1 b1 a2 b2
            lassign [dict get $t box] x1 y1 x2 y2
            if {$a1 >= $x1 && $b1 >= $y1 && $a2 <= $x2 && $b2 <= $y2} {incr n}
        }
        lappend counts $name $n
    }
    set counts
} -result {T0 2 T1 2 T2 2 T3 2 T4 2 T5 2 T6 2 T7 2 T8 2}

test terminal-4 {taps alternate between the bottom and top heads} -body {
    set p [tiles::plan_ladder {*}$eight]
    lmap k {0 1 2 7 8} {expr {[lindex [dict get $p terminals T$k box] 1] == 0 ? "bottom" : "top"}}
} -result {bottom top bottom top bottom}

test terminal-5 {terminals move with the origin} -body {
    set a [tiles::ladder {*}$unit -nets {A B}]
    set b [tiles::ladder {*}$unit -nets {A B} -origin {2 -1.5}]
    list [lrange [dict get $b bbox] 0 1] \
        [format %.3f [expr {[lindex [dict get $b terminals B box] 1] - [lindex [dict get $a terminals B box] 1]}]]
} -result {{2.000 -1.500} -1.500}

# ---------------------------------------------------------------- units

test unit-1 {eight units and a dummy at each end are ten stripes} -body {
    set p [tiles::plan_ladder {*}$eight]
    list [llength [shapes_of $p xhrpoly]] [llength [shapes_of $p xpc]]
} -result {10 20}

test unit-2 {a single unit} -body {
    set p [tiles::plan_ladder {*}$unit -units 1 -nets {LADDER REFP}]
    list [llength [shapes_of $p xhrpoly]] [lsort [dict keys [dict get $p terminals]]]
} -result {3 {LADDER REFP}}

test unit-3 {a single unit without dummies} -body {
    set p [tiles::plan_ladder {*}$unit -units 1 -dummies 0 -nets {A B}]
    list [llength [shapes_of $p xhrpoly]] [dict get $p terminals A box] [dict get $p terminals B box]
} -result {1 {0 0 1410 2160} {0 5135 1410 7295}}

test unit-4 {body is the length less the cut inset at each end, heads 2.16 um} -body {
    set p [tiles::plan_ladder {*}$unit -nets {A B}]
    set bodies [lsort -unique [lmap b [shapes_of $p xhrpoly] {expr {[lindex $b 3] - [lindex $b 1]}}]]
    set heads [lsort -unique [lmap b [shapes_of $p xpc] {expr {[lindex $b 3] - [lindex $b 1]}}]]
    list $bodies $heads
} -result {2975 2160}

test unit-5 {stripes at the width plus the resistor space} -body {
    set p [tiles::plan_ladder {*}$eight]
    set xs [lsort -integer [lmap b [shapes_of $p xhrpoly] {lindex $b 0}]]
    lsort -unique [lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {expr {$b - $a}}]
} -result 1890

test unit-6 {every dummy has both heads on one m1 spine} -body {
    set p [tiles::plan_ladder {*}$eight]
    set xs [lsort -integer [lmap b [shapes_of $p xhrpoly] {lindex $b 0}]]
    set spines {}
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        lappend spines [covered $p m1 [list $x 0 [expr {$x + 1410}] 7295]]
    }
    lappend spines [covered $p m1 [list [lindex $xs 1] 0 [expr {[lindex $xs 1] + 1410}] 7295]]
} -result {1 1 0}

test unit-7 {every width of the kit is drawn at that width} -body {
    lmap w {0.35 0.69 1.41 2.85 5.73} {
        set p [tiles::plan_ladder -width $w -length 2 -units 2 -nets {A B C}]
        lsort -unique [lmap b [shapes_of $p xhrpoly] {expr {[lindex $b 2] - [lindex $b 0]}}]
    }
} -result {350 690 1410 2850 5730}

test unit-8 {every width of the kit paints} -body {
    lmap w {0.35 0.69 1.41 2.85 5.73} {
        expr {[draws {tiles::ladder -width $w -length 2 -units 2 -nets {A B C}}] > 0}
    }
} -result {1 1 1 1 1}

# ---------------------------------------------------------------- painting

test paint-1 {each head is painted before the mcon over it} -body {
    set ::painted {}
    tiles::ladder {*}$unit -dummies 0 -nets {A B}
    set layers [lmap p $::painted {lindex $p 0}]
    expr {[lindex [lsearch -all $layers xpc] end] < [lindex [lsearch -all $layers mcon] 0]}
} -result 1

cleanupTests
