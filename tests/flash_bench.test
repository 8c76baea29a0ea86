# ------------------------------------------------------------------------
# flash_bench.test                  flash bench on known faults and shifts
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root $::testRoot
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set work [file join $root build tests flash_bench]
file mkdir $work

# The sign-off's .spiceinit, on one thread.  Each run gets a folder of its
# own with a copy, since the bench writes crossings.txt where it runs.
set ::env(OMP_NUM_THREADS) 1
set jobs [expr {[info exists ::testJobs] ? $::testJobs : [exec nproc --all]}]
set f [open [file join $work .spiceinit] w]
puts $f [join {
    "set num_threads=1"
    "set ng_nomodcheck"
    "set ngbehavior=hsa"
    "set ngbehavior=spe"
} \n]
close $f

set lsb   28.125
set shift 5.0

# the figures each kind of output must print
set printed {
    flash {evaluations replaced ends_confirmed kick_mv}
    slice {evaluations vos_dc_mv trip_low_mv trip_high_mv tdec_rise_ns tdec_fall_ns
           vos_mv hyst_mv tdec_ns kick_mv power_uw pre_gain}
    post  {dnl_max_lsb inl_max_lsb dnl_pass inl_pass lsb_mv dnl_worst inl_worst}
}

proc lines_of {path} {
    set f [open $path]
    set text [read $f]
    close $f
    split [string trimright $text \n] \n
}

proc built {cell} {file join $::root build spice $cell.spice}
proc case {name} {file join $::root tests cases $name}

# ---------------------------------------------------------------- variants

proc variant {name lines} {
    set path [file join $::work $name.spice]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

# the flash with instance lines edited by regsub and lines added at its end
proc flash_edited {name edits {added {}}} {
    set lines [lines_of [built flash_5bit]]
    foreach {instance pattern replacement} $edits {
        set at [lsearch -exact -index 0 $lines $instance]
        set line [lindex $lines $at]
        if {$at < 0 || ![regsub -- $pattern $line $replacement line]} {
            error "no match for $pattern on $instance"
        }
        lset lines $at $line
    }
    variant flash_5bit_$name [concat $lines $added]
}

# The slice under another name, with the gates of some of its devices
# moved off a port.  moves holds a device prefix, the port on its gates
# and the net they go to; sources are added before .ends.
proc moved_slice {name moves {sources {}}} {
    set lines {}
    set gates [dict create]
    foreach {prefix port net} $moves {dict set gates $prefix 0}
    foreach line [lines_of [built comparator_slice]] {
        set words [split $line]
        foreach {prefix port net} $moves {
            if {[regexp "^${prefix}_\\d+\$" [lindex $words 0]]} {
                if {[lindex $words 2] ne $port} {error "[lindex $words 0] has gate [lindex $words 2]"}
                lset words 2 $net
                set line [join $words]
                dict incr gates $prefix
            }
        }
        regsub {^(\.subckt|\.ends) comparator_slice\y} $line "\\1 $name" line
        if {[string match .ends* $line]} {lappend lines {*}$sources}
        lappend lines $line
    }
    dict for {prefix count} $gates {
        if {!$count} {error "no $prefix devices in comparator_slice"}
    }
    return $lines
}

# The REFP gates volts above the REFP port move the pre-amplifier's
# balance, so the static crossing moves with them.
proc refp_shifted {name volts} {
    moved_slice $name {XREFP REFP REFP_SHIFTED} [list "VSHIFT REFP_SHIFTED REFP dc $volts"]
}

set slice_shifted [variant comparator_slice_refp [refp_shifted comparator_slice [expr {$shift / 1000}]]]

# Slice 16 holds ladder unit 16 between its REFP and LADDER ports, so a
# source on its REFP port would sit in the ladder and move every tap.  X16
# takes a copy of the slice with the source on its REFP gates instead.
set flash_shifted [flash_edited refp {X16 { comparator_slice$} { comparator_slice_refp}} \
    [refp_shifted comparator_slice_refp [expr {$shift / 1000}]]]

# The same slice 16 with the gates of its latch's DP input pair 16 mV
# below DP as well: a latch-side offset, which moves the clocked decision
# and leaves DP - DN as it is.  The latch then needs DP 16 mV above DN, so
# the clocked level lies that over the pre-amplifier's gain above the
# static crossing (3.7 mV on the slice bench), and the bench must move the
# bracket out and bisect it.
set late -0.016
proc late_slice {name} {
    moved_slice $name {XREFP REFP REFP_SHIFTED XLINP DP DP_LATE} [list \
        "VSHIFT REFP_SHIFTED REFP dc [expr {$::shift / 1000}]" \
        "VLATE DP_LATE DP dc $::late"]
}
set slice_late [variant comparator_slice_late [late_slice comparator_slice]]
set flash_late [flash_edited late {X16 { comparator_slice$} { comparator_slice_late}} \
    [late_slice comparator_slice_late]]

# A latch with the gates of one input pair on VSS decides the same way at
# every input: low with its DP pair off, high with its DN pair off.  Slice
# 1 deciding low keeps code 0 up to one LSB above c1.  Slices 20 and 21
# deciding high put a second edge, at 21, into every code below it.
set flash_low [flash_edited low {X1 { comparator_slice$} { comparator_slice_low}} \
    [moved_slice comparator_slice_low {XLINP DP VSS}]]
set flash_high [flash_edited high \
    {X20 { comparator_slice$} { comparator_slice_high} X21 { comparator_slice$} { comparator_slice_high}} \
    [moved_slice comparator_slice_high {XLINN DN VSS}]]

# Slice 1's latch with its input pairs' gates swapped decides high below
# c1 and low above it, the wrong sense on the clock alone.
set flash_sense [flash_edited sense {X1 { comparator_slice$} { comparator_slice_sense}} \
    [moved_slice comparator_slice_sense {XLINP DP DN XLINN DN DP}]]

set flash_never [flash_edited never {X5 {^(X5 VDD VSS) INP INN } {\1 INN INN }}]
set flash_wrong [flash_edited wrong {X5 {^(X5 VDD VSS) INP INN } {\1 INN INP }}]

# ---------------------------------------------------------------- runs

# A header of the kit, temperature, supply and netlists, then the bench
# without its title line, in the run's own folder.
proc deck_for {key bench includes} {
    set folder [file join $::work $key]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::work .spiceinit] $folder
    set run [file join $folder run.sp]
    set out [open $run w]
    puts $out "* [file tail $bench] on $key"
    puts $out ".lib $::models tt"
    puts $out ".temp 27"
    puts $out ".param vdd = 1.62"
    foreach path $includes {puts $out ".include $path"}
    puts $out [join [lrange [lines_of [file join $::root $bench]] 1 end] \n]
    close $out
    return $run
}

# Run decks on one thread each, at most one a core at a time, each from
# its own folder.
proc prefetch {plan} {
    set queue {}
    foreach {key bench includes} $plan {
        lappend queue [list $key [deck_for $key $bench $includes]]
    }
    set ::running 0
    set here [pwd]
    while {[llength $queue] || $::running} {
        while {$::running < $::jobs && [llength $queue]} {
            set queue [lassign $queue item]
            lassign $item key run
            cd [file dirname $run]
            set pipe [open "|ngspice -b [list $run] 2>@1"]
            cd $here
            fconfigure $pipe -blocking 0
            set ::log($pipe) ""
            fileevent $pipe readable [list collect $pipe $key]
            incr ::running
        }
        vwait ::finished
    }
}

proc collect {pipe key} {
    append ::log($pipe) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set ::ran($key) [list $status $::log($pipe)]
    set out [open [file join $::work $key run.log] w]
    puts -nonewline $out $::log($pipe)
    close $out
    unset ::log($pipe)
    incr ::running -1
    set ::finished $key
}

proc log_of {key} {lindex $::ran($key) 1}
proc folder {key} {file join $::work $key}

# ---------------------------------------------------------------- reading

# the figures of a text, each a number and none of its kind's missing
proc figures_of {text kind} {
    set figures {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {error "figure $name = '$value' is not a number"}
        dict set figures $name $value
    }
    foreach name [dict get $::printed $kind] {
        if {![dict exists $figures $name]} {error "no $name"}
    }
    return $figures
}

proc figures {key kind} {
    lassign $::ran($key) status log
    if {$status} {error "ngspice failed on $key"}
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} {error "ngspice reported '$line' on $key"}
    figures_of $log $kind
}

proc figure_lines {key} {
    regexp -all -inline -line {^\w+ = \S+$} [log_of $key]
}

# every line of the bench's own checks
proc messages {key} {
    regexp -all -inline -line {^(?:transition|crossing)\M.*$} [log_of $key]
}

# slices named by the bench's crossing check
proc named {key} {
    lmap {all k} [regexp -all -inline -line {^crossing: DP - DN of slice (\d+) } [log_of $key]] {set k}
}

# The header's mismatch and the rows k static final flag of a crossings
# file, all 31 in order.
proc crossings_of {path} {
    if {![file readable $path]} {error "no crossings file $path"}
    set lines [lines_of $path]
    if {![regexp {^mismatch ([01])$} [lindex $lines 0] -> mismatch]} {
        error "no mismatch header in $path"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 4} {error "garbled row '$line' in $path"}
        foreach value $row {
            if {![string is double -strict $value]} {error "garbled row '$line' in $path"}
        }
        if {[lindex $row 0] != [llength $rows] + 1} {error "row [lindex $row 0] out of order in $path"}
        lappend rows $row
    }
    if {[llength $rows] != 31} {error "[llength $rows] rows in $path"}
    list $mismatch $rows
}

proc post {path} {
    set status [catch {exec python3 [file join $::root benches flash_linearity.py] $path 2>@1} output]
    if {$status} {error "flash_linearity.py failed on $path: $output"}
    figures_of $output post
}

# Linearity recomputed from the final column, as the Python reads it: LSB
# from the ends, DNL of each step and INL of each crossing against the
# line through the ends, worst k the first of the largest.
proc hand_linearity {finals} {
    set lsb [expr {([lindex $finals end] - [lindex $finals 0]) / 30.0}]
    set dnl_max -1
    set inl_max -1
    for {set k 1} {$k <= 30} {incr k} {
        set dnl [expr {abs(([lindex $finals $k] - [lindex $finals $k-1]) / $lsb - 1)}]
        if {$dnl > $dnl_max} {lassign [list $dnl $k] dnl_max dnl_worst}
    }
    for {set k 1} {$k <= 31} {incr k} {
        set inl [expr {abs(([lindex $finals $k-1] - [lindex $finals 0]) / $lsb - ($k - 1))}]
        if {$inl > $inl_max} {lassign [list $inl $k] inl_max inl_worst}
    }
    dict create dnl_max_lsb $dnl_max inl_max_lsb $inl_max \
        dnl_pass [expr {$dnl_max <= 0.5}] inl_pass [expr {$inl_max <= 0.5}] \
        lsb_mv $lsb dnl_worst $dnl_worst inl_worst $inl_worst
}

# ---------------------------------------------------------------- run all

# the clocked flash runs first, longest first, since they take 1 to 3
# minutes; the flash's netlist holds the slice's subcircuit
set decoder [file join $root models decoder.spice]
set plan [list \
    late        benches/flash.sp [list $flash_late $decoder] \
    known_shift benches/flash.sp [list $flash_shifted $decoder] \
    low         benches/flash.sp [list $flash_low $decoder] \
    high        benches/flash.sp [list $flash_high $decoder] \
    sense       benches/flash.sp [list $flash_sense $decoder] \
    slice_late  benches/slice.sp [list $slice_late] \
    slice_shift benches/slice.sp [list $slice_shifted] \
    never       benches/flash.sp [list $flash_never $decoder] \
    wrong_sense benches/flash.sp [list $flash_wrong $decoder]]
set start [clock milliseconds]
prefetch $plan
puts "   [expr {[llength $plan] / 3}] ngspice runs on $jobs cores took\
    [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

# ---------------------------------------------------------------- failures

test fail-never-crosses {slice 5 on a zero input stops the bench} -body {
    list [llength [figure_lines never]] [named never] \
        [regexp -line {^crossing: DP - DN of slice 5 crosses zero 0 times over the sweep} [log_of never]] \
        [file exists [file join [folder never] crossings.txt]]
} -result {0 5 1 0}

test fail-wrong-sense {slice 5 with INP and INN swapped falls through zero} -body {
    list [llength [figure_lines wrong_sense]] [named wrong_sense] \
        [regexp -line {^crossing: DP - DN of slice 5 falls through zero} [log_of wrong_sense]] \
        [file exists [file join [folder wrong_sense] crossings.txt]]
} -result {0 5 1 0}

# ---------------------------------------------------------------- known shift

# The REFP gates of slice 16 sit 5 mV above its tap, so its pairs balance
# at exactly +5 mV, and the bench interpolates DP - DN linearly between
# its sweep points at 0 and 28.125 mV.  Each pair takes half the input, a
# tanh of scale 2 n UT (72 mV at n = 1.4), so 144 mV on the input, and
# the cubic term puts the crossing a b (b - a) / 3 V^2 = 0.03 mV high for
# a = 5 and b = 23.125 mV.  0.15 mV is five times that, or 0.0053 LSB.
# The other crossings fall on sweep points, where the line is exact.
test shift-static {only slice 16 moves, by +5 mV} -body {
    lassign [crossings_of [file join [folder known_shift] crossings.txt]] mismatch rows
    set faults {}
    foreach row $rows {
        lassign $row k static
        set ideal [expr {($k - 16) * $lsb + ($k == 16 ? $shift : 0)}]
        set tolerance [expr {$k == 16 ? 0.15 : 0.05}]
        if {abs($static - $ideal) > $tolerance} {lappend faults "c$k $static mV"}
    }
    list $mismatch $faults
} -result {0 {}}

# Steps 15 and 16 are off by the same 5 mV, so the worst step is either,
# in full precision, and the worst crossing is 16.
test shift-flags {the ends, the worst step and crossing 16 are confirmed} -body {
    lassign [crossings_of [file join [folder known_shift] crossings.txt]] mismatch rows
    set flagged [lmap row $rows {if {[lindex $row 3] == 1} {lindex $row 0} else continue}]
    expr {$flagged in {{1 15 16 31} {1 16 17 31}} ? "ends, 16 and a neighbour" : $flagged}
} -result {ends, 16 and a neighbour}

test shift-confirmed {the clock confirms every flagged crossing in place} -body {
    set f [figures known_shift flash]
    lassign [crossings_of [file join [folder known_shift] crossings.txt]] mismatch rows
    lassign [lindex $rows 15] k static final
    list [dict get $f replaced] [dict get $f ends_confirmed] [expr {$final == $static}]
} -result {0 2 1}

# The ends keep the LSB, so c16's 0.15 mV is all the error of the worst
# step and crossing, 0.0053 LSB
test shift-linearity {the Python gives 5 mV as the worst DNL and INL} -body {
    set f [post [file join [folder known_shift] crossings.txt]]
    set want [expr {$shift / $lsb}]
    list [expr {abs([dict get $f dnl_max_lsb] - $want) <= 0.006}] \
        [expr {abs([dict get $f inl_max_lsb] - $want) <= 0.006}] \
        [expr {[dict get $f dnl_worst] in {15 16}}] [dict get $f inl_worst]
} -result {1 1 1 16}

# the slice bench's sweep on the same shifted slice, at 5 mV steps
test shift-slice {c16 against the slice bench's crossing} -body {
    lassign [crossings_of [file join [folder known_shift] crossings.txt]] mismatch rows
    set flash [lindex $rows 15 1]
    set alone [dict get [figures slice_shift slice] vos_dc_mv]
    list [expr {abs($flash - $alone) <= 0.15}] [expr {$flash > 0}] [expr {$alone > 0}]
} -result {1 1 1}

# ---------------------------------------------------------------- confirmation

# Slice 16's latch needs DP 16 mV above DN, so its clocked level sits above
# the static crossing by that over the pre-amplifier's gain.  Neither end
# of the first bracket gives code 16, the bracket moves up once, to c16 +
# 6 mV, and is bisected four times to 0.25 mV: seven evaluations for
# transition 16 and two for each other flagged one, 13 in all.  Its
# middle stands within 0.125 mV of the flash's clocked level, and the
# slice bench on the same slice puts that level 0.1 mV from the flash's
# on the schematic, so the two agree within 0.25 mV.
test confirm-bisected {a latch-side offset on slice 16 is bracketed and bisected} -body {
    set f [figures late flash]
    lassign [crossings_of [file join [folder late] crossings.txt]] mismatch rows
    set moved {}
    foreach row $rows {
        lassign $row k static final
        if {$final != $static} {lappend moved $k}
    }
    lassign [lindex $rows 15] k static final
    set alone [figures slice_late slice]
    list [dict get $f evaluations] [dict get $f replaced] [dict get $f ends_confirmed] $moved \
        [expr {$final - $static > 2.0}] \
        [expr {abs($final - [dict get $alone vos_mv]) <= 0.25}]
} -result {13 1 2 16 1 1}

# Slice 1 decides low at every input, so code 1 never comes, and the
# bracket moves up 2 mV at a time to one LSB above c1.  The run must stop
# there, with that transition's message alone and no figures.
test confirm-never {a transition that never confirms within one LSB stops the bench} -body {
    list [llength [figure_lines low]] [messages low] \
        [file exists [file join [folder low] crossings.txt]]
} -result {0 {{transition 1: code 1 - 1 up to one LSB above the static crossing}} 0}

# Slices 20 and 21 decide high at every input, so the decoder reads code
# 21 at c1 - 2 mV, neither 0 nor 1.  The first evaluation must stop the
# run.
test confirm-neither {a decoded code neither k - 1 nor k stops the bench} -body {
    set found [messages high]
    list [llength [figure_lines high]] [llength $found] \
        [regexp {^transition 1 at \S+ V: code 21, neither 1 nor the one below$} [lindex $found 0]] \
        [file exists [file join [folder high] crossings.txt]]
} -result {0 1 1 0}

# Slice 1 inverted on the clock gives code 1 at c1 - 2 mV and code 0 at
# c1 + 2 mV.  The second evaluation must stop the run.
test confirm-sense {a clocked decision of the wrong sense stops the bench} -body {
    list [llength [figure_lines sense]] [messages sense] \
        [file exists [file join [folder sense] crossings.txt]]
} -result {0 {{transition 1: the decision has the wrong sense}} 0}

# ---------------------------------------------------------------- linearity

# The sample is tt sample 1 of a sign-off run of benches/flash.sp,
# signoff sim signoff/flash_5bit.toml flash --corner tt --schematic, kept
# byte for byte, since the Python refuses any line it cannot parse.  It
# prints six decimals.
test linearity-hand {the Python's figures against a hand computation} -body {
    set path [case flash_crossings_sample.txt]
    lassign [crossings_of $path] mismatch rows
    set hand [hand_linearity [lmap row $rows {lindex $row 2}]]
    set python [post $path]
    set faults {}
    foreach name {dnl_max_lsb inl_max_lsb} {
        if {abs([dict get $hand $name] - [dict get $python $name]) > 2e-6} {
            lappend faults "$name [dict get $python $name] against [dict get $hand $name]"
        }
    }
    foreach name {dnl_pass inl_pass dnl_worst inl_worst} {
        if {[dict get $hand $name] != [dict get $python $name]} {
            lappend faults "$name [dict get $python $name] against [dict get $hand $name]"
        }
    }
    list $mismatch $faults
} -result {1 {}}

# ---------------------------------------------------------------- reader

test reader-garbled {a figure that is not a number is refused} -body {
    figures_of "evaluations = 8\nreplaced = 0\nends_confirmed = 2\nkick_mv = 1.2.3" flash
} -returnCodes error -result {figure kick_mv = '1.2.3' is not a number}

test reader-missing {a log without replaced is refused} -body {
    figures_of "evaluations = 8\nends_confirmed = 2\nkick_mv = 1.83" flash
} -returnCodes error -result {no replaced}

cleanupTests
