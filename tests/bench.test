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

# ngspice takes its thread count from the .spiceinit of its working
# directory, not from OMP_NUM_THREADS, so every run starts in work.
# nproc alone would follow OMP_NUM_THREADS.
set ::env(OMP_NUM_THREADS) 1
set jobs [expr {[info exists ::testJobs] ? $::testJobs : [exec nproc --all]}]
set f [open [file join $work .spiceinit] w]
puts $f "set num_threads=1"
close $f

# The deck's title line is replaced by a header holding the models, the
# netlist and vdd, as sign-off supplies them.
proc deck_for {deck netlist vdd} {
    global root models work
    set f [open [file join $root benches $deck]]
    set lines [split [read $f] \n]
    close $f
    set name [file rootname [file tail $netlist]]
    set run [file join $work [file rootname $deck]_$name.sp]
    set out [open $run w]
    puts $out "* [file tail $deck] on $name"
    puts $out ".lib $models tt"
    puts $out ".include $netlist"
    puts $out ".param vdd = $vdd"
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    return $run
}

# Run decks on one thread each, at most one a core at a time, and keep
# each run's name, exit status and log.
proc prefetch {runs} {
    set queue {}
    foreach r $runs {
        lassign $r deck netlist vdd
        if {$vdd eq ""} {set vdd 1.62}
        set key $deck,$netlist,$vdd
        if {[info exists ::ran($key)]} continue
        lappend queue [list $key [file rootname [file tail $netlist]] [deck_for $deck $netlist $vdd]]
    }
    set ::running 0
    set here [pwd]
    cd $::work
    while {[llength $queue] || $::running} {
        while {$::running < $::jobs && [llength $queue]} {
            set queue [lassign $queue item]
            lassign $item key name run
            set pipe [open "|ngspice -b [list $run] 2>@1"]
            fconfigure $pipe -blocking 0
            set ::log($pipe) ""
            fileevent $pipe readable [list collect $pipe $key $name]
            incr ::running
        }
        vwait ::finished
    }
    cd $here
}

proc collect {pipe key name} {
    append ::log($pipe) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set ::ran($key) [list $name $status $::log($pipe)]
    unset ::log($pipe)
    incr ::running -1
    set ::finished $key
}

# one deck on one netlist at tt, and its figures
proc bench {deck netlist {vdd 1.62}} {
    set key $deck,$netlist,$vdd
    if {![info exists ::ran($key)]} {prefetch [list [list $deck $netlist $vdd]]}
    lassign $::ran($key) name status log
    if {$status} {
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

# the built schematic with one instance's parameter at another value
proc resized {cell instance key value} {
    set f [open [built $cell]]
    set text [read $f]
    close $f
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[string match "$instance *" $line]} {
            incr changed [regsub "$key=\\S+" $line "$key=$value" line]
        }
        lappend lines $line
    }
    if {$changed != 1} {error "no $key on $instance in $cell"}
    set path [file join $::work ${cell}_${instance}_$value.spice]
    set out [open $path w]
    puts -nonewline $out [join $lines \n]
    close $out
    return $path
}

# every run the cases below make, started together
set runs {}
foreach {deck netlist} [list \
    pair_cap.sp      [built prim_pair] \
    pair_cap.sp      [skewed prim_pair A 2.025] \
    pair_cap.sp      [skewed prim_pair A 2.05] \
    pair_cap.sp      [skewed prim_pair B 2.05] \
    pair_cap.sp      [case prim_pair_garbled] \
    pair_cap.sp      [case no_cell] \
    quad_cap.sp      [built prim_quad] \
    quad_cap.sp      [skewed prim_quad A 4.1] \
    quad_cap.sp      [skewed prim_quad C 4.1] \
    quad_cap.sp      [skewed prim_quad D 4.1] \
    quad_cap.sp      [case no_cell] \
    guard_cap.sp     [built prim_guard] \
    guard_cap.sp     [skewed prim_guard B 2.025] \
    guard_cap.sp     [case no_cell] \
    mirror_ratio.sp  [built prim_mirror] \
    mirror_ratio.sp  [skewed prim_mirror B 2.025] \
    mirror_ratio.sp  [skewed prim_mirror B 1.975] \
    mirror_ratio.sp  [skewed prim_mirror A 2.025] \
    mirror_ratio.sp  [skewed prim_mirror B 2.015] \
    mirror_ratio.sp  [case prim_mirror_garbled] \
    mirror_ratio.sp  [case no_cell] \
    ladder_spread.sp [built prim_ladder] \
    ladder_spread.sp [resized prim_ladder XR1 l 3.185] \
    ladder_spread.sp [resized prim_ladder XR8 l 3.185] \
    ladder_spread.sp [resized prim_ladder XR4 l 3.085] \
    ladder_spread.sp [resized prim_ladder XR1 l 3.165] \
    ladder_spread.sp [case prim_ladder_garbled] \
    ladder_spread.sp [case no_cell]] {
    lappend runs [list $deck $netlist]
}
prefetch $runs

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

# ---------------------------------------------------------------- mirror

test mirror-equal {the schematic mirrors 1:4 exactly} -body {
    set f [bench mirror_ratio.sp [built prim_mirror]]
    expr {[dict get $f ratio_err_pct] < 1e-6}
} -result 1

# the output current follows the width of B, so 1.25 % reads past 1 %
test mirror-past-limit-wide {output fingers 1.25 % wider} -body {
    set f [bench mirror_ratio.sp [skewed prim_mirror B 2.025]]
    list [expr {[dict get $f ratio_err_pct] > 1.0}] [expr {[dict get $f ratio] > 4}]
} -result {1 1}

test mirror-past-limit-narrow {output fingers 1.25 % narrower} -body {
    set f [bench mirror_ratio.sp [skewed prim_mirror B 1.975]]
    list [expr {[dict get $f ratio_err_pct] > 1.0}] [expr {[dict get $f ratio] < 4}]
} -result {1 1}

test mirror-past-limit-reference {reference fingers 1.25 % wider} -body {
    set f [bench mirror_ratio.sp [skewed prim_mirror A 2.025]]
    list [expr {[dict get $f ratio_err_pct] > 1.0}] [expr {[dict get $f ratio] < 4}]
} -result {1 1}

test mirror-inside-limit {output fingers 0.75 % wider stays inside} -body {
    set f [bench mirror_ratio.sp [skewed prim_mirror B 2.015]]
    dict get $f ratio_err_pct
} -match regexp -result {^0\.[5-9]}

test mirror-missing {a netlist without the cell fails} -body {
    catch {bench mirror_ratio.sp [case no_cell]}
} -result 1

test mirror-garbled {a garbled netlist fails} -body {
    catch {bench mirror_ratio.sp [case prim_mirror_garbled]}
} -result 1

# ---------------------------------------------------------------- ladder

test ladder-equal {equal units give no spread} -body {
    set f [bench ladder_spread.sp [built prim_ladder]]
    expr {[dict get $f spread_pct] < 1e-6}
} -result 1

# 0.05 um more body adds 325 * 0.05 / 1.409 = 11.5 Ohm to one unit of
# about 1001 Ohm, or 1.15 %
test ladder-past-limit-first {first unit 1.15 % high} -body {
    set f [bench ladder_spread.sp [resized prim_ladder XR1 l 3.185]]
    list [expr {[dict get $f spread_pct] > 1.0}] [expr {[dict get $f r_max_ohm] > [dict get $f r_unit_ohm]}]
} -result {1 1}

test ladder-past-limit-last {last unit 1.15 % high, the same figure} -body {
    set first [bench ladder_spread.sp [resized prim_ladder XR1 l 3.185]]
    set last [bench ladder_spread.sp [resized prim_ladder XR8 l 3.185]]
    list [expr {[dict get $last spread_pct] > 1.0}] \
         [expr {abs([dict get $first spread_pct] - [dict get $last spread_pct]) < 0.01}]
} -result {1 1}

test ladder-past-limit-low {a middle unit 1.15 % low} -body {
    set f [bench ladder_spread.sp [resized prim_ladder XR4 l 3.085]]
    list [expr {[dict get $f spread_pct] > 1.0}] [expr {[dict get $f r_min_ohm] < [dict get $f r_unit_ohm]}]
} -result {1 1}

test ladder-inside-limit {one unit 0.7 % high stays inside} -body {
    set f [bench ladder_spread.sp [resized prim_ladder XR1 l 3.165]]
    set spread [dict get $f spread_pct]
    expr {$spread > 0.5 && $spread < 1.0}
} -result 1

test ladder-missing {a netlist without the cell fails} -body {
    catch {bench ladder_spread.sp [case no_cell]}
} -result 1

test ladder-garbled {a garbled netlist fails} -body {
    catch {bench ladder_spread.sp [case prim_ladder_garbled]}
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

# 16 output fingers against 4 reference fingers of one size
test mirror-ratio-hand {ratio against the finger count} -body {
    set f [bench mirror_ratio.sp [built prim_mirror]]
    expr {abs([dict get $f ratio] - 16.0 / 4.0) < 0.02}
} -result 1

# The kit's res_high_po is a head of 345.83 Ohm over (w - 0.001 + 0.1558)
# um in series with a body of 325 Ohm/sq over (l + 0.247) by (w - 0.001)
# um; the body's temperature term is 0.15 % at 27 C and left out.
test ladder-unit-hand {unit resistance against sheet resistance and heads} -body {
    set f [bench ladder_spread.sp [built prim_ladder]]
    set w [expr {1.41 - 0.001}]
    set hand [expr {345.83 / ($w + 0.1558) + 325.0 * (3.135 + 0.247) / $w}]
    expr {abs([dict get $f r_unit_ohm] / $hand - 1) < 0.01}
} -result 1

cleanupTests
