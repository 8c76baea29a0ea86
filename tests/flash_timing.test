# ------------------------------------------------------------------------
# flash_timing.test                 figures of the flash timing probe
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root $::testRoot
source [file join $root benches probes flash_timing.tcl]
set work [file join $root build tests flash_timing]
file mkdir $work

# the lines of one ngspice rusage report that the probe reads
proc report {elapsed} {
    return "Total elapsed time (seconds) = $elapsed \nNetlist loading time = 0.3\nSubckt and Param expansion time = 9.5\nNetlist parsing time = 3.3\n"
}

proc sweep_file {name rows} {
    set path [file join $::work $name.dat]
    set f [open $path w]
    puts $f [join [lmap row $rows {join $row " "}] \n]
    close $f
    return $path
}

# DP - DN of a slice of gain 2 that crosses at x0
proc line {x0 xs} {lmap x $xs {expr {2 * ($x - $x0)}}}

proc rows {xs args} {
    set columns [list $xs {*}$args]
    set rows {}
    for {set i 0} {$i < [llength $xs]} {incr i} {
        lappend rows [lmap column $columns {lindex $column $i}]
    }
    return $rows
}

set xs {-0.02 -0.01 0.0 0.01 0.02}

# ---------------------------------------------------------------- timings

test timings-steps {each step is the difference of two reports} -body {
    set log "[report 10.5]x\n[report 19.25]y\n[report 36.5]\n36.0+0.81\n"
    flash_timing::timings $log
} -result {setup 10.5 sweep 8.75 clocked 17.25 expansion 9.5 cpu 36.81}

test timings-short {a log with two reports is refused} -body {
    catch {flash_timing::timings "[report 10.5][report 19.25]36.0+0.81\n"} message
    set message
} -result {2 rusage reports, not 3}

test timings-garbled {a report with a garbled time is refused} -body {
    catch {flash_timing::timings "[report 10.5][report 19.2.5][report 36.5]36.0+0.81\n"} message
    set message
} -match glob -result {'19.2.5' is not a number*}

test timings-cpu {a log without the CPU time is refused} -body {
    catch {flash_timing::timings "[report 10.5][report 19.25][report 36.5]"} message
    set message
} -result {no CPU time}

# ---------------------------------------------------------------- crossings

# Crossings 3 mV and -5 mV from their thresholds, in both orders: the
# worst is the larger in magnitude whichever slice holds it.
test crossing-worst {the worst of +3 and -5 mV is -5 mV} -body {
    set rows [rows $xs [line 0.003 $xs] [line 0.005 $xs]]
    lassign [flash_timing::crossings $rows {0.0 0.01}] worst faults
    list [format %.6f $worst] $faults
} -result {-5.000000 {}}

test crossing-worst-order {the worst of -5 and +3 mV is -5 mV} -body {
    set rows [rows $xs [line 0.005 $xs] [line 0.003 $xs]]
    lassign [flash_timing::crossings $rows {0.01 0.0}] worst faults
    list [format %.6f $worst] $faults
} -result {-5.000000 {}}

test crossing-between {a crossing between two points is interpolated} -body {
    lassign [flash_timing::crossings [rows $xs [line 0.0125 $xs]] {0.0}] worst
    format %.6f $worst
} -result 12.500000

test crossing-falling {a slice that falls through zero is a fault} -body {
    set falling [lmap y [line 0.0 $xs] {expr {-$y}}]
    lindex [flash_timing::crossings [rows $xs $falling] {0.0}] 1
} -result {{slice 1 falls through zero}}

test crossing-none {a slice that never crosses is a fault} -body {
    lindex [flash_timing::crossings [rows $xs [line 0.05 $xs]] {0.0}] 1
} -result {{slice 1 crosses 0 times}}

test crossing-twice {a slice that crosses twice is a fault} -body {
    lindex [flash_timing::crossings [rows $xs {-1 1 -1 -1 -1}] {0.0}] 1
} -result {{slice 1 falls through zero} {slice 1 crosses 2 times}}

# ---------------------------------------------------------------- sweep file

test sweep-read {the sweep file reads as rows of numbers} -body {
    flash_timing::read_sweep [sweep_file two [rows $xs [line 0.0 $xs] [line 0.01 $xs]]] 2
} -result {{-0.02 -0.04 -0.06} {-0.01 -0.02 -0.04} {0.0 0.0 -0.02} {0.01 0.02 0.0} {0.02 0.04 0.02}}

test sweep-missing {a missing sweep file is refused} -body {
    catch {flash_timing::read_sweep [file join $work absent.dat] 2} message
    set message
} -match glob -result {no sweep data *}

test sweep-short {a row short of a slice is refused} -body {
    catch {flash_timing::read_sweep [sweep_file short [rows $xs [line 0.0 $xs]]] 2} message
    set message
} -match glob -result {sweep row of 2 values*}

test sweep-garbled {a value that is not a number is refused} -body {
    catch {flash_timing::read_sweep [sweep_file garbled {{0.0 nan?}  {0.01 0.02}}] 1} message
    set message
} -result {sweep value 'nan?' is not a number}

# ---------------------------------------------------------------- code

test code-read {ones and code from the outputs} -body {
    flash_timing::code {t1 t2 t3 b1 b0} {1.62 1.62 0.0 1.62 0.0} 0.81
} -result {2 2}

test code-half {an output just under half of VDD reads low} -body {
    flash_timing::code {t1 t2 b1 b0} {0.8099 0.8101 0.8101 0.8099} 0.81
} -result {1 2}

test code-count {an output missing is refused} -body {
    catch {flash_timing::code {t1 t2 b0} {1.62 0.0} 0.81} message
    set message
} -result {2 outputs read of 3}

test code-garbled {an output that is not a number is refused} -body {
    catch {flash_timing::code {t1 b0} {1.62 x} 0.81} message
    set message
} -result {output b0 reads 'x'}

cleanupTests
