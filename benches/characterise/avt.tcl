# ------------------------------------------------------------------------
# avt.tcl                           nfet_01v8 threshold mismatch fit
# ------------------------------------------------------------------------

namespace eval avt {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable table [file join $root lib mismatch avt_nfet_01v8.tcl]
    variable work [file join $root build characterise]
    variable command "tclsh benches/characterise/avt.tcl"
    variable samples 200

    # finger   w      l      fingers  seed  drawn as
    variable geometries {
               8.4    0.48   4        11    "pre-amplifier quad"
               14.53  0.48   4        12    "quad for 1.0 mV"
               2.0    0.5    2        13    "latch input"
               4.0    0.3    2        14    "latch input, short"
               1.0    0.5    2        15    "mis-sized quad fault"
               1.0    0.15   1        16    "minimum length"
               8.0    2.0    4        17    "long device"
    }
}

lappend auto_path [file join $avt::root lib]
package require mismatch

# one thread for each ngspice run, with the .spiceinit of each deck
set ::env(OMP_NUM_THREADS) 1

proc avt::models {} {
    if {![info exists ::env(PDK_ROOT)]} {error "avt: PDK_ROOT must name the folder holding sky130A"}
    file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice
}

proc avt::check {w l fingers samples seed} {
    set proc avt::check
    mismatch::drawn $proc "finger width" $w width
    mismatch::drawn $proc "length" $l length
    mismatch::count $proc "finger count" $fingers
    if {![string is integer -strict $samples] || $samples < 2} {
        error "$proc: sample count '$samples' is not a whole number of at least 2"
    }
    mismatch::count $proc "seed" $seed
}

# ---------------------------------------------------------------- decks

# The template's title line gives way to a header holding the mismatch
# models, the seed and the pairs.  The seed option is read at parse time,
# before any control command, and every finger draws its own threshold.
proc avt::deck {directory name w l fingers samples seed} {
    variable here
    avt::check $w $l $fingers $samples $seed
    set directory [file normalize $directory]
    file mkdir $directory

    set pairs [file join $directory $name.pairs.spice]
    set out [open $pairs w]
    puts $out "* $samples pairs of $fingers fingers of $w x $l um"
    for {set k 1} {$k <= $samples} {incr k} {
        foreach side {a b} {
            puts $out "Xs$k$side d$k$side g$k$side ref servo"
            for {set f 1} {$f <= $fingers} {incr f} {
                puts $out "Xm$k${side}_$f d$k$side g$k$side 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$l"
            }
        }
        puts $out ".save v(g${k}a) v(g${k}b)"
    }
    close $out

    set f [open [file join $here avt.sp]]
    set lines [split [read $f] \n]
    close $f
    set deck [file join $directory $name.sp]

    # ngspice takes its thread count from the .spiceinit of its working
    # directory, not from OMP_NUM_THREADS
    set init [open [file join $directory .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    set out [open $deck w]
    puts $out "* avt.sp, $samples pairs of $fingers x $w x $l um, seed $seed"
    puts $out ".lib [avt::models] tt_mm"
    puts $out ".options seed=$seed"
    puts $out ".include $pairs"
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    return $deck
}

# ---------------------------------------------------------------- runs

# Runs decks at most one a core at a time and returns for each its exit
# status, log and wall time in seconds.
proc avt::run {decks} {
    variable result
    variable running 0
    array unset result
    set jobs [exec nproc --all]
    set queue $decks
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue deck]
            set here [pwd]
            cd [file dirname $deck]
            set pipe [open "|ngspice -b [list $deck] 2>@1"]
            cd $here
            fconfigure $pipe -blocking 0
            set result($pipe) [list $deck [clock milliseconds] ""]
            fileevent $pipe readable [list avt::collect $pipe]
            incr running
        }
        vwait ::avt::finished
    }
    lmap deck $decks {set result($deck)}
}

proc avt::collect {pipe} {
    variable result
    variable running
    variable finished
    lassign $result($pipe) deck start log
    append log [read $pipe]
    if {![eof $pipe]} {
        set result($pipe) [list $deck $start $log]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    unset result($pipe)
    set result($deck) [list $status $log [expr {([clock milliseconds] - $start) / 1000.0}]]
    incr running -1
    set finished $deck
}

# ---------------------------------------------------------------- figures

# gate voltage difference of every pair in mV, in pair order
proc avt::differences {log samples} {
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} {
        error "avt: ngspice reported '$line'"
    }
    set gates {}
    foreach {all k side value} [regexp -all -inline -line {^g(\d+)([ab]) = (\S+)$} $log] {
        if {![mismatch::is_number $value]} {
            error "avt: gate g$k$side = '$value' is not a number"
        }
        dict set gates $k$side $value
    }
    if {[dict size $gates] != 2 * $samples} {
        error "avt: [dict size $gates] gate voltages for $samples pairs"
    }
    set values {}
    for {set k 1} {$k <= $samples} {incr k} {
        foreach side {a b} {
            if {![dict exists $gates $k$side]} {error "avt: no gate voltage g$k$side"}
        }
        lappend values [expr {1000.0 * ([dict get $gates ${k}a] - [dict get $gates ${k}b])}]
    }
    return $values
}

# sample standard deviation
proc avt::spread {values} {
    set n [llength $values]
    if {$n < 2} {error "avt: a spread needs at least 2 values, got $n"}
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach v $values {set sum [expr {$sum + ($v - $mean) ** 2}]}
    expr {sqrt($sum / ($n - 1))}
}

# Monte Carlo of one geometry as a dict of figures.  The coefficient is
# the pair's, sigma times the root of one device's gate area.
proc avt::measure {w l fingers samples seed} {
    lindex [avt::measure_all [list [list $w $l $fingers $samples $seed]]] 0
}

proc avt::measure_all {rows} {
    variable work
    set decks {}
    foreach row $rows {
        lassign $row w l fingers samples seed
        lappend decks [avt::deck $work avt_${w}x${l}x${fingers}_${samples}_$seed $w $l $fingers $samples $seed]
    }
    set figures {}
    foreach row $rows deck $decks outcome [avt::run $decks] {
        lassign $row w l fingers samples seed
        lassign $outcome status log seconds
        if {$status} {error "avt: ngspice failed on [file tail $deck]"}
        set values [avt::differences $log $samples]
        set sigma [avt::spread $values]
        set avt [expr {$sigma * sqrt($fingers * $w * $l)}]
        lappend figures [dict create w $w l $l fingers $fingers samples $samples seed $seed \
            sigma $sigma avt $avt error [expr {$avt / sqrt(2.0 * ($samples - 1))}] \
            kit [mismatch::kit_avt nfet_01v8 $w $l] seconds $seconds]
    }
    return $figures
}

# ---------------------------------------------------------------- table

proc avt::write_table {figures version} {
    variable table
    variable command
    variable geometries
    set lines {}
    lappend lines "# generated by benches/characterise/avt.tcl ($command); edits are lost when it runs again"
    lappend lines "# [string repeat - 72]"
    lappend lines [format "# %-34s%s" avt_nfet_01v8.tcl "fitted nfet_01v8 pair threshold coefficient"]
    lappend lines "# [string repeat - 72]"
    lappend lines ""
    lappend lines "# $version, sky130A tt_mm at 27 C, 10 uA a device at vds 0.9 V.  The"
    lappend lines "# error is one standard error of the fitted coefficient, and kit is the"
    lappend lines "# coefficient mismatch::kit_avt gives from the model's multiplier."
    lappend lines ""
    lappend lines "namespace eval mismatch {"
    lappend lines [format "    # %-7s %-6s %-8s %-8s %-5s %-9s %-10s %-12s %s" \
        w l fingers samples seed sigma_mv avt_mv_um error_mv_um kit_mv_um]
    lappend lines "    variable fitted {"
    foreach f $figures {
        lappend lines [format "        %-7.3f %-6.3f %-8d %-8d %-5d %-9.4f %-10.3f %-12.3f %.3f" \
            [dict get $f w] [dict get $f l] [dict get $f fingers] [dict get $f samples] \
            [dict get $f seed] [dict get $f sigma] [dict get $f avt] [dict get $f error] [dict get $f kit]]
    }
    lappend lines "    }"
    lappend lines "}"
    set out [open $table w]
    puts $out [join $lines \n]
    close $out
}

# ---------------------------------------------------------------- main

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set start [clock milliseconds]
    set rows {}
    foreach {w l fingers seed name} $avt::geometries {
        lappend rows [list $w $l $fingers $avt::samples $seed]
    }
    set figures [avt::measure_all $rows]
    set version [lindex [regexp -inline {ngspice-\d+} [exec ngspice --version]] 0]
    avt::write_table $figures $version
    foreach f $figures {w l fingers seed name} $avt::geometries {
        puts [format "%-22s %6.3f x %5.3f x %d  sigma %7.4f mV  avt %6.3f +- %5.3f mV um  kit %6.3f  ngspice %5.1f s" \
            $name $w $l $fingers [dict get $f sigma] [dict get $f avt] [dict get $f error] \
            [dict get $f kit] [dict get $f seconds]]
    }
    puts "wall time [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s on [exec nproc --all] cores"
}
