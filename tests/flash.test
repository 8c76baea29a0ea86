# ------------------------------------------------------------------------
# flash.test                        5-bit flash schematic
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root $::testRoot
set cell flash_5bit
set work [file join $root build tests flash]
file mkdir $work

# ports of the flash, T1 to T31 in order
set ports {VDD VSS INP INN VREFP VREFN IBIAS CLK}
for {set k 1} {$k <= 31} {incr k} {lappend ports T$k}
set slice_ports {VDD VSS INP INN REFP LADDER REFN CLK VBN OUT}

proc lines_of {path} {
    set f [open $path]
    set text [read $f]
    close $f
    split [string trimright $text \n] \n
}

proc built {} {file join $::root build spice $::cell.spice}
proc case {name} {file join $::root tests cases $name}

# ---------------------------------------------------------------- netlist

# The ports and element lines of one subcircuit, continuation lines
# joined; a missing file, a missing or repeated subcircuit and a missing
# .ends are errors.
proc subcircuit {path name} {
    if {![file readable $path]} {error "no netlist $path"}
    set joined {}
    foreach line [lines_of $path] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set found 0
    set inside 0
    set elements {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {\**} $first]} continue
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            incr found
            set inside 1
            set subckt_ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        lappend elements $words
    }
    if {$found != 1} {error "$found subcircuits $name in $path"}
    if {$inside} {error "subcircuit $name has no .ends in $path"}
    list $subckt_ports $elements
}

# the device or subcircuit an instance names, its last word without =
proc model_of {words} {
    lindex [lsearch -all -inline -not $words *=*] end
}

# ---------------------------------------------------------------- checks

# Faults of the flash subcircuit: its ports, elements other than kit
# devices and slices, multipliers, the slices and their outputs, the
# ladder, the bias and the clock.
proc flash_faults {path} {
    lassign [subcircuit $path $::cell] subckt_ports elements
    set faults {}
    if {[string toupper $subckt_ports] ne $::ports} {
        lappend faults "ports $subckt_ports"
    }

    # elements
    set slices [dict create]
    set devices {}
    foreach words $elements {
        set name [lindex $words 0]
        if {![string match -nocase x* $name]} {
            lappend faults "element $name"
            continue
        }
        foreach word $words {
            if {[regexp -nocase {^(m|mult)=} $word]} {
                lappend faults "multiplier $word on $name"
            }
        }
        set model [model_of $words]
        if {[string equal -nocase $model comparator_slice]} {
            set nets [lrange $words 1 end-1]
            if {[llength $nets] != [llength $::slice_ports]} {
                lappend faults "$name has [llength $nets] nets"
                continue
            }
            if {![regexp {^X([1-9][0-9]*)$} $name -> k] || [dict exists $slices $k]} {
                lappend faults "slice named $name"
                continue
            }
            dict set slices $k [dict create {*}[join [lmap port $::slice_ports net $nets {list $port $net}]]]
        } elseif {[string match -nocase sky130_fd_pr__* $model]} {
            lappend devices $words
        } else {
            lappend faults "device $model on $name"
        }
    }
    set numbers [lsort -integer [dict keys $slices]]
    set wanted {}
    for {set k 1} {$k <= 31} {incr k} {lappend wanted $k}
    if {$numbers ne $wanted} {
        lappend faults "slices $numbers"
        return $faults
    }

    # supplies, inputs and outputs
    dict for {k pins} $slices {
        foreach port {VDD VSS INP INN} {
            if {[dict get $pins $port] ne $port} {lappend faults "X$k $port on [dict get $pins $port]"}
        }
        if {[dict get $pins OUT] ne "T$k"} {lappend faults "X$k OUT on [dict get $pins OUT]"}
    }

    lappend faults {*}[ladder_faults $slices $devices]
    lappend faults {*}[bias_faults $slices $devices]
    lappend faults {*}[clock_faults $slices $devices]
    return $faults
}

# The 32 units, each a slice's REFP to LADDER or a kit resistor of the
# flash, must form one chain from VREFN to VREFP.  Counting along it gives
# each net its tap; slice k must sit on taps k and 32 - k and hold unit
# k (k <= 16) or k + 1 (k >= 17), and the end cell unit 17.
proc ladder_faults {slices devices} {
    set units {}
    dict for {k pins} $slices {
        lappend units [list X$k [dict get $pins REFP] [dict get $pins LADDER]]
    }
    foreach words $devices {
        if {[string match -nocase *res_high_po* [model_of $words]]} {
            lappend units [list [lindex $words 0] [lindex $words 1] [lindex $words 2]]
        }
    }
    set tap [dict create VREFN 0]
    set held [dict create]
    set net VREFN
    set left $units
    while {[llength $left]} {
        set next [lsearch -all -regexp $left "^\\S+ ($net \\S+|\\S+ $net)$"]
        if {[llength $next] != 1} {
            return [list "ladder: [llength $next] units at tap [dict get $tap $net] ($net)"]
        }
        lassign [lindex $left $next] owner a b
        set left [lreplace $left $next $next]
        set net [expr {$a eq $net ? $b : $a}]
        if {[dict exists $tap $net]} {return [list "ladder: loop at $net"]}
        dict set tap $net [dict size $tap]
        dict set held $owner [dict get $tap $net]
    }
    if {$net ne "VREFP" || [dict get $tap $net] != 32} {
        return [list "ladder: ends at $net after [dict get $tap $net] units"]
    }
    set faults {}
    dict for {k pins} $slices {
        set own [expr {$k <= 16 ? $k : $k + 1}]
        set refp [dict get $tap [dict get $pins REFP]]
        set refn [expr {[dict exists $tap [dict get $pins REFN]] ? [dict get $tap [dict get $pins REFN]] : "none"}]
        if {$refp != $k} {lappend faults "X$k REFP on tap $refp"}
        if {$refn ne [expr {32 - $k}]} {lappend faults "X$k REFN on tap $refn"}
        if {[dict get $held X$k] != $own} {lappend faults "X$k holds unit [dict get $held X$k]"}
    }
    set ends [lsearch -all -inline -not [dict keys $held] {X[0-9]*}]
    if {[llength $ends] != 1 || [dict get $held [lindex $ends 0]] != 17} {
        lappend faults "end cell: [lmap owner $ends {list $owner [dict get $held $owner]}]"
    }
    return $faults
}

# Every slice's VBN is the IBIAS port, where diode-connected nfets of the
# tail's length and half one tail's total width carry IBIAS, so that each
# tail mirrors it twice over.
proc bias_faults {slices devices} {
    set faults {}
    dict for {k pins} $slices {
        if {[dict get $pins VBN] ne "IBIAS"} {lappend faults "X$k VBN on [dict get $pins VBN]"}
    }
    set width 0
    set lengths {}
    foreach words $devices {
        lassign $words name d g s b
        if {$d eq "IBIAS" && $g eq "IBIAS"} {
            if {![string match *nfet_01v8 [model_of $words]] || $s ne "VSS" || $b ne "VSS"} {
                lappend faults "bias device $name"
                continue
            }
            regexp {w=(\S+)} $words -> w
            regexp {l=(\S+)} $words -> l
            set width [expr {$width + $w}]
            lappend lengths $l
        }
    }
    lassign [subcircuit [file join $::root build spice comparator_slice.spice] comparator_slice] \
        - tail_elements
    set tail_width 0
    set tail_lengths {}
    foreach words $tail_elements {
        if {[string match XTAILA_* [lindex $words 0]]} {
            regexp {w=(\S+)} $words -> w
            regexp {l=(\S+)} $words -> l
            set tail_width [expr {$tail_width + $w}]
            lappend tail_lengths $l
        }
    }
    if {[lsort -unique -real [concat $lengths $tail_lengths]] ne [lindex $tail_lengths 0]} {
        lappend faults "bias lengths $lengths against the tail's $tail_lengths"
    }
    if {abs(2 * $width - $tail_width) > 1e-9} {
        lappend faults [format "bias width %g against the tail's %g" $width $tail_width]
    }
    return $faults
}

# Slices 1 to 16 share one clock net and 17 to 31 another, each driven
# by two inverters in series from CLK.
proc clock_faults {slices devices} {
    set faults {}
    set left [dict get $slices 1 CLK]
    set right [dict get $slices 17 CLK]
    if {$left eq $right} {lappend faults "one clock net $left for both columns"}
    dict for {k pins} $slices {
        set want [expr {$k <= 16 ? $left : $right}]
        if {[dict get $pins CLK] ne $want} {lappend faults "X$k CLK on [dict get $pins CLK]"}
    }
    foreach net [list $left $right] {
        set input [inverter_input $net $devices]
        if {$input eq ""} {
            lappend faults "$net is not an inverter's output"
        } elseif {[inverter_input $input $devices] ne "CLK"} {
            lappend faults "$net is not buffered from CLK"
        }
    }
    return $faults
}

# the gate net of the nfets to VSS and pfets to VDD driving net, or ""
proc inverter_input {net devices} {
    set gates {}
    set kinds {}
    foreach words $devices {
        lassign $words name d g s b
        if {$d ne $net} continue
        set model [model_of $words]
        if {[string match *nfet_01v8 $model] && $s eq "VSS"} {lappend kinds n}
        if {[string match *pfet_01v8 $model] && $s eq "VDD"} {lappend kinds p}
        lappend gates $g
    }
    if {[llength [lsort -unique $gates]] != 1 || [lsort -unique $kinds] ne {n p}} {return ""}
    lindex $gates 0
}

# ---------------------------------------------------------------- variants

# the built netlist with instance lines rewritten, each edit an
# instance, a pattern and its replacement
proc edited {name edits} {
    set lines [lines_of [built]]
    foreach {instance pattern replacement} $edits {
        set at [lsearch -exact -index 0 $lines $instance]
        set line [lindex $lines $at]
        if {$at < 0 || ![regsub -- $pattern $line $replacement line]} {
            error "no match for $pattern on $instance"
        }
        lset lines $at $line
    }
    set path [file join $::work $name.spice]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

# ---------------------------------------------------------------- tests

test schematic-fresh {the built netlist is what schematic.tcl writes now} -body {
    set fresh [exec tclsh [file join $root cells $cell schematic.tcl] $cell]
    expr {$fresh eq [join [lines_of [built]] \n]}
} -result 1

test schematic-clean {ports, slices, ladder, bias and clock as the plan has them} -body {
    flash_faults [built]
} -result {}

test schematic-counts {31 slices and one end-cell unit} -body {
    lassign [subcircuit [built] $cell] - elements
    set models [lmap words $elements {model_of $words}]
    list [llength [lsearch -all $models comparator_slice]] [llength [lsearch -all $models *res_high_po*]]
} -result {31 1}

test check-ports {T1 and T2 swapped in the port list are caught} -body {
    lindex [flash_faults [edited ports {.subckt { T1 T2 } { T2 T1 }}]] 0
} -match glob -result {ports VDD VSS INP INN VREFP VREFN IBIAS CLK T2 T1 *}

test check-refn {REFN of slices 2 and 3 swapped is caught at both} -body {
    flash_faults [edited refn {X2 {TAP30 CLKL} {TAP29 CLKL} X3 {TAP29 CLKL} {TAP30 CLKL}}]
} -result {{X2 REFN on tap 29} {X3 REFN on tap 30}}

test check-unit {slice 17 holding the unit below its tap breaks the chain} -body {
    flash_faults [edited unit {X17 {TAP17 TAP18 } {TAP17 TAP16 }}]
} -result {{ladder: 2 units at tap 16 (TAP16)}}

test check-end {the end cell's unit left out breaks the chain} -body {
    flash_faults [edited end {XEND {^.*$} {* XEND left out}}]
} -result {{ladder: 0 units at tap 16 (TAP16)}}

test check-output {slice 5 driving T6 is caught} -body {
    flash_faults [edited output {X5 { T5 } { T6 }}]
} -result {{X5 OUT on T6}}

test check-column {slice 16 on the right column's clock is caught} -body {
    flash_faults [edited column {X16 CLKL CLKR}]
} -result {{X16 CLK on CLKR}}

test check-buffer {a column clock driven from the wrong net is caught} -body {
    flash_faults [edited buffer {XCKRN1_1 { CLK } { INP } XCKRP1_1 { CLK } { INP }}]
} -result {{CLKR is not buffered from CLK}}

test check-bias {a bias diode finger short of half a tail is caught} -body {
    flash_faults [edited bias {XBIAS_4 {w=2.5} {w=2.495}}]
} -result {{bias width 9.995 against the tail's 20}}

test check-bias-wide {a bias diode finger past half a tail is caught} -body {
    flash_faults [edited bias_wide {XBIAS_4 {w=2.5} {w=2.505}}]
} -result {{bias width 10.005 against the tail's 20}}

test check-element {an ideal resistor in the flash is caught} -body {
    flash_faults [edited element {XEND {^XEND TAP16 TAP17 VSS \S+ l=\S+$} {REND TAP16 TAP17 1k}}]
} -result {{element REND} {ladder: 0 units at tap 16 (TAP16)}}

test check-multiplier {an m= is caught} -body {
    flash_faults [edited multiplier {XBIAS_1 {$} { m=2}}]
} -result {{multiplier m=2 on XBIAS_1}}

test check-device {a model outside the kit is caught} -body {
    flash_faults [edited device {XCKLN1_1 {sky130_fd_pr__nfet_01v8} {nmos}}]
} -match glob -result {{device nmos on XCKLN1_1}*}

test check-slice-missing {a slice left out is caught} -body {
    flash_faults [edited missing {X9 {^.*$} {* X9 left out}}]
} -result {{slices 1 2 3 4 5 6 7 8 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31}}

test check-missing {a missing netlist is refused} -body {
    catch {flash_faults [file join $work absent.spice]} message
    set message
} -match glob -result {no netlist *}

test check-garbled {a netlist cut short is refused} -body {
    catch {flash_faults [case flash_5bit_garbled.spice]} message
    set message
} -match glob -result {subcircuit flash_5bit has no .ends in *}

# ---------------------------------------------------------------- bias diode

lappend auto_path [file join $root lib]
package require cellgen
set tail8 {tail {device nfet_01v8 w 2.5 l 1.0 fingers 8}}

test bias-half {half of an 8-finger tail is 4 fingers of its size} -body {
    cellgen::bias_diode {bias_ratio 0.5} $tail8
} -result {device nfet_01v8 w 2.5 l 1.0 fingers 4}

test bias-fraction {a ratio that leaves part of a finger is refused} -body {
    catch {cellgen::bias_diode {bias_ratio 0.3} $tail8} message
    set message
} -result {cellgen: bias_ratio gives 2.4 fingers of the tail}

test bias-least {one finger is drawn, none is refused} -body {
    list [dict get [cellgen::bias_diode {bias_ratio 0.125} $tail8] fingers] \
        [catch {cellgen::bias_diode {bias_ratio 0.0} $tail8}]
} -result {1 1}

test bias-missing {a missing ratio is refused} -body {
    catch {cellgen::bias_diode {} $tail8}
} -result 1

cleanupTests
