# ------------------------------------------------------------------------
# runner.test                       all.tcl's job count and named files
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root $::testRoot

# all.tcl in a child tclsh with TEST_JOBS set or unset; its exit status
# and the lines that matter
proc runner {jobs args} {
    set command [list env -u TEST_JOBS]
    if {$jobs ne ""} {lappend command TEST_JOBS=$jobs}
    lappend command [info nameofexecutable] [file join $::root tests all.tcl] {*}$args
    set status [catch {exec {*}$command 2>@1} output]
    list $status [lsearch -all -inline -regexp [split $output \n] {passed|TEST_JOBS|error}]
}

set one [file join $root tests cases runner_one.test]

test jobs-one {one run at a time is the least} -body {
    runner 1 $one
} -result {0 {{1 passed, 0 failed}}}

test jobs-zero {no run at a time is refused} -body {
    runner 0 $one
} -result {1 {{TEST_JOBS must be a whole number of runs, not '0'}}}

test jobs-garbled {a job count that is not a number is refused} -body {
    runner 2x $one
} -result {1 {{TEST_JOBS must be a whole number of runs, not '2x'}}}

test jobs-unset {without TEST_JOBS every core counts} -body {
    runner "" $one
} -result {0 {{1 passed, 0 failed}}}

test files-missing {a named file that does not exist fails the run} -body {
    lindex [runner 1 [file join $root tests cases no_such.test]] 0
} -result 1

cleanupTests
