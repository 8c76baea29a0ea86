# ------------------------------------------------------------------------
# mismatch.test                     mismatch-area sizing and its coefficient
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root $::testRoot
lappend auto_path [file join $root lib]
package require mismatch
source [file join $root benches characterise avt.tcl]
set avt::work [file join $root build tests mismatch]

proc refused {script} {
    if {![catch {uplevel 1 $script} message]} {return "accepted"}
    return $message
}

proc case {name} {
    set f [open [file join $::root tests cases $name.txt]]
    set text [read $f]
    close $f
    return $text
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# one quad-sized requirement with a fixed coefficient
set quad {-avt 5.0 -abeta 0 -sigma 1.0 -overdrive 0.1 -length 0.48 -fingers 4}

# ---------------------------------------------------------------- coefficients

test avt-missing {a missing threshold coefficient is refused} -body {
    refused {mismatch::area -abeta 0 -sigma 1 -overdrive 0.1}
} -result {mismatch::area: coefficient -avt is missing}

test abeta-missing {a missing beta coefficient is refused, not taken as 0} -body {
    refused {mismatch::size -avt 5 -sigma 1 -overdrive 0.1 -length 0.48}
} -result {mismatch::size: coefficient -abeta is missing}

test avt-negative {a threshold coefficient just below zero is refused} -body {
    refused {mismatch::area -avt -0.001 -abeta 0 -sigma 1 -overdrive 0.1}
} -result {mismatch::area: coefficient -avt -0.001 must not be negative}

test abeta-negative {a beta coefficient just below zero is refused} -body {
    refused {mismatch::area -avt 5 -abeta -0.001 -sigma 1 -overdrive 0.1}
} -result {mismatch::area: coefficient -abeta -0.001 must not be negative}

test coefficients-zero {zero coefficients are taken} -body {
    list [mismatch::area -avt 0 -abeta 0 -sigma 1 -overdrive 0.1] \
         [near [mismatch::area -avt 5 -abeta 0 -sigma 1 -overdrive 0.1] 25.0]
} -result {0.0 1}

test avt-not-number {non-numeric threshold coefficients are refused} -body {
    lmap value {5mV abc NaN Inf 1e999 0x10 {5 0}} {
        string match "*is not a number" [refused {mismatch::area -avt $value -abeta 0 -sigma 1 -overdrive 0.1}]
    }
} -result {1 1 1 1 1 1 1}

test abeta-not-number {a non-numeric beta coefficient is refused} -body {
    refused {mismatch::sigma -avt 5 -abeta 1% -overdrive 0.1 -width 1 -length 1}
} -result {mismatch::sigma: coefficient -abeta '1%' is not a number}

test device-and-avt {a device with coefficients is refused} -body {
    refused {mismatch::size -device nfet_01v8 -avt 5 -sigma 1 -overdrive 0.1 -length 0.48}
} -result {mismatch::size: give -device or the coefficients -avt and -abeta, not both}

test device-unknown {a device without mismatch data is refused} -body {
    refused {mismatch::size -device pfet_01v8 -sigma 1 -overdrive 0.1 -length 0.48}
} -result {mismatch::size: no mismatch data for device 'pfet_01v8' (known: nfet_01v8)}

# ---------------------------------------------------------------- target and overdrive

test sigma-zero {a zero target is refused} -body {
    refused {mismatch::area -avt 5 -abeta 0 -sigma 0 -overdrive 0.1}
} -result {mismatch::area: target -sigma 0 must be positive}

test sigma-negative {a negative target is refused} -body {
    refused {mismatch::area -avt 5 -abeta 0 -sigma -1 -overdrive 0.1}
} -result {mismatch::area: target -sigma -1 must be positive}

test sigma-garbled {a non-numeric or missing target is refused} -body {
    list [refused {mismatch::area -avt 5 -abeta 0 -sigma 1mV -overdrive 0.1}] \
         [refused {mismatch::area -avt 5 -abeta 0 -overdrive 0.1}]
} -result {{mismatch::area: target -sigma '1mV' is not a number} {mismatch::area: option -sigma is required}}

test sigma-small {a small positive target is taken} -body {
    near [mismatch::area -avt 5 -abeta 0 -sigma 0.001 -overdrive 0.1] 25e6
} -result 1

test overdrive-small {a small positive overdrive is taken} -body {
    near [mismatch::area -avt 0 -abeta 1 -sigma 1 -overdrive 0.001] 0.000025
} -result 1

test overdrive-bad {zero, negative and garbled overdrives are refused} -body {
    lmap value {0 -0.1 0.1V} {refused {mismatch::area -avt 5 -abeta 1 -sigma 1 -overdrive $value}}
} -result {{mismatch::area: -overdrive 0 must be positive} {mismatch::area: -overdrive -0.1 must be positive} {mismatch::area: -overdrive '0.1V' is not a number}}

# ---------------------------------------------------------------- relation

test area-scaling {half the target gives four times the area} -body {
    set one [mismatch::area -avt 5 -abeta 2 -sigma 2.0 -overdrive 0.2]
    set half [mismatch::area -avt 5 -abeta 2 -sigma 1.0 -overdrive 0.2]
    near [expr {$half / $one}] 4.0
} -result 1

# 1 %um at 0.2 V is (0.01 x 200 mV / 2) = 1 mV um, added in quadrature
test area-beta {the beta term at a stated overdrive} -body {
    list [near [mismatch::area -avt 0 -abeta 1 -sigma 1 -overdrive 0.2] 1.0] \
         [near [mismatch::area -avt 5 -abeta 1 -sigma 1 -overdrive 0.2] 26.0] \
         [near [mismatch::area -avt 5 -abeta 1 -sigma 1 -overdrive 0.4] 29.0]
} -result {1 1 1}

test area-overdrive {with no beta term the overdrive does not matter} -body {
    near [mismatch::area -avt 5 -abeta 0 -sigma 1 -overdrive 0.05] \
         [mismatch::area -avt 5 -abeta 0 -sigma 1 -overdrive 0.5]
} -result 1

test sigma-inverse {the offset of the drawn size returns the target} -body {
    set size [mismatch::size -avt 5 -abeta 1 -sigma 1.3 -overdrive 0.2 -length 0.5 -fingers 2]
    set sigma [mismatch::sigma -avt 5 -abeta 1 -overdrive 0.2 -width [dict get $size w] \
        -length 0.5 -fingers 2]
    list [near $sigma [dict get $size sigma]] [expr {$sigma <= 1.3 && $sigma > 1.29}]
} -result {1 1}

# ---------------------------------------------------------------- grid

# 25 um2 over 4 fingers of 0.48 um is 13.0208 um, so 13.025 on the grid
test grid-width {the finger width is raised to the next grid step} -body {
    set size [mismatch::size {*}$quad]
    list [dict get $size w] [dict get $size l] [expr {[dict get $size drawn] >= 25.0}] \
         [expr {4 * 13.020 * 0.48 < 25.0}]
} -result {13.025 0.480 1 1}

test grid-length {the length is found the same way at a held width} -body {
    dict get [mismatch::size -avt 5.0 -abeta 0 -sigma 1.0 -overdrive 0.1 -width 13.025 -fingers 4] l
} -result 0.480

test grid-off {a held length off the grid is refused} -body {
    refused {mismatch::size {*}[lreplace $quad 9 9 0.4825]}
} -result {mismatch::size: -length 0.4825 um is off the 5 nm grid}

test held-both {exactly one of length and width} -body {
    list [refused {mismatch::size -avt 5 -abeta 0 -sigma 1 -overdrive 0.1}] \
         [refused {mismatch::size -avt 5 -abeta 0 -sigma 1 -overdrive 0.1 -length 0.5 -width 2}]
} -result {{mismatch::size: give exactly one of -length and -width} {mismatch::size: give exactly one of -length and -width}}

test options-garbled {unknown options, odd arguments and bad finger counts} -body {
    list [refused {mismatch::size -avt 5 -abeta 0 -sigma 1 -overdrive 0.1 -length 0.5 -lenght 1}] \
         [refused {mismatch::area -avt 5 -abeta}] \
         [refused {mismatch::size {*}[lreplace $quad end end 0]}] \
         [refused {mismatch::size {*}[lreplace $quad end end 1.5]}]
} -result {{mismatch::size: unknown option '-lenght' (known: -device, -avt, -abeta, -sigma, -overdrive, -length, -width, -fingers)} {mismatch::area: options come in pairs, got '-avt 5 -abeta'} {mismatch::size: -fingers '0' is not a whole number of at least 1} {mismatch::size: -fingers '1.5' is not a whole number of at least 1}}

# ---------------------------------------------------------------- limits

test length-limits {held lengths just past each limit are refused} -body {
    lmap length {0.145 0.15 20.0 20.005} {
        refused {mismatch::size {*}[lreplace $quad 9 9 $length]}
    }
} -match glob -result {{*outside 0.15 to 20.0 um} accepted accepted {*outside 0.15 to 20.0 um}}

test width-limits {held widths just past each limit are refused} -body {
    lmap width {0.415 0.42 100.0 100.005} {
        refused {mismatch::size -avt 5 -abeta 0 -sigma 3 -overdrive 0.1 -width $width}
    }
} -match glob -result {{*outside 0.42 to 100.0 um} accepted accepted {*outside 0.42 to 100.0 um}}

# W = 10^2 / (0.5 sigma^2), so 100.00008 um at 1.414213 mV and 99.99994 um
# at 1.414214 mV
test width-ceiling {a finger just wider than 100 um is refused} -body {
    set base {-avt 10 -abeta 0 -overdrive 0.1 -length 0.5}
    list [refused {mismatch::size {*}$base -sigma 1.414213}] \
         [dict get [mismatch::size {*}$base -sigma 1.414214] w]
} -result {{mismatch::size: a 1.414213 mV offset needs a finger width past 100.0 um; use more fingers} 100.000}

# W = 1 / sigma^2 at 1 um length
test width-floor {the minimum width when the relation asks less, in both orders} -body {
    set base {-avt 1 -abeta 0 -overdrive 0.1 -length 1.0}
    list [dict get [mismatch::size {*}$base -sigma 1.6] w] \
         [dict get [mismatch::size {*}$base -sigma 1.5] w] \
         [expr {[dict get [mismatch::size {*}$base -sigma 1.6] sigma] < 1.6}]
} -result {0.420 0.445 1}

# ---------------------------------------------------------------- kit

# (0.064 / l + 0.992) (0.245 / w + 0.965) (0.056 / (w l) + 0.999)
test kit-multiplier {the kit's multiplier against the hand product} -body {
    list [near [mismatch::multiplier nfet_01v8 2.0 0.5] [expr {1.12 * 1.0875 * 1.055}]] \
         [near [mismatch::multiplier nfet_01v8 8.4 0.48] \
             [expr {(0.064 / 0.48 + 0.992) * (0.245 / 8.4 + 0.965) * (0.056 / 4.032 + 0.999)}]]
} -result {1 1}

test kit-avt {the pair coefficient is root 2 times the device's, scaled} -body {
    near [mismatch::kit_avt nfet_01v8 2.0 0.5] [expr {sqrt(2) * 3.356 * 1.12 * 1.0875 * 1.055}]
} -result 1

test kit-size {the kit sizing meets the target and one grid step less does not} -body {
    set size [mismatch::size -device nfet_01v8 -sigma 1.0 -overdrive 0.2 -length 0.48 -fingers 4]
    set w [dict get $size w]
    set narrower [format %.3f [expr {$w - 0.005}]]
    list [expr {[mismatch::sigma -device nfet_01v8 -overdrive 0.2 -width $w -length 0.48 -fingers 4] <= 1.0}] \
         [expr {[mismatch::sigma -device nfet_01v8 -overdrive 0.2 -width $narrower -length 0.48 -fingers 4] > 1.0}] \
         [near [dict get $size avt] [mismatch::kit_avt nfet_01v8 $w 0.48]]
} -result {1 1 1}

# ---------------------------------------------------------------- fitted table

test table-generator {the fitted table names its generator first} -body {
    set f [open [file join $root lib mismatch avt_nfet_01v8.tcl]]
    set first [gets $f]
    close $f
    string match "# generated by benches/characterise/avt.tcl (*)*" $first
} -result 1

test table-kit {every fitted row lies within 3 standard errors of the kit} -body {
    set far {}
    foreach row [split [string trim $mismatch::fitted] \n] {
        lassign $row w l fingers samples seed sigma avt error kit
        if {abs($avt - [mismatch::kit_avt nfet_01v8 $w $l]) > 3 * $error} {lappend far "$w x $l"}
    }
    set far
} -result {}

test table-lookup {the fitted coefficient of a drawn finger, none for others} -body {
    list [mismatch::fitted 8.4 0.48] [refused {mismatch::fitted 8.4 0.5}] \
         [refused {mismatch::fitted 8.4 0.48um}]
} -match glob -result {5.* {mismatch::fitted: no fitted row at 8.4 x 0.5 um} {*'0.48um' is not a number}}

# ---------------------------------------------------------------- bench figures

test figures-pairs {gate differences in pair order} -body {
    lmap v [avt::differences [case avt_two_pairs] 2] {format %.3f $v}
} -result {2.000 -4.000}

test figures-count {fewer pairs than asked fail} -body {
    refused {avt::differences [case avt_two_pairs] 3}
} -result {avt: 4 gate voltages for 3 pairs}

test figures-missing {a missing gate fails} -body {
    refused {avt::differences [case avt_missing_gate] 2}
} -result {avt: 3 gate voltages for 2 pairs}

test figures-garbled {a gate that is not a number fails} -body {
    refused {avt::differences [case avt_garbled_gate] 2}
} -result {avt: gate g2b = 'nan' is not a number}

test figures-error {an ngspice error fails} -body {
    refused {avt::differences [case avt_error] 2}
} -result {avt: ngspice reported 'Error: no such vector g2a'}

test spread-order {the spread does not depend on order} -body {
    list [avt::spread {1 3}] [avt::spread {3 1}] [refused {avt::spread 2}]
} -result {1.4142135623730951 1.4142135623730951 {avt: a spread needs at least 2 values, got 1}}

test deck-limits {a deck just past a limit is refused} -body {
    list [refused {avt::deck $avt::work x 0.415 0.48 4 40 1}] \
         [refused {avt::deck $avt::work x 8.4 0.48 4 1 1}] \
         [refused {avt::deck $avt::work x 8.4 0.48 4 40 0}]
} -match glob -result {{*finger width 0.415 um is outside*} {*sample count '1'*} {*seed '0'*}}

# ---------------------------------------------------------------- Monte Carlo

# A fresh 40-sample run of the quad's fingers with its own seed.  The spread
# of 40 samples is about 11 % (one standard error), and a coefficient off
# by a factor of 2 misses by 50 % or more.
test monte-carlo-quad {the prediction against 40 pairs of 4 x 8.4 x 0.48 um} -body {
    set measured [avt::measure 8.4 0.48 4 40 97]
    set predicted [mismatch::sigma -device nfet_01v8 -overdrive 0.2 -width 8.4 -length 0.48 -fingers 4]
    set ratio [expr {[dict get $measured sigma] / $predicted}]
    if {$ratio > 0.65 && $ratio < 1.35} {return inside}
    format "measured %.3f mV against %.3f mV" [dict get $measured sigma] $predicted
} -result inside

cleanupTests
