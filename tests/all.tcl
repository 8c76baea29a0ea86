# ------------------------------------------------------------------------
# all.tcl                           runs every own test file
# ------------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    set child [interp create]
    $child eval [list set argv {}]
    $child eval [list set ::testRoot [file dirname $here]]
    $child eval {
        package require tcltest
        proc ::tcltest::cleanupTestsHook {} {set ::counts [array get ::tcltest::numTests]}
    }
    if {[catch {$child eval [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        incr failed
    } else {
        set counts [$child eval {set ::counts}]
        incr passed [dict get $counts Passed]
        incr failed [dict get $counts Failed]
        incr skipped [dict get $counts Skipped]
        if {[dict get $counts Total] == 0} {
            puts "error in [file tail $file]: no test ran"
            incr failed
        }
    }
    interp delete $child
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
