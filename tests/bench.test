# ------------------------------------------------------------------------
# bench.test                        capacitance benches on known netlists
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root $::testRoot
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set work [file join $root build tests bench]
file mkdir $work

# Run a bench deck on one netlist at tt and return its figures.  The
# deck's title line is replaced by a header holding the models, the
# netlist and vdd, as sign-off supplies them.
proc bench {deck netlist {vdd 1.62}} {
    global root models work
    set f [open [file join $root benches $deck]]
    set lines [split [read $f] \n]
    close $f
    set name [file rootname [file tail $netlist]]
    set run [file join $work $name.sp]
    set out [open $run w]
    puts $out "* [file tail $deck] on $name"
    puts $out ".lib $models tt"
    puts $out ".include $netlist"
    puts $out ".param vdd = $vdd"
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    set env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b $run 2>@1} log]} {
        error "ngspice failed on $name"
    }
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} {
        error "ngspice reported '$line' on $name"
    }
    set figures {}
    foreach {all key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {![string is double -strict $value]} {
            error "figure $key = '$value' is not a number on $name"
        }
        dict set figures $key $value
    }
    if {![llength [dict keys $figures *_pct]]} {error "no figures from $name"}
    return $figures
}

proc case {name} {file join $::root tests cases $name.spice}
proc built {name} {file join $::root build spice $name.spice}

# the built schematic of a cell with one device's fingers at another width
proc skewed {cell letter width} {
    set f [open [built $cell]]
    set text [read $f]
    close $f
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[string match "X${letter}_*" $line]} {
            incr changed [regsub {w=\S+} $line "w=$width" line]
        }
        lappend lines $line
    }
    if {$changed == 0} {error "no device $letter in $cell"}
    set path [file join $::work ${cell}_${letter}_$width.spice]
    set out [open $path w]
    puts -nonewline $out [join $lines \n]
    close $out
    return $path
}

# ---------------------------------------------------------------- limits

test pair-equal {matched schematic gives no imbalance} -body {
    set f [bench pair_cap.sp [built prim_pair]]
    lmap k {cd_imb_pct cg_imb_pct} {expr {[dict get $f $k] < 1e-6}}
} -result {1 1}

test pair-past-limit {A 1.25 % wider reads past the 1 % row} -body {
    set f [bench pair_cap.sp [skewed prim_pair A 2.025]]
    expr {[dict get $f cg_imb_pct] > 1.0}
} -result 1

# gate capacitance scales with W, so 2.05 against 2.0 um gives
# 200 * 0.05 / 4.05 = 2.47 %
test pair-skew-a {A wider by 2.5 %} -body {
    set f [bench pair_cap.sp [skewed prim_pair A 2.05]]
    set g [dict get $f cg_imb_pct]
    list [expr {$g > 2.0 && $g < 2.9}] [expr {[dict get $f cg_a_ff] > [dict get $f cg_b_ff]}]
} -result {1 1}

test pair-skew-b {B wider by 2.5 %, the same figure} -body {
    set a [bench pair_cap.sp [skewed prim_pair A 2.05]]
    set b [bench pair_cap.sp [skewed prim_pair B 2.05]]
    list [expr {abs([dict get $a cg_imb_pct] - [dict get $b cg_imb_pct]) < 0.01}] \
         [expr {[dict get $b cg_b_ff] > [dict get $b cg_a_ff]}]
} -result {1 1}

test pair-garbled {a garbled netlist fails} -body {
    catch {bench pair_cap.sp [case prim_pair_garbled]}
} -result 1

test pair-missing {a netlist without the cell fails} -body {
    catch {bench pair_cap.sp [case no_cell]}
} -result 1

# ---------------------------------------------------------------- quad

test quad-equal {matched quad gives no imbalance} -body {
    set f [bench quad_cap.sp [built prim_quad]]
    lmap k {cd_imb_pct cg_imb_a_pct cg_imb_b_pct} {expr {[dict get $f $k] < 1e-6}}
} -result {1 1 1}

# INP drains to DN, so DN grows with it and pair B stays balanced
test quad-skew-inp {INP wider by 2.5 %} -body {
    set f [bench quad_cap.sp [skewed prim_quad A 4.1]]
    list [expr {[dict get $f cg_imb_a_pct] > 2.0 && [dict get $f cg_imb_a_pct] < 2.9}] \
         [expr {[dict get $f cg_imb_b_pct] < 0.01}] \
         [expr {[dict get $f cd_n_ff] > [dict get $f cd_p_ff]}]
} -result {1 1 1}

test quad-skew-refn {REFN wider by 2.5 %, drains to DN} -body {
    set f [bench quad_cap.sp [skewed prim_quad D 4.1]]
    list [expr {[dict get $f cg_imb_b_pct] > 2.0 && [dict get $f cg_imb_b_pct] < 2.9}] \
         [expr {[dict get $f cg_imb_a_pct] < 0.01}] \
         [expr {[dict get $f cd_n_ff] > [dict get $f cd_p_ff]}]
} -result {1 1 1}

test quad-skew-inn {INN wider by 2.5 %, drains to DP} -body {
    set f [bench quad_cap.sp [skewed prim_quad C 4.1]]
    list [expr {[dict get $f cg_imb_b_pct] > 2.0 && [dict get $f cg_imb_b_pct] < 2.9}] \
         [expr {[dict get $f cd_p_ff] > [dict get $f cd_n_ff]}]
} -result {1 1}

test quad-missing {a netlist without the cell fails} -body {
    catch {bench quad_cap.sp [case no_cell]}
} -result 1

# ---------------------------------------------------------------- guard

test guard-equal {matched p-channel pair gives no imbalance} -body {
    set f [bench guard_cap.sp [built prim_guard]]
    lmap k {cd_imb_pct cg_imb_pct} {expr {[dict get $f $k] < 1e-6}}
} -result {1 1}

test guard-past-limit {B 1.25 % wider reads past the 1 % row} -body {
    set f [bench guard_cap.sp [skewed prim_guard B 2.025]]
    list [expr {[dict get $f cg_imb_pct] > 1.0}] [expr {[dict get $f cg_b_ff] > [dict get $f cg_a_ff]}]
} -result {1 1}

test guard-missing {a netlist without the cell fails} -body {
    catch {bench guard_cap.sp [case no_cell]}
} -result 1

# ---------------------------------------------------------------- hand figure

# Four fingers of 2 x 0.5 um in saturation: two thirds of Cox W L with
# Cox = 3.9 e0 / 4.148 nm = 8.33 fF/um2 is 22.2 fF, plus the overlaps.
test pair-gate-hand {gate capacitance against Cox W L} -body {
    set f [bench pair_cap.sp [built prim_pair]]
    set cox [expr {3.9 * 8.854e-12 / 4.148e-9 * 1e15 / 1e12}]
    set full [expr {$cox * 4 * 2.0 * 0.5}]
    set ratio [expr {[dict get $f cg_a_ff] / $full}]
    expr {$ratio > 0.6 && $ratio < 1.0}
} -result 1

cleanupTests
