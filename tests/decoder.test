# ------------------------------------------------------------------------
# decoder.test                      thermometer-to-binary decoder model
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root $::testRoot
set model [file join $root models decoder.spice]
set work [file join $root build tests decoder]
file mkdir $work

# ngspice reads the .spiceinit of its working directory, so every run
# starts in work on one thread
set ::env(OMP_NUM_THREADS) 1
set f [open [file join $work .spiceinit] w]
puts $f "set num_threads=1"
close $f

set bits  31
set kinds {clean bubble0 bubble1 split double zeros ones}
set vdd   1.62

# vector period and T edge, ps
set period 50
set edge   1

proc case {name} {file join $::root tests cases $name}

proc lines_of {path} {
    set f [open $path]
    set text [read $f]
    close $f
    split [string trimright $text \n] \n
}

# ---------------------------------------------------------------- vectors

# kind and bits of every vector line, in file order
proc vectors {path} {
    if {![file readable $path]} {error "no vector file $path"}
    set vectors {}
    set number 0
    foreach line [lines_of $path] {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {error "line $number of $path is garbled: $line"}
        lassign $words kind vector
        if {$kind ni $::kinds} {error "line $number of $path has unknown kind $kind"}
        if {![regexp {^[01]+$} $vector]} {error "line $number of $path is garbled: $line"}
        if {[string length $vector] != $::bits} {
            error "line $number of $path has [string length $vector] bits"
        }
        lappend vectors [list $kind $vector]
    }
    if {![llength $vectors]} {error "no vectors in $path"}
    return $vectors
}

# ---------------------------------------------------------------- expectations

proc thermometer {code} {
    string cat [string repeat 1 $code] [string repeat 0 [expr {$::bits - $code}]]
}

proc distance {a b} {
    set count 0
    foreach x [split $a ""] y [split $b ""] {
        if {$x ne $y} {incr count}
    }
    return $count
}

# codes of every thermometer vector within the distance given
proc codes_within {vector limit} {
    set codes {}
    for {set code 0} {$code <= $::bits} {incr code} {
        if {[distance $vector [thermometer $code]] <= $limit} {lappend codes $code}
    }
    return $codes
}

# the code whose thermometer vector is nearest, no further than one bit
proc nearest {vector} {
    set best {}
    set least [expr {$::bits + 1}]
    for {set code 0} {$code <= $::bits} {incr code} {
        set d [distance $vector [thermometer $code]]
        if {$d < $least} {
            set least $d
            set best [list $code]
        } elseif {$d == $least} {
            lappend best $code
        }
    }
    if {$least > 1} {error "$vector is $least bits from every code"}
    if {[llength $best] > 1} {error "$vector ties codes [join $best { and }]"}
    lindex $best 0
}

# the code between the two that a split lies one bit from
proc between {vector} {
    set codes [codes_within $vector 1]
    if {[llength $codes] != 2} {error "$vector is one bit from codes '$codes'"}
    lassign $codes low high
    if {$high - $low != 2} {error "$vector lies between $low and $high"}
    expr {$low + 1}
}

# The decoder's own rule for any vector: vote over neighbours with T0 high
# and T32 low, then OR the index of every falling edge.
proc stated {vector} {
    set t [split 1${vector}0 ""]
    set c [list 1]
    for {set k 1} {$k <= $::bits} {incr k} {
        lappend c [expr {[lindex $t $k-1] + [lindex $t $k] + [lindex $t $k+1] >= 2}]
    }
    lappend c 0
    set code 0
    for {set k 0} {$k <= $::bits} {incr k} {
        if {[lindex $c $k] && ![lindex $c $k+1]} {set code [expr {$code | $k}]}
    }
    return $code
}

# expectation of each kind
set expectation {
    clean   nearest
    bubble0 nearest
    bubble1 nearest
    split   between
    double  stated
    zeros   nearest
    ones    nearest
}

# ---------------------------------------------------------------- runs

proc spice_number {text} {
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n)?$} [string tolower $text] -> value unit]} {
        error "'$text' is not a number"
    }
    expr {$value * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9} $unit]}
}

proc ports {} {
    set list {}
    for {set k 1} {$k <= $::bits} {incr k} {lappend list t$k}
    concat $list b4 b3 b2 b1 b0
}

# One PWL source a T input, holding each vector for a period from time
# index * period.  Only a change of level adds points.  An input named in
# levels takes its list of volts, one a vector, in place of its bits.
proc stimulus {out vectors {levels {}}} {
    for {set k 1} {$k <= $::bits} {incr k} {
        if {[dict exists $levels $k]} {
            set volts [dict get $levels $k]
            if {[llength $volts] != [llength $vectors]} {error "T$k has [llength $volts] levels"}
        } else {
            set volts [lmap item $vectors {
                expr {[string index [lindex $item 1] $k-1] ? "{vdd}" : 0}
            }]
        }
        set level [lindex $volts 0]
        set points [list "0 $level"]
        set index 0
        foreach next $volts {
            if {$next ne $level} {
                set start [expr {$index * $::period}]
                lappend points "${start}p $level"
                lappend points "[expr {$start + $::edge}]p $next"
                set level $next
            }
            incr index
        }
        puts $out "vt$k t$k 0 pwl("
        for {set i 0} {$i < [llength $points]} {incr i 4} {
            puts $out "+ [join [lrange $points $i $i+3] {  }]"
        }
        puts $out "+ )"
    }
}

proc deck {name vectors control {levels {}}} {
    set path [file join $::work $name.sp]
    set out [open $path w]
    puts $out "* decoder on $name"
    puts $out ".param vdd = $::vdd"
    puts $out ".include $::model"
    puts $out "xdecoder [ports] decoder"
    stimulus $out $vectors $levels
    puts $out ".control"
    foreach line [split [string trim $control] \n] {puts $out [string trim $line]}
    puts $out ".endc"
    puts $out ".end"
    close $out
    return $path
}

# ngspice on a deck in work, its log kept beside the deck
proc simulate {deck} {
    set here [pwd]
    cd $::work
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    set out [open [file rootname $deck].log w]
    puts $out $log
    close $out
    if {$status} {error "ngspice failed on [file tail $deck]"}
    set faults [log_faults $log]
    if {[llength $faults]} {error "ngspice reported '[lindex $faults 0]' on [file tail $deck]"}
    return $log
}

proc log_faults {log} {
    regexp -all -inline -line -nocase {^.*(?:error|warning).*$} $log
}

# Each vector is read at nine tenths of its period, from B4 to B0 sampled
# every tenth of a period.
proc read_codes {path count} {
    if {![file readable $path]} {error "no output $path"}
    set rows [lines_of $path]
    set step [expr {$::period / 10.0}]
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set row [expr {10 * $index + 9}]
        if {$row >= [llength $rows]} {error "no output for vector $index in $path"}
        set words [regexp -all -inline {\S+} [lindex $rows $row]]
        if {[llength $words] != 6} {error "row $row of $path is garbled"}
        set time [expr {[lindex $words 0] * 1e12}]
        if {abs($time - $row * $step) > 1e-3 * $step} {
            error "row $row of $path is at $time ps"
        }
        set code 0
        foreach volts [lrange $words 1 end] {
            if {abs($volts) < 0.1 * $::vdd} {
                set bit 0
            } elseif {abs($volts - $::vdd) < 0.1 * $::vdd} {
                set bit 1
            } else {
                error "an output at $volts V for vector $index in $path"
            }
            set code [expr {2 * $code + $bit}]
        }
        lappend codes $code
    }
    return $codes
}

proc run_vectors {name vectors {levels {}}} {
    set output [file join $::work $name.txt]
    file delete $output
    set stop [expr {[llength $vectors] * $::period}]
    set path [deck $name $vectors "
        set wr_singlescale
        tran [expr {$::period / 10.0}]p ${stop}p
        linearize v(b4) v(b3) v(b2) v(b1) v(b0)
        wrdata $output v(b4) v(b3) v(b2) v(b1) v(b0)
    " $levels]
    simulate $path
    read_codes $output [llength $vectors]
}

set vectorFile [case decoder_vectors.txt]
set start [clock milliseconds]
set failure [catch {
    set vectorList [vectors $vectorFile]
    set decoded [run_vectors vectors $vectorList]
} message]
puts "   the vector run took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

proc decoded {} {
    if {$::failure} {error $::message}
    return $::decoded
}

# Vectors of one kind that the decoder got wrong, the first five of them,
# with the number checked printed.
proc mismatches {kind} {
    set procedure [dict get $::expectation $kind]
    set faults {}
    set count 0
    foreach item $::vectorList code [decoded] {
        lassign $item itemKind vector
        if {$itemKind ne $kind} continue
        incr count
        set expected [$procedure $vector]
        if {$code != $expected} {
            lappend faults "$vector gave $code, not $expected"
        }
    }
    if {!$count} {error "no $kind vectors in [file tail $::vectorFile]"}
    puts "   $kind: $count vectors checked"
    lrange $faults 0 4
}

# ---------------------------------------------------------------- reader

test read-file {the vector file reads with every kind in it} -body {
    lsort -unique [lmap item [vectors $vectorFile] {lindex $item 0}]
} -result [lsort $kinds]

test read-fresh {the vector file is what its generator writes now} -body {
    set fresh [file join $work decoder_vectors.txt]
    exec tclsh [case decoder_vectors.tcl] $fresh
    expr {[lines_of $fresh] eq [lines_of $vectorFile]}
} -result 1

test read-missing {a missing vector file is refused} -body {
    vectors [file join $work absent.txt]
} -returnCodes error -match glob -result {no vector file *}

test read-short {a line of 30 bits is refused} -body {
    vectors [case decoder_short.txt]
} -returnCodes error -match glob -result {line 3 of * has 30 bits}

test read-garbled {a bit other than 0 or 1 is refused} -body {
    vectors [case decoder_garbled.txt]
} -returnCodes error -match glob -result {line 3 of * is garbled: *}

test read-kind {an unknown kind is refused} -body {
    vectors [case decoder_kind.txt]
} -returnCodes error -match glob -result {line 2 of * has unknown kind triple}

# ---------------------------------------------------------------- expectations

test expect-bubble {a 0 inside the ones reads as the code around it} -body {
    nearest 1110110000000000000000000000000
} -result 6

# the nearest code first and last in the search
test expect-ends {a bubble beside either end reads as 0 and 31} -body {
    list [nearest 0000000000000000000000000000001] [nearest 1011111111111111111111111111111]
} -result {0 31}

test expect-tie {a vector one bit from two codes is refused} -body {
    nearest 1101000000000000000000000000000
} -returnCodes error -result {1101000000000000000000000000000 ties codes 2 and 4}

test expect-far {a vector two bits from every code is refused} -body {
    nearest 1100110000000000000000000000000
} -returnCodes error -result {1100110000000000000000000000000 is 2 bits from every code}

test expect-split {a split reads as the code between its two} -body {
    list [between 1101000000000000000000000000000] [between 0100000000000000000000000000000]
} -result {3 1}

test expect-split-clean {a clean code is no split} -body {
    between 1110000000000000000000000000000
} -returnCodes error -result {1110000000000000000000000000000 is one bit from codes '2 3 4'}

test expect-double {a double bubble reads as the OR of its edges} -body {
    list [stated 1100111000000000000000000000000] [stated 1111001110000000000000000000000]
} -result {7 13}

test expect-agree {the stated rule agrees with nearest and between} -body {
    set faults {}
    foreach item $vectorList {
        lassign $item kind vector
        set procedure [dict get $expectation $kind]
        if {$procedure ne "stated" && [stated $vector] != [$procedure $vector]} {
            lappend faults $vector
        }
    }
    set faults
} -result {}

# ---------------------------------------------------------------- codes

test codes-clean {every clean code gives its value} -body {
    mismatches clean
} -result {}

test codes-bubble0 {a 0 inside the ones is removed} -body {
    mismatches bubble0
} -result {}

test codes-bubble1 {a 1 inside the zeros is removed} -body {
    mismatches bubble1
} -result {}

test codes-split {a split gives the code between its two} -body {
    mismatches split
} -result {}

test codes-double {double bubbles follow the stated rule} -body {
    mismatches double
} -result {}

test codes-zeros {all zeros give 0} -body {
    mismatches zeros
} -result {}

test codes-ones {all ones give 31} -body {
    mismatches ones
} -result {}

# ---------------------------------------------------------------- run checks

test run-failed {a deck ngspice cannot run is refused} -body {
    set path [deck broken {{clean 0000000000000000000000000000000}} "tran 1p 10p"]
    set f [open $path a]
    puts $f ".include [file join $work absent.spice]"
    close $f
    simulate $path
} -returnCodes error -match glob -result {ngspice *}

test run-log {an error line in a log is caught} -body {
    log_faults "Circuit: * decoder\nError: unknown model\nNo. of Data Rows : 1"
} -result {{Error: unknown model}}

test run-short {an output without a row for every vector is refused} -body {
    read_codes [file join $work vectors.txt] [expr {[llength $vectorList] + 1}]
} -returnCodes error -result "no output for vector [llength $vectorList] in [file join $work vectors.txt]"

# ---------------------------------------------------------------- repeated runs

# The flash bench runs one tran an evaluation in a single ngspice run.  The
# event nodes keep their values from the end of one analysis into the next
# one's operating point, so a reset must come between them.  The inputs are
# dc sources, changed with alter after each reset.
set repeated {16 1 31 0}

proc repeated_codes {} {
    set path [file join $::work repeated.sp]
    set out [open $path w]
    puts $out "* decoder over repeated analyses"
    puts $out ".param vdd = $::vdd"
    puts $out ".include $::model"
    puts $out "xdecoder [ports] decoder"
    for {set k 1} {$k <= $::bits} {incr k} {puts $out "vt$k t$k 0 dc 0"}
    puts $out ".control"
    foreach code $::repeated {
        for {set k 1} {$k <= $::bits} {incr k} {
            puts $out "alter vt$k dc = [expr {$k <= $code ? $::vdd : 0}]"
        }
        puts $out "tran 1p 50p"
        puts $out "print [join [lmap bit {4 3 2 1 0} {string cat v(b$bit)\[length(time)-1\]}]]"
        puts $out "destroy all"
        puts $out "reset"
    }
    puts $out ".endc"
    puts $out ".end"
    close $out
    set values [regexp -all -inline -line {^v\(b\d\)\[length\(time\)-1\] = (\S+)$} [simulate $path]]
    if {[llength $values] != 10 * [llength $::repeated]} {error "[llength $values] outputs read"}
    set codes {}
    set bits [lmap {all value} $values {expr {$value > $::vdd / 2}}]
    foreach {b4 b3 b2 b1 b0} $bits {lappend codes [expr {16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0}]}
    return $codes
}

test runs-repeated {every analysis after a reset decodes its own inputs} -body {
    repeated_codes
} -result $repeated

# ---------------------------------------------------------------- threshold

# Every vector above drives a T input rail to rail, so nothing there
# places the bridge's threshold.  Here T1 to T15 are high and T16 alone
# sets code 15 or 16, which changes every output bit.  T16 goes to 20 mV
# below and 20 mV above VDD / 2, coming from below and from above, and
# must read low below and high above whatever its level was before.  A
# threshold elsewhere, or a band that holds the last state, reads one of
# these wrong or leaves an output between the rails.
set margin 0.020
set steps16 {
    0 15  low 15  high 16  top 16  high 16  low 15  0 15  high 16  top 16  low 15
}

proc threshold_codes {} {
    set volts [dict create 0 0 top "{vdd}" \
        low [format %.4f [expr {$::vdd / 2 - $::margin}]] \
        high [format %.4f [expr {$::vdd / 2 + $::margin}]]]
    set levels [lmap {name code} $::steps16 {dict get $volts $name}]
    set vectors [lmap {name code} $::steps16 {list clean [thermometer 15]}]
    run_vectors threshold $vectors [dict create 16 $levels]
}

test threshold-near {T16 at 20 mV either side of VDD / 2, from either side} -body {
    threshold_codes
} -result [lmap {name code} $steps16 {set code}]

test threshold-levels {a level list of the wrong length is refused} -body {
    set out [open [file join $work levels.sp] w]
    stimulus $out {{clean 0000000000000000000000000000000}} {16 {0 0}}
} -cleanup {
    close $out
} -returnCodes error -result {T16 has 2 levels}

# ---------------------------------------------------------------- delay

# Delays of the timing table in the model's comment, by model name, and
# the total it states.
proc stated_delays {} {
    set delays {}
    set total {}
    foreach line [lines_of $::model] {
        if {[regexp {^\*\s+total\s+([0-9.]+) ps} $line -> value]} {
            set total [expr {$value * 1e-12}]
        } elseif {[regexp {^\*\s+\S+\s+(\w+)\s+([0-9.]+) ps} $line -> name value]} {
            dict set delays $name [expr {$value * 1e-12}]
        }
    }
    if {[dict size $delays] != 5 || $total eq ""} {error "no timing table in $::model"}
    list $delays $total
}

# parameters of every model in the decoder
proc model_parameters {} {
    set joined {}
    foreach line [lines_of $::model] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set models {}
    foreach line $joined {
        if {![regexp -nocase {^\.model\s+(\w+)\s+(\w+)\s*(?:\((.*)\))?} $line -> name type body]} continue
        regsub -all {\s*=\s*} $body = body
        dict set models $name type $type
        foreach word [regexp -all -inline {\S+} $body] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {dict set models $name $key $value}
        }
    }
    return $models
}

test delay-table {the stated stage delays are the models' and sum to the total} -body {
    lassign [stated_delays] delays total
    set models [model_parameters]
    set faults {}
    dict for {name delay} $delays {
        set parameters [dict get $models $name]
        if {[dict get $parameters type] eq "dac_bridge"} {
            set edges [list [dict get $parameters t_rise] [dict get $parameters t_fall]]
            set halves 0.5
        } else {
            set edges [list [dict get $parameters rise_delay] [dict get $parameters fall_delay]]
            set halves 1
        }
        foreach value $edges {
            if {abs($halves * [spice_number $value] - $delay) > 1e-16} {
                lappend faults "$name has $value"
            }
        }
    }
    set sum [tcl::mathop::+ {*}[dict values $delays]]
    if {abs($sum - $total) > 1e-16} {lappend faults "stages sum to $sum"}
    set faults
} -result {}

# Codes stepped through in the delay deck.  Steps of one T input in the
# middle and at both ends are joined by steps of many inputs at once, and
# every output that changes is timed from the highest input that changes.
set steps {15 16 15 0 1 0 31 30 31}

proc timed_steps {} {
    set vectors [lmap code $::steps {list clean [thermometer $code]}]
    set stop [expr {[llength $vectors] * $::period}]
    set half [expr {$::vdd / 2}]
    set control "tran 0.05p ${stop}p 0 0.05p\n"
    set names {}
    for {set index 1} {$index < [llength $::steps]} {incr index} {
        set old [lindex $::steps $index-1]
        set new [lindex $::steps $index]
        set input [expr {max($old, $new)}]
        set inputEdge [expr {$new > $old ? "rise" : "fall"}]
        set from [expr {$index * $::period - 1}]p
        for {set j 4} {$j >= 0} {incr j -1} {
            set before [expr {$old >> $j & 1}]
            set after [expr {$new >> $j & 1}]
            if {$before == $after} continue
            set outputEdge [expr {$after ? "rise" : "fall"}]
            set name step${index}_b$j
            lappend names $name
            append control "meas tran $name trig v(t$input) val=$half $inputEdge=1 td=$from"
            append control " targ v(b$j) val=$half $outputEdge=1 td=$from\n"
        }
    }
    set log [simulate [deck delay $vectors $control]]
    set delays {}
    foreach name $names {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {error "no $name in the delay log"}
        dict set delays $name [spice_number $value]
    }
    return $delays
}

test delay-measured {every output change comes the stated total after its input} -body {
    lassign [stated_delays] stages total
    set delays [timed_steps]
    set faults {}
    dict for {name delay} $delays {
        if {abs($delay - $total) > 0.5e-12} {
            lappend faults "$name [format %.2f [expr {$delay * 1e12}]] ps"
        }
    }
    puts "   [dict size $delays] output edges against [format %.1f [expr {$total * 1e12}]] ps"
    set faults
} -result {}

cleanupTests
