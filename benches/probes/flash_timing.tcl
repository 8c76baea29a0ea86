# ------------------------------------------------------------------------
# flash_timing.tcl                  cost of the flash bench's steps
# ------------------------------------------------------------------------

# Not a sign-off bench.  It writes a deck of the flash with a .spiceinit
# for one ngspice behaviour into its folder, runs ngspice there on one
# thread, and prints the time of each step, the crossing of every slice
# and the decoded code.  The model header is copied from a deck that
# `signoff sim signoff/comparator_slice.toml slice --corner tt` leaves.

namespace eval flash_timing {}

# ---------------------------------------------------------------- figures

# every value a pattern captures in a log, each a number
proc flash_timing::numbers {pattern log} {
    set values {}
    foreach {all value} [regexp -all -inline -line $pattern $log] {
        if {![string is double -strict $value]} {error "'$value' is not a number in '$all'"}
        lappend values $value
    }
    return $values
}

# Wall time of the setup, the sweep and the clocked evaluation from the
# three rusage reports, the first expansion time, and the CPU time that
# bash's time word prints as user+system.
proc flash_timing::timings {log} {
    set elapsed [numbers {^Total elapsed time \(seconds\) = (\S+)} $log]
    set expansion [numbers {^Subckt and Param expansion time = (\S+)} $log]
    set cpu [regexp -all -inline -line {^([0-9.]+)\+([0-9.]+)$} $log]
    if {[llength $elapsed] != 3} {error "[llength $elapsed] rusage reports, not 3"}
    if {![llength $expansion]} {error "no expansion time"}
    if {[llength $cpu] != 3} {error "no CPU time"}
    lassign $elapsed setup sweep clocked
    lassign $cpu - user system
    foreach value [list $user $system] {
        if {![string is double -strict $value]} {error "CPU time '$value' is not a number"}
    }
    dict create setup $setup sweep [expr {$sweep - $setup}] clocked [expr {$clocked - $sweep}] \
        expansion [lindex $expansion 0] cpu [expr {$user + $system}]
}

# rows of the sweep's data file, the input and one column a slice
proc flash_timing::read_sweep {path slices} {
    if {![file readable $path]} {error "no sweep data $path"}
    set f [open $path]
    set text [string trim [read $f]]
    close $f
    set rows {}
    foreach line [split $text \n] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $slices + 1} {error "sweep row of [llength $row] values: $line"}
        foreach value $row {
            if {![string is double -strict $value]} {error "sweep value '$value' is not a number"}
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {error "[llength $rows] sweep rows"}
    return $rows
}

# Each slice's crossing of DP - DN, interpolated between the two points
# about it, less its threshold; the worst in mV and the slices that cross
# falling or other than once.
proc flash_timing::crossings {rows thresholds} {
    set faults {}
    set worst 0
    set k 0
    foreach threshold $thresholds {
        incr k
        set found {}
        for {set i 0} {$i < [llength $rows] - 1} {incr i} {
            set x0 [lindex $rows $i 0]
            set x1 [lindex $rows $i+1 0]
            set y0 [lindex $rows $i $k]
            set y1 [lindex $rows $i+1 $k]
            if {($y0 > 0) != ($y1 > 0)} {
                lappend found [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
                if {$y1 < $y0} {lappend faults "slice $k falls through zero"}
            }
        }
        if {[llength $found] != 1} {
            lappend faults "slice $k crosses [llength $found] times"
            continue
        }
        set error [expr {1000 * ([lindex $found 0] - $threshold)}]
        if {abs($error) > abs($worst)} {set worst $error}
    }
    list $worst $faults
}

# the count of thermometer outputs high and the code on B4 to B0
proc flash_timing::code {outputs values half} {
    if {[llength $values] != [llength $outputs]} {
        error "[llength $values] outputs read of [llength $outputs]"
    }
    set ones 0
    set code 0
    foreach node $outputs value $values {
        if {![string is double -strict $value]} {error "output $node reads '$value'"}
        if {[string match t* $node]} {
            incr ones [expr {$value > $half}]
        } else {
            set code [expr {2 * $code + ($value > $half)}]
        }
    }
    list $ones $code
}

# ---------------------------------------------------------------- run

# The procedures above are sourced by the own tests, which stop here.
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} return

set options [dict create \
    -slice   build/spice/comparator_slice.spice \
    -flash   build/spice/flash_5bit.spice \
    -decoder models/decoder.spice \
    -header  build/signoff/comparator_slice.sim.slice/spec/slice/tt_tap_16/run.sp \
    -mode    spe \
    -level   0.002 \
    -step    100p \
    -folder  build/probes/flash_timing]

# arguments
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments name]
    if {[dict exists $options $name] && [llength $arguments] > 0} {
        set arguments [lassign $arguments value]
        dict set options $name $value
    } else {
        puts stderr "flash_timing.tcl: bad argument $name"
        exit 2
    }
}

set lsb 0.028125
set period [expr {1 / 60e6}]
set slices 31

# ngspice behaviours
# signoff's start-up file sets hsa for this kit; the slice configuration
# sets spe after it.
set modes {
    none    {}
    hsa     {"set ngbehavior=hsa"}
    spe     {"set ngbehavior=hsa" "set ngbehavior=spe"}
    spe-klu {"set ngbehavior=hsa" "set ngbehavior=spe"}
}
set mode [dict get $options -mode]
if {![dict exists $modes $mode]} {
    puts stderr "flash_timing.tcl: no mode $mode"
    exit 2
}
foreach key {-slice -flash -decoder -header} {
    if {![file readable [dict get $options $key]]} {
        puts stderr "flash_timing.tcl: cannot read [dict get $options $key]"
        exit 2
    }
}

# model header, up to the bench's cells
set channel [open [dict get $options -header]]
set header {}
foreach line [split [read $channel] \n] {
    if {[string match ".include cells.spice" $line]} break
    if {[string match ".param tap=*" $line]} continue
    lappend header $line
}
close $channel
if {![llength [lsearch -all -glob $header ".lib*"]] && ![llength [lsearch -all -glob $header ".include*"]]} {
    puts stderr "flash_timing.tcl: no models in [dict get $options -header]"
    exit 2
}

# ---------------------------------------------------------------- deck

set folder [file normalize [dict get $options -folder]]
file mkdir $folder
set f [open [file join $folder .spiceinit] w]
puts $f [join [concat {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"} \
    [dict get $modes $mode]] \n]
close $f

set thermometer {}
set differences {}
for {set k 1} {$k <= $slices} {incr k} {
    lappend thermometer t$k
    lappend differences "v(xflash.x$k.dp)-v(xflash.x$k.dn)"
}
set tfall [expr {1e-9 + $period / 2 + 50e-12}]
set tread [expr {$tfall - 0.5e-9}]

set deck {}
lappend deck "* flash timing probe, $mode, [file tail [dict get $options -slice]]"
lappend deck {*}$header
foreach key {-slice -flash -decoder} {
    lappend deck ".include [file normalize [dict get $options $key]]"
}
if {$mode eq "spe-klu"} {lappend deck ".options klu"}
lappend deck ".options reltol=1e-4"
lappend deck {
* ---------------------------------------------------------------- circuit
Vdd   vdd   0 {vdd}
Vrefn vrefn 0 0.875
Vrefp vrefp 0 1.325
Ibias 0 ibias 10u
Vclk  clk   0 pulse(0 {vdd} 1n 100p 100p {1 / 120e6 - 100p} {1 / 60e6})
Vcm   cm    0 1.1
Vd    vd    0 0
Einp  inp cm vd 0 0.5
Einn  inn cm vd 0 -0.5}
lappend deck "Xflash vdd 0 inp inn vrefp vrefn ibias clk $thermometer flash_5bit"
for {set k 1} {$k <= $slices} {incr k} {
    lappend deck "Cload$k t$k 0 10f"
}
lappend deck "Xdecoder $thermometer b4 b3 b2 b1 b0 decoder"

# steps: expansion, the sweep with CLK low, one clocked evaluation
set low [expr {-17 * $lsb}]
set high [expr {17 * $lsb}]
lappend deck {
* ---------------------------------------------------------------- steps
.control
set noaskquit
rusage all}
lappend deck "dc vd $low $high $lsb"
lappend deck "rusage all"
lappend deck "set wr_singlescale"
lappend deck "wrdata [file join $folder sweep.dat] $differences"
lappend deck "destroy all"
lappend deck "alter vd dc = [dict get $options -level]"
lappend deck "tran [dict get $options -step] $tread 0 [dict get $options -step]"
lappend deck "rusage all"
set outputs [concat $thermometer {b4 b3 b2 b1 b0}]
lappend deck "print [join [lmap node $outputs {string cat v($node)\[length(time)-1\]}]]"
lappend deck ".endc"
lappend deck ".end"

set run [file join $folder run.sp]
set f [open $run w]
puts $f [join $deck \n]
close $f

# ---------------------------------------------------------------- run

set here [pwd]
cd $folder
set status [catch {exec env OMP_NUM_THREADS=1 TIMEFORMAT=%U+%S bash -c {time ngspice -b "$0" 2>&1} $run 2>@1} log]
cd $here
set f [open [file join $folder run.log] w]
puts $f $log
close $f
if {$status} {
    puts stderr "flash_timing.tcl: ngspice failed, see [file join $folder run.log]"
    exit 1
}
foreach line [split $log \n] {
    if {[regexp {^\s*(Error|ERROR|error:)} $line] || [string match "*Timestep too small*" $line]} {
        puts stderr "flash_timing.tcl: ngspice reported '$line'"
        exit 1
    }
}

# ---------------------------------------------------------------- figures

set figures [flash_timing::timings $log]
set thresholds {}
for {set k 1} {$k <= $slices} {incr k} {
    lappend thresholds [expr {($k - 16) * $lsb}]
}
lassign [flash_timing::crossings [flash_timing::read_sweep [file join $folder sweep.dat] $slices] \
    $thresholds] worst faults
set values [flash_timing::numbers {\[length\(time\)-1\] = (\S+)} $log]
regexp -line {^\.param vdd=(\S+)} [join $header \n] -> vdd
lassign [flash_timing::code $outputs $values [expr {$vdd / 2}]] ones code

puts [format "mode %-8s slice %-32s expansion %7.2f s" \
    $mode [file tail [dict get $options -slice]] [dict get $figures expansion]]
puts [format "  setup %7.2f s  sweep %7.2f s  clocked %7.2f s  (wall); ngspice %7.2f s of cpu" \
    {*}[dict values [dict filter $figures key setup sweep clocked]] [dict get $figures cpu]]
puts [format "  crossings: worst %.3f mV from the ideal threshold; thermometer ones %d, decoded code %d" \
    $worst $ones $code]
if {[llength $faults]} {
    puts "  faults: [join $faults {; }]"
    exit 1
}
