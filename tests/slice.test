# ------------------------------------------------------------------------
# slice.test                        comparator slice bench and schematic
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root $::testRoot
set cell comparator_slice
set ports {VDD VSS INP INN REFP LADDER REFN CLK VBN OUT}
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set work [file join $root build tests slice]
file mkdir $work

# ngspice reads the .spiceinit of its working directory, so every run
# starts in work on one thread.  nproc alone would follow OMP_NUM_THREADS.
set ::env(OMP_NUM_THREADS) 1
set jobs [expr {[info exists ::testJobs] ? $::testJobs : [exec nproc --all]}]
set f [open [file join $work .spiceinit] w]
puts $f "set num_threads=1"
close $f

# the figures each deck must print
set printed {
    benches/slice.sp          {evaluations vos_dc_mv trip_low_mv trip_high_mv tdec_rise_ns
                               tdec_fall_ns tdec_line_rise_ns tdec_line_fall_ns vos_mv hyst_mv
                               tdec_ns tdec_line_ns kick_mv power_uw pre_gain}
    tests/cases/slice_gain.sp {static_uw ac_gain dc_offset_mv}
}

# kT/q at 27 C
set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

proc lines_of {path} {
    set f [open $path]
    set text [read $f]
    close $f
    split [string trimright $text \n] \n
}

proc built {} {file join $::root build spice $::cell.spice}
proc case {name} {file join $::root tests cases $name}

# ---------------------------------------------------------------- variants

proc variant {name lines} {
    set path [file join $::work ${::cell}_$name.spice]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

# the schematic with every finger of one device at factor times its width
proc widened {device factor} {
    set lines {}
    set changed 0
    foreach line [lines_of [built]] {
        if {[regexp "^X${device}_\\d+ " $line] && [regexp {w=(\S+)} $line -> w]} {
            regsub {w=\S+} $line "w=[format %g [expr {$w * $factor}]]" line
            incr changed
        }
        lappend lines $line
    }
    if {!$changed} {error "no device $device in $::cell"}
    variant ${device}_x$factor $lines
}

# the schematic with twice the fingers of each device named
proc doubled {devices} {
    set lines {}
    set copies {}
    foreach line [lines_of [built]] {
        foreach device $devices {
            if {[regexp "^X${device}_(\\d+) (.*)$" $line -> finger rest]} {
                lappend copies [list $device $finger $rest]
            }
        }
        if {[string match .ends* $line]} {
            foreach device $devices {
                set count [llength [lsearch -all -index 0 $copies $device]]
                if {!$count} {error "no device $device in $::cell"}
                foreach copy [lsearch -all -inline -index 0 $copies $device] {
                    lassign $copy device finger rest
                    lappend lines "X${device}_[expr {$finger + $count}] $rest"
                }
            }
        }
        lappend lines $line
    }
    variant [join $devices _]_x2 $lines
}

# the schematic with two ports exchanged on the subcircuit line
proc swapped {a b} {
    set lines {}
    set changed 0
    foreach line [lines_of [built]] {
        if {[string match ".subckt $::cell *" $line]} {
            set words [split $line]
            set i [lsearch -exact $words $a]
            set j [lsearch -exact $words $b]
            if {$i < 0 || $j < 0} {error "no ports $a and $b in $::cell"}
            lset words $i $b
            lset words $j $a
            set line [join $words]
            incr changed
        }
        lappend lines $line
    }
    if {!$changed} {error "no subcircuit $::cell"}
    variant ${a}_$b $lines
}

# the schematic with the gates of one device's fingers driven volts above
# their net
proc gate_shifted {device volts} {
    set lines {}
    set gates {}
    foreach line [lines_of [built]] {
        set words [split $line]
        if {[regexp "^X${device}_\\d+\$" [lindex $words 0]]} {
            lappend gates [lindex $words 2]
            lset words 2 [lindex $words 2]_SHIFTED
            set line [join $words]
        }
        if {[string match .ends* $line]} {
            set gates [lsort -unique $gates]
            if {[llength $gates] != 1} {error "device $device has gates '$gates' in $::cell"}
            lappend lines "VSHIFT ${gates}_SHIFTED $gates dc $volts"
        }
        lappend lines $line
    }
    variant ${device}_shift_$volts $lines
}

proc shifted {volts} {gate_shifted REFP $volts}

# the schematic with the latch's input gates on each other's pre-amplifier
# output
proc latch_crossed {} {
    set lines {}
    set changed 0
    foreach line [lines_of [built]] {
        if {[string match "XLINP_* X1 DP *" $line]} {
            set line [string map {" X1 DP " " X1 DN "} $line]
            incr changed
        } elseif {[string match "XLINN_* X2 DN *" $line]} {
            set line [string map {" X2 DN " " X2 DP "} $line]
            incr changed
        }
        lappend lines $line
    }
    if {!$changed} {error "no latch input in $::cell"}
    variant latch_crossed $lines
}

# the schematic with one line edited by regsub
proc edited {name instance pattern replacement} {
    set lines {}
    set changed 0
    foreach line [lines_of [built]] {
        if {[string match "$instance *" $line]} {
            incr changed [regsub $pattern $line $replacement line]
        }
        lappend lines $line
    }
    if {$changed != 1} {error "no match for $pattern on $instance"}
    variant $name $lines
}

# ---------------------------------------------------------------- netlist check

# Faults of a cell's subcircuit: ports out of order, elements that are not
# kit subcircuits, and multipliers, which would hide fingers from the
# mismatch model.
proc netlist_faults {path} {
    if {![file readable $path]} {error "no netlist $path"}
    set joined {}
    foreach line [lines_of $path] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set faults {}
    set found 0
    set inside 0
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {\**} $first]} continue
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $::cell]} {
            incr found
            set inside 1
            if {[string toupper [lrange $words 2 end]] ne $::ports} {
                lappend faults "ports [lrange $words 2 end]"
            }
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] ne "x"} {
            lappend faults "element [lindex $words 0]"
            continue
        }
        set device [lindex [lsearch -all -inline -not $words *=*] end]
        if {![string match -nocase sky130_fd_pr__* $device]} {
            lappend faults "device $device on [lindex $words 0]"
        }
        foreach word $words {
            if {[regexp -nocase {^(m|mult)=} $word]} {
                lappend faults "multiplier $word on [lindex $words 0]"
            }
        }
    }
    if {$found != 1} {error "$found subcircuits $::cell in $path"}
    if {$inside} {error "subcircuit $::cell has no .ends in $path"}
    return $faults
}

# ---------------------------------------------------------------- runs

# The deck's title line is replaced by a header holding the models, the
# netlist and vdd, and its tap line and any other parameter by the case's
# values.
proc deck_for {key deck netlist tap values} {
    set lines [lrange [lines_of [file join $::root $deck]] 1 end]
    set lines [assigned $lines tap $tap]
    dict for {name value} $values {set lines [assigned $lines $name $value]}
    set run [file join $::work $key.sp]
    set out [open $run w]
    puts $out "* [file tail $deck] on $key"
    puts $out ".lib $::models tt"
    puts $out ".include $netlist"
    puts $out ".param vdd = 1.62"
    puts $out [join $lines \n]
    close $out
    return $run
}

proc assigned {lines name value} {
    set at [lsearch -all -regexp $lines "^\\.param\\s+$name\\s*="]
    if {[llength $at] != 1} {error "[llength $at] lines set $name in the deck"}
    lreplace $lines $at $at ".param $name = $value"
}

# Run decks on one thread each, at most one a core at a time, and keep
# each run's deck, exit status and log.
proc prefetch {plan} {
    set queue {}
    foreach {key deck netlist tap values} $plan {
        lappend queue [list $key [deck_for $key $deck $netlist $tap $values]]
        set ::deck($key) $deck
    }
    set ::running 0
    set here [pwd]
    cd $::work
    while {[llength $queue] || $::running} {
        while {$::running < $::jobs && [llength $queue]} {
            set queue [lassign $queue item]
            lassign $item key run
            set pipe [open "|ngspice -b [list $run] 2>@1"]
            fconfigure $pipe -blocking 0
            set ::log($pipe) ""
            fileevent $pipe readable [list collect $pipe $key]
            incr ::running
        }
        vwait ::finished
    }
    cd $here
}

proc collect {pipe key} {
    append ::log($pipe) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set ::ran($key) [list $status $::log($pipe)]
    set out [open [file join $::work $key.log] w]
    puts -nonewline $out $::log($pipe)
    close $out
    unset ::log($pipe)
    incr ::running -1
    set ::finished $key
}

proc log_of {key} {lindex $::ran($key) 1}

# the figures of one run, each a number and none of its deck's missing
proc figures {key} {
    lassign $::ran($key) status log
    if {$status} {error "ngspice failed on $key"}
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} {
        error "ngspice reported '$line' on $key"
    }
    set figures {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {![string is double -strict $value]} {
            error "figure $name = '$value' is not a number on $key"
        }
        dict set figures $name $value
    }
    if {![dict size $figures]} {error "no figures from $key"}
    foreach name [dict get $::printed $::deck($key)] {
        if {![dict exists $figures $name]} {error "no $name from $key"}
    }
    return $figures
}

proc figure {key name} {dict get [figures $key] $name}

proc near {a b {tolerance 1e-4}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-6)}
}

# the bench's thermometer-line load, which line_load sets as OUT's own
proc deck_param {deck name} {
    set at [lsearch -all -inline -regexp [lines_of [file join $::root $deck]] "^\\.param\\s+$name\\s*="]
    if {[llength $at] != 1 || ![regexp {=\s*(\S+)\s*$} [lindex $at 0] -> value]} {
        error "no single .param $name in $deck"
    }
    return $value
}
set cline [deck_param benches/slice.sp cline]

# a capacitance written in femtofarads, as the deck writes its loads
proc femto {value} {
    if {![regexp {^([0-9.]+)f$} $value -> number]} {error "'$value' is not in femtofarads"}
    return $number
}

# Heavy runs first, so that the short ones fill the last cores.
set plan [list \
    base      benches/slice.sp      [built]                    16 {} \
    line_load benches/slice.sp      [built]                    16 [list cout $cline] \
    over_10m  benches/slice.sp      [built]                    16 {over 10m} \
    over_0p1m benches/slice.sp      [built]                    16 {over 0.1m} \
    latch_in  benches/slice.sp      [gate_shifted LINP 0.04]   16 {} \
    latch_ref benches/slice.sp      [gate_shifted LINP 0.04]   16 {halfwidth 50m} \
    latch_out benches/slice.sp      [gate_shifted LINP 0.4]    16 {} \
    decap_x2  benches/slice.sp      [doubled {DECP DECN}]      16 {} \
    inp_wide  benches/slice.sp      [widened INP 1.05]         16 {} \
    refp_wide benches/slice.sp      [widened REFP 1.05]        16 {} \
    shift_in  benches/slice.sp      [shifted -0.04]            16 {} \
    shift_out benches/slice.sp      [shifted 0.06]             16 {} \
    edge_in   benches/slice.sp      [shifted 0.049]            16 {} \
    edge_out  benches/slice.sp      [shifted 0.051]            16 {} \
    swapped   benches/slice.sp      [swapped INP INN]          16 {} \
    crossed   benches/slice.sp      [latch_crossed]            16 {} \
    fall_slow benches/slice.sp      [edited nor_long XNRN1_1 {l=\S+} {l=2.0}] 16 {} \
    tap_1     benches/slice.sp      [built]                    1  {} \
    tap_31    benches/slice.sp      [built]                    31 {} \
    gain      tests/cases/slice_gain.sp [built]                16 {} \
    gain_inp  tests/cases/slice_gain.sp [widened INP 1.05]     16 {} \
    gain_tap1 tests/cases/slice_gain.sp [built]                1  {} \
    garbled   benches/slice.sp      [case ${cell}_garbled.spice] 16 {} \
    missing   benches/slice.sp      [file join $work absent.spice] 16 {}]
set start [clock milliseconds]
prefetch $plan
set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
puts "   [expr {[llength $plan] / 5}] ngspice runs on $jobs cores took $elapsed s"

# ---------------------------------------------------------------- misses

# Cases that fail on this revision.  Each still runs and prints what it
# found without failing the file, and a listed case that passes fails, so
# that its entry goes once the cause is mended.
set misses {}

proc expected {name} {
    if {![dict exists $::misses $name]} {return exact}
    set ::listed $name
    return listed
}

proc listed_miss {expected actual} {
    if {$expected eq $actual} {
        puts "   $::listed passes and is still listed as a miss"
        return 0
    }
    puts "   listed miss $::listed: $actual ([join [dict get $::misses $::listed]])"
    return 1
}
customMatch listed listed_miss

# ---------------------------------------------------------------- sizing

# a copy of the sizing tool and its packages under build/, with params.tcl
# edited by regsub, and the exit status and output of its check
proc sizing_copy {name pattern replacement} {
    set tree [file join $::work sizing $name]
    file delete -force $tree
    file mkdir [file join $tree tools] [file join $tree lib] [file join $tree cells $::cell]
    file copy [file join $::root tools size_quad.tcl] [file join $tree tools]
    foreach package {cellgen mismatch tiles} {
        file copy [file join $::root lib $package] [file join $tree lib]
    }
    set f [open [file join $::root cells $::cell params.tcl]]
    set text [read $f]
    close $f
    if {[regsub $pattern $text $replacement text] != 1} {error "no match for $pattern"}
    set f [open [file join $tree cells $::cell params.tcl] w]
    puts -nonewline $f $text
    close $f
    set status [catch {exec tclsh [file join $tree tools size_quad.tcl] check 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

test sizing-check {the quad in params.tcl is the width lib/mismatch gives} -body {
    exec tclsh [file join $root tools size_quad.tcl] check 2>@1
} -result {size_quad: w 8.28 um for 1.35 mV, as in params.tcl}

test sizing-copy {the copied tool passes on the unchanged width} -body {
    sizing_copy same {(quad\s+\{device \S+ w )8\.28} {\18.28}
} -result {0 {size_quad: w 8.28 um for 1.35 mV, as in params.tcl}}

# one 5 nm grid step on either side of the sized width
test sizing-wider {a quad one grid step wider fails the check} -body {
    sizing_copy wider {(quad\s+\{device \S+ w )8\.28} {\18.285}
} -result {1 {size_quad: params.tcl has w 8.285, lib/mismatch gives 8.28 for 1.35 mV}}

test sizing-narrower {a quad one grid step narrower fails the check} -body {
    sizing_copy narrower {(quad\s+\{device \S+ w )8\.28} {\18.275}
} -result {1 {size_quad: params.tcl has w 8.275, lib/mismatch gives 8.28 for 1.35 mV}}

test sizing-garbled {a params.tcl without the offset target fails} -body {
    lassign [sizing_copy garbled {\n\s*quad_sigma[^\n]*} {}] status output
    list $status [string match *quad_sigma* $output]
} -result {1 1}

# ---------------------------------------------------------------- schematic

test schematic-fresh {the built netlist is what schematic.tcl writes now} -body {
    set fresh [exec tclsh [file join $root cells $cell schematic.tcl] $cell]
    expr {$fresh eq [join [lines_of [built]] \n]}
} -result 1

test schematic-clean {ports in order, kit devices only, no multiplier} -body {
    netlist_faults [built]
} -result {}

test check-ports {swapped inputs are caught} -body {
    netlist_faults [swapped INP INN]
} -result {{ports VDD VSS INN INP REFP LADDER REFN CLK VBN OUT}}

test check-element {a voltage source in the cell is caught} -body {
    netlist_faults [shifted 0.06]
} -result {{element VSHIFT}}

test check-multiplier {an m= is caught} -body {
    netlist_faults [edited m2 XTAILA_1 {$} { m=2}]
} -result {{multiplier m=2 on XTAILA_1}}

test check-device {a model outside the kit is caught} -body {
    netlist_faults [edited nmos XLTAIL_1 {sky130_fd_pr__nfet_01v8} {nmos_lvt}]
} -result {{device nmos_lvt on XLTAIL_1}}

test check-missing {a missing netlist is refused} -body {
    catch {netlist_faults [file join $work absent.spice]}
} -result 1

test check-garbled {a netlist cut short is refused} -body {
    catch {netlist_faults [case ${cell}_garbled.spice]} message
    set message
} -match glob -result {subcircuit comparator_slice has no .ends in *}

# ---------------------------------------------------------------- power

# Static: the two tails carry 2 x 20 uA from 1.62 V, 64.8 uW.  Dynamic,
# charged once a cycle from VDD: clock buffer nodes 17 fF, latch X nodes
# 10 fF, the falling latch output 20 fF with the inverter gates, the latch
# tail node 12 fF (22 fF to 0.9 V), SET or CLR 13 fF with both NOR gates
# and its inverter's, SETB or CLRB 10 fF with the 6 um pull-up's gate,
# EQB 3 fF, and OUT (10 fF load) and OUTB, each rising every other cycle,
# 12 fF.  That is about 95 fF x 1.62^2 x 60 MHz = 15.0 uW, so about 80 uW
# in all.  The schematic has gate and overlap capacitance but no junctions
# (the kit's ad and as default to 0).
test power-hand {power between the static figure and 1.3 times it} -body {
    set power [figure base power_uw]
    expr {$power > 64.8 && $power < 1.3 * 64.8}
} -result 1

# The gain deck's operating point gives the static part with the tails at
# their own drain voltage, a little under 20 uA each.
test power-static {static power of a second simulation against 64.8 uW} -body {
    set static [figure gain static_uw]
    expr {abs($static / 64.8 - 1) < 0.05}
} -result 1

test power-dynamic {bench less static power against the hand 15.0 uW} -body {
    set dynamic [expr {[figure base power_uw] - [figure gain static_uw]}]
    expr {$dynamic > 0.5 * 15.0 && $dynamic < 2.0 * 15.0}
} -result 1

# ---------------------------------------------------------------- kickback

# At tap 16 REFP and REFN are one node holding both decoupling capacitors
# (7 fingers of 17.15 x 2 um at 8.33 fF/um2, 2.0 pF each) and about 0.3 pF of
# quad gates.  The kick is the drawn charge over that capacitance, so
# twice the fingers give (4.0 + 0.3) / (8.0 + 0.3) = 0.52 of the kick.
test kick-doubled {twice the decoupling fingers halve the kick} -body {
    set ratio [expr {[figure decap_x2 kick_mv] / [figure base kick_mv]}]
    expr {$ratio > 0.4 && $ratio < 0.65}
} -result 1

# kick_mv is the larger of the two runs' kicks, whichever it is
test kick-larger {kick_mv is the larger of the rise and fall runs} -body {
    set faults {}
    set order {}
    foreach key {base decap_x2 tap_1 tap_31 inp_wide refp_wide} {
        set f [figures $key]
        set rise [dict get $f kick_rise_mv]
        set fall [dict get $f kick_fall_mv]
        if {![near [dict get $f kick_mv] [expr {max($rise, $fall)}]]} {
            lappend faults "$key: [dict get $f kick_mv] from $rise $fall"
        }
        lappend order [expr {$rise > $fall ? "rise" : "fall"}]
    }
    list $faults [llength [lsort -unique $order]]
} -result {{} 2}

# ---------------------------------------------------------------- decision time

# The latch regenerates as exp(t / tau) from its input imbalance, which
# is the overdrive times the gain, so each decade of overdrive takes
# tau ln 10 off the decision time while the imbalance stays small: 0.1,
# 1 and 10 mV give 0.4 to 43 mV at the latch input.  At 0.1 mV the
# trip point's 0.05 mV step moves the overdrive by up to 25 %, or 0.1
# ln 10 of a decade.
test tdec-law {each decade of overdrive takes off a like time} -body {
    set first [expr {[figure over_0p1m tdec_ns] - [figure base tdec_ns]}]
    set second [expr {[figure base tdec_ns] - [figure over_10m tdec_ns]}]
    if {$first > 0 && $second > 0 && abs($first / $second - 1) <= 0.4} {
        return "within 40 %"
    }
    format "%.3f ns then %.3f ns a decade" $first $second
} -match [expected tdec-law] -result {within 40 %}

# OUT falls through the NOR's 2.0 um NMOS on CLR and rises through the
# 6.0 um PMOS on SETB, one inverter later, so rise is the slower edge,
# except where fall_slow gives the NMOS on CLR a length of 2 um.
test tdec-larger {tdec_ns is the larger of two positive edge times} -body {
    set faults {}
    foreach key {base over_10m over_0p1m decap_x2 inp_wide refp_wide shift_in fall_slow tap_1 tap_31} {
        set f [figures $key]
        set rise [dict get $f tdec_rise_ns]
        set fall [dict get $f tdec_fall_ns]
        if {$rise <= 0 || $fall <= 0} {lappend faults "$key: $rise $fall"}
        if {![near [dict get $f tdec_ns] [expr {max($rise, $fall)}]]} {
            lappend faults "$key: [dict get $f tdec_ns] from $rise $fall"
        }
    }
    set base [figures base]
    set slow [figures fall_slow]
    list $faults [expr {[dict get $base tdec_rise_ns] > [dict get $base tdec_fall_ns]}] \
        [expr {[dict get $slow tdec_fall_ns] > [dict get $slow tdec_rise_ns]}]
} -result {{} 1 1}

# tdec_line_ns is the larger of its own two edges, as tdec_ns is
test tdec-line-larger {tdec_line_ns is the larger of two positive edge times} -body {
    set faults {}
    set order {}
    foreach key {base over_10m over_0p1m fall_slow tap_1 tap_31 line_load} {
        set f [figures $key]
        set rise [dict get $f tdec_line_rise_ns]
        set fall [dict get $f tdec_line_fall_ns]
        if {$rise <= 0 || $fall <= 0} {lappend faults "$key: $rise $fall"}
        if {![near [dict get $f tdec_line_ns] [expr {max($rise, $fall)}]]} {
            lappend faults "$key: [dict get $f tdec_line_ns] from $rise $fall"
        }
        lappend order [expr {$rise > $fall ? "rise" : "fall"}]
    }
    list $faults [llength [lsort -unique $order]]
} -result {{} 2}

# The second decision of each run puts cline on OUT with alter.  A run
# whose deck sets cout to cline from the start (line_load) must give the
# same times for its first decision, and the heavier load is the slower.
# The power run follows with cout back on OUT: in line_load OUT charges
# cline - cout more every other cycle (137.9 fF x 1.62^2 x 30 MHz =
# 10.9 uW at 147.9 fF), and a base run left with cline would show none of it.
test tdec-line-second {the line's decision time against a deck loaded from the start} -body {
    set base [figures base]
    set line [figures line_load]
    set load [expr {([femto $cline] - [femto [deck_param benches/slice.sp cout]]) * 1e-15}]
    set hand [expr {$load * 1.62 ** 2 * 30e6 * 1e6}]
    set extra [expr {([dict get $line power_uw] - [dict get $base power_uw]) / $hand}]
    list [near [dict get $base tdec_line_ns] [dict get $line tdec_ns] 0.01] \
        [near [dict get $base tdec_line_rise_ns] [dict get $line tdec_rise_ns] 0.01] \
        [near [dict get $base tdec_line_fall_ns] [dict get $line tdec_fall_ns] 0.01] \
        [expr {[dict get $base tdec_line_ns] > [dict get $base tdec_ns]}] \
        [expr {$extra > 0.7 && $extra < 1.3}]
} -result {1 1 1 1 1}

# ---------------------------------------------------------------- offset

# vos_mv is the midpoint of the trip points less the ideal threshold, and
# hyst_mv their distance.  Trip points near 422 mV are printed to 1 uV.
test offset-arithmetic {vos and hysteresis follow from the trip points} -body {
    set faults {}
    foreach {key threshold} {base 0 inp_wide 0 refp_wide 0 shift_in 0 tap_1 -421.875 tap_31 421.875} {
        set f [figures $key]
        set low [dict get $f trip_low_mv]
        set high [dict get $f trip_high_mv]
        if {abs([dict get $f vos_mv] - (($low + $high) / 2 - $threshold)) > 1e-3} {
            lappend faults "$key vos"
        }
        if {abs([dict get $f hyst_mv] - abs($high - $low)) > 1e-3} {
            lappend faults "$key hyst"
        }
    }
    set faults
} -result {}

# INP 5 % wider: pair A balances with INP lower by n UT ln 1.05, and each
# pair takes half of the differential input, so the slice trips at
# INP - INN = -n UT ln 1.05, -1.77 mV with n = 1.4.  The pre-amplifier
# alone, swept at dc with CLK low, balances at -2.2 mV (gm/Id is 22.5 at
# its operating point), and the clocked trip point sits about 0.6 mV
# nearer zero, because the wider INP adds capacitance on DN.
test offset-inp-wide {INP 5 % wider trips low by n UT ln 1.05} -body {
    set hand [expr {1.4 * $thermal * 1000 * log(1.05)}]
    set ratio [expr {-[figure inp_wide vos_mv] / $hand}]
    expr {$ratio > 0.6 && $ratio < 1.6}
} -result 1

test offset-refp-wide {REFP 5 % wider trips high by n UT ln 1.05} -body {
    set hand [expr {1.4 * $thermal * 1000 * log(1.05)}]
    set ratio [expr {[figure refp_wide vos_mv] / $hand}]
    expr {$ratio > 0.6 && $ratio < 1.6}
} -result 1

# REFP gates 40 mV below REFP: the pairs are alike and odd about their
# balance, so pair A and pair B each take 20 mV and the slice trips at
# exactly -40 mV, from either side.
test offset-shift-inside {REFP gates 40 mV low trip at -40 mV} -body {
    set f [figures shift_in]
    lmap name {trip_low_mv trip_high_mv vos_mv} {expr {abs([dict get $f $name] + 40) < 1}}
} -result {1 1 1}

# REFP gates 60 mV high put the pre-amplifier's crossing 10 mV past the
# +50 mV of its sweep, so the crossing step stops the run.
test offset-shift-outside {a crossing past the sweep gives no figures} -body {
    list [catch {figures shift_out}] \
        [regexp {crossing: DP - DN crosses zero 0 times} [log_of shift_out]] \
        [regexp {bracket from} [log_of shift_out]]
} -result {1 1 0}

# REFP gates 1 mV either side of the sweep's +50 mV limit: the crossing
# at 49 mV gives a trip point there, and the one at 51 mV no figure.
test offset-shift-edge {crossings just inside and just past the limit} -body {
    list [expr {abs([figure edge_in vos_mv] - 49) < 1}] \
        [catch {figures edge_out}] \
        [regexp {crossing: DP - DN crosses zero 0 times} [log_of edge_out]]
} -result {1 1 1}

# ---------------------------------------------------------------- crossing

# The pre-amplifier's crossing against one Newton step from the ideal
# threshold on the ac gain, in a second deck with ideal reference sources.
# INP 5 % wider balances about 2.2 mV low, and tap 1 is the end of the
# ladder where the pairs sit at their lowest common mode.
test crossing-second {vos_dc_mv against a second simulation} -body {
    lmap {bench second} {inp_wide gain_inp tap_1 gain_tap1} {
        set dc [figure $bench vos_dc_mv]
        set newton [figure $second dc_offset_mv]
        expr {abs($dc - $newton) < 0.02 ? "within 0.02 mV" : "$dc against $newton"}
    }
} -result {{within 0.02 mV} {within 0.02 mV}}

test crossing-inp-wide {the crossing of INP 5 % wider lies 1 to 3 mV low} -body {
    set dc [figure inp_wide vos_dc_mv]
    expr {$dc < -1 && $dc > -3}
} -result 1

# Without a widening, each bisection confirms the two ends of the 0.8 mV
# bracket and halves it four times to 0.05 mV.
test bracket-count {a trip point inside the bracket takes 2 x (2 + 4) evaluations} -body {
    figure base evaluations
} -result 12

# A latch input 40 mV high moves the clocked trip point about 40 mV over
# the gain, 9 mV, below the crossing, far past the bracket's 0.4 mV.  The
# low end then decides high, the bracket moves down step by step, and the
# trip point is the one that a bracket of the full +-50 mV finds, within
# the 0.05 mV of a bisection.
test bracket-widened {a trip point past the centred bracket is still found} -body {
    set widened [figures latch_in]
    set full [figures latch_ref]
    set faults {}
    set plain [figure base evaluations]
    if {[dict get $widened evaluations] <= $plain} {
        lappend faults "[dict get $widened evaluations] evaluations against $plain, no widening"
    }
    if {abs([dict get $widened vos_dc_mv] - [dict get $full vos_dc_mv]) > 1e-6} {
        lappend faults "crossing moved"
    }
    foreach name {trip_low_mv trip_high_mv} {
        set a [dict get $widened $name]
        set b [dict get $full $name]
        if {abs($a - $b) > 0.05} {lappend faults "$name $a against $b"}
    }
    set hand [expr {-40.0 / [dict get $full pre_gain]}]
    set shift [expr {[dict get $widened vos_mv] - [dict get $widened vos_dc_mv]}]
    if {$shift / $hand < 0.6 || $shift / $hand > 1.4} {
        lappend faults "trip point $shift mV from the crossing against $hand"
    }
    set faults
} -result {}

# A latch input 0.4 V high moves the clocked trip point past the 50 mV
# limit, while the crossing stays put, so the bracket widens to the limit
# and both of its ends still decide high.  The run stops at the first
# bisection.
test bracket-limit {a clocked trip point past the limit gives no figures} -body {
    list [catch {figures latch_out}] \
        [regexp -all -inline {bracket from \S+: [^\n]*} [log_of latch_out]]
} -result {1 {{bracket from -0.45: both ends decide 1}}}

# ---------------------------------------------------------------- gain

# Small-signal gain of a second deck at the ideal threshold, which the
# bench's trip point sits within a bisection step of.
test gain-ac {pre_gain against an ac analysis} -body {
    set ac [figure gain ac_gain]
    list [expr {abs([figure base vos_mv]) < 0.1}] \
        [expr {abs([figure base pre_gain] / $ac - 1) < 0.05}]
} -result {1 1}

# Each load carries 10 uA from each pair, and the gain is gm R with gm of
# one quad device at 10 uA.  gm/Id is at most 1 / (n UT), 27.6 per volt
# with n = 1.4.  The load is four units of res_high_po at 0.69 um in
# series, each a head of 345.83 Ohm over (w - 0.001 + 0.1558) um and a body
# of 325 Ohm/sq over (l + 0.247) by (w - 0.001) um, 21.55 kOhm in all, so
# the hand gain is 5.95.
test gain-hand {pre_gain against gm R} -body {
    set w [expr {0.69 - 0.001}]
    set load [expr {4 * (345.83 / ($w + 0.1558) + 325.0 * (10.305 + 0.247) / $w)}]
    set hand [expr {10e-6 * $load / (1.4 * $thermal)}]
    set ratio [expr {[figure base pre_gain] / $hand}]
    expr {$ratio > 0.6 && $ratio < 1.1}
} -result 1

# ---------------------------------------------------------------- failures

test fail-swapped {swapped inputs cross with the wrong sense} -body {
    list [catch {figures swapped}] \
        [regexp {crossing: DP - DN falls through zero, the wrong sense} [log_of swapped]]
} -result {1 1}

# The pre-amplifier crosses the right way, but the latch decides the
# other, so both bracket ends decide the wrong way round.
test fail-crossed {a latch with crossed inputs decides with the wrong sense} -body {
    list [catch {figures crossed}] \
        [regexp -all -inline {bracket from \S+: [^\n]*} [log_of crossed]]
} -result {1 {{bracket from -0.45: the decision has the wrong sense}}}

test fail-missing {a missing netlist fails} -body {
    catch {figures missing} message
    list $message [regexp {Could not find include file} [log_of missing]]
} -result {{ngspice failed on missing} 1}

test fail-garbled {a netlist cut short fails} -body {
    catch {figures garbled} message
    list $message [regexp {Mismatch of .subckt ... .ends} [log_of garbled]]
} -result {{ngspice failed on garbled} 1}

# ---------------------------------------------------------------- end taps

# The sign-off rows at tt: systematic offset within 1 mV of the ideal
# threshold (-421.875 mV at tap 1, +421.875 mV at tap 31) and hysteresis
# below 1 mV.  Tap 31 holds the unit above its tap, so LADDER is tap 32.

test tap-1 {offset and hysteresis at tap 1} -body {
    set f [figures tap_1]
    list [expr {abs([dict get $f vos_mv]) <= 1}] [expr {[dict get $f hyst_mv] < 1}]
} -result {1 1}

test tap-31 {offset and hysteresis at tap 31} -body {
    set f [figures tap_31]
    list [expr {abs([dict get $f vos_mv]) <= 1}] [expr {[dict get $f hyst_mv] < 1}]
} -result {1 1}

cleanupTests
