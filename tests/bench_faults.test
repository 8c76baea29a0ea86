# ------------------------------------------------------------------------
# bench_faults.test                 verdicts of tools/bench_faults.tcl
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root $::testRoot
source [file join $root tools bench_faults.tcl]

# a test file's output with the named cases failed
proc output {passed names {summary {}}} {
    set lines {}
    foreach name $names {
        lappend lines "==== $name some description FAILED" "---- Result was:" "1" "==== $name FAILED"
    }
    if {$summary eq ""} {
        set summary "$passed passed, [llength $names] failed"
    }
    join [concat $lines [list "   flash_bench.test took 1.0 s" $summary]] \n
}

# ---------------------------------------------------------------- verdicts

test alone {the named case failing alone is no problem} -body {
    bench_faults::verdict [output 13 confirm-never] confirm-never
} -result {}

test named-passes {the named case passing is a problem} -body {
    bench_faults::verdict [output 14 {}] confirm-never
} -result {{confirm-never passed}}

test other-fails {a second case failing is a problem, in either order} -body {
    list [bench_faults::verdict [output 12 {confirm-never confirm-sense}] confirm-never] \
         [bench_faults::verdict [output 12 {confirm-sense confirm-never}] confirm-never]
} -result {{{confirm-sense failed too}} {{confirm-sense failed too}}}

test wrong-case {another case failing alone is two problems} -body {
    bench_faults::verdict [output 13 confirm-sense] confirm-never
} -result {{confirm-never passed} {confirm-sense failed too}}

test count-off {a failure count that the names do not match is a problem} -body {
    bench_faults::verdict [output 12 confirm-never "12 passed, 2 failed"] confirm-never
} -result {{2 failed by the count, 1 by name}}

test no-summary {output without its summary line is a problem} -body {
    bench_faults::verdict [join [lrange [split [output 13 confirm-never] \n] 0 end-1] \n] confirm-never
} -result {{no 'N passed, N failed' line in the output}}

test garbled-summary {a garbled summary line is a problem} -body {
    bench_faults::verdict [output 13 confirm-never "13 passed, one failed"] confirm-never
} -result {{no 'N passed, N failed' line in the output}}

test file-error {an error in the test file is a problem} -body {
    bench_faults::verdict "error in flash_bench.test: no such file\n[output 0 confirm-never]" confirm-never
} -result {{error in flash_bench.test: no such file}}

test none-ran {a summary of no case at all is a problem} -body {
    bench_faults::verdict "0 passed, 0 failed" confirm-never
} -result {{confirm-never passed} {no case ran}}

test empty {empty output is a problem} -body {
    bench_faults::verdict "" confirm-never
} -result {{no 'N passed, N failed' line in the output}}

# ---------------------------------------------------------------- patches

test named-one {a patch names its case once or more} -body {
    bench_faults::named_case "deliberate test bug\n\nconfirm-never must fail.\nconfirm-never must fail"
} -result confirm-never

test named-none {a patch naming no case is refused} -body {
    bench_faults::named_case "deliberate test bug\n\nsomething must fail."
} -returnCodes error -result {names 0 cases that must fail, not one}

test named-two {a patch naming two cases is refused} -body {
    bench_faults::named_case "confirm-never must fail, and confirm-sense must fail"
} -returnCodes error -result {names 2 cases that must fail, not one}

test main-unnamed {a run with a patch naming no case fails} -body {
    set patch [file join $root build test bench_faults unnamed.patch]
    file mkdir [file dirname $patch]
    set channel [open $patch w]
    puts $channel "deliberate test bug"
    close $channel
    bench_faults::main $root [list $patch]
} -match regexp -result {^1$} \
  -output {^== unnamed: FAIL, \? must fail alone \(\d+ s\)\n   names 0 cases that must fail, not one\n$}

test main-unknown {a run with a patch naming a case the bench lacks fails} -body {
    set patch [file join $root build test bench_faults unknown.patch]
    set channel [open $patch w]
    puts $channel "deliberate test bug\n\nconfirm-nothing must fail.\n"
    puts $channel "--- /dev/null\n+++ b/unknown_case.txt\n@@ -0,0 +1 @@\n+unknown case"
    close $channel
    bench_faults::main $root [list $patch]
} -match regexp -result {^1$} \
  -output {^== unknown: FAIL, \? must fail alone \(\d+ s\)\n   no case confirm-nothing in tests/flash_bench.test\n$}

cleanupTests
