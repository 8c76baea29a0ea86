# ------------------------------------------------------------------------
# all.tcl                           runs every own test file
# ------------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Runs at once in the benches' tests; TEST_JOBS leaves cores to a
# configuration that runs beside.
set jobs [exec nproc --all]
if {[info exists env(TEST_JOBS)]} {
    set jobs $env(TEST_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "TEST_JOBS must be a whole number of runs, not '$jobs'"
        exit 1
    }
}

# every test file, or those named
set files [lsort [glob -directory $here *.test]]
if {$argc} {
    set files [lmap name $argv {file normalize $name}]
}

foreach file $files {
    puts "== [file tail $file]"
    set start [clock milliseconds]
    set child [interp create]
    $child eval [list set argv {}]
    $child eval [list set ::testRoot [file dirname $here]]
    $child eval [list set ::testJobs $jobs]
    $child eval {
        package require tcltest
        proc ::tcltest::cleanupTestsHook {} {set ::counts [array get ::tcltest::numTests]}
    }
    if {[catch {$child eval [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        incr failed
    } elseif {![$child eval {info exists ::counts}]} {
        puts "error in [file tail $file]: it did not reach cleanupTests"
        incr failed
    } else {
        set counts [$child eval {set ::counts}]
        incr passed [dict get $counts Passed]
        incr failed [dict get $counts Failed]
        if {[dict get $counts Skipped]} {
            puts "error in [file tail $file]: [dict get $counts Skipped] tests did not run"
            incr failed [dict get $counts Skipped]
        }
        if {[dict get $counts Total] == 0} {
            puts "error in [file tail $file]: no test ran"
            incr failed
        }
    }
    interp delete $child
    puts "   [file tail $file] took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
