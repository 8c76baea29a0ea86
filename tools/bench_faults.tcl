# ------------------------------------------------------------------------
# bench_faults.tcl                  flash bench cases on patched copies
# ------------------------------------------------------------------------

namespace eval bench_faults {}

# the one case a patch names in its "NAME must fail" line
proc bench_faults::named_case {text} {
    set names [lsort -unique [regexp -all -inline -line {\m[a-z]+(?:-[a-z]+)+(?= must fail)} $text]]
    if {[llength $names] != 1} {
        error "names [llength $names] cases that must fail, not one"
    }
    return [lindex $names 0]
}

# Problems of one copy's test output, none when the named case alone
# failed.  A missing summary or an error in a file is a problem too.
proc bench_faults::verdict {output case} {
    set problems {}
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]} {
        return [list "no 'N passed, N failed' line in the output"]
    }
    foreach line [regexp -all -inline -line {^error in .*$} $output] {
        lappend problems $line
    }
    set names [lsort -unique [lmap {line name} \
        [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {set name}]]
    if {$case ni $names} {
        lappend problems "$case passed"
    }
    foreach name $names {
        if {$name ne $case} {
            lappend problems "$name failed too"
        }
    }
    if {$failed != [llength $names]} {
        lappend problems "$failed failed by the count, [llength $names] by name"
    }
    if {$passed + $failed == 0} {
        lappend problems "no case ran"
    }
    return $problems
}

# a copy of the tracked files and the built netlists, patched
proc bench_faults::copy {root patch folder} {
    file delete -force $folder
    file mkdir [file join $folder build]
    foreach name [split [string trimright [exec git -C $root ls-files -z] \0] \0] {
        file mkdir [file dirname [file join $folder $name]]
        file copy -force [file join $root $name] [file join $folder $name]
    }
    file copy [file join $root build spice] [file join $folder build spice]
    exec patch -s -p1 -d $folder < $patch
}

proc bench_faults::main {root patches} {
    set status 0
    foreach patch $patches {
        set name [file rootname [file tail $patch]]
        set start [clock seconds]
        if {[catch {
            set case [named_case [read [set channel [open $patch]]][close $channel]]
            set folder [file join $root build bench_faults $name]
            copy $root $patch $folder
            if {![regexp -line "^test $case " [read [set channel [open [file join $folder tests flash_bench.test]]]][close $channel]]} {
                error "no case $case in tests/flash_bench.test"
            }
            catch {exec tclsh [file join $folder tests all.tcl] [file join $folder tests flash_bench.test] 2>@1} output
            set channel [open [file join $folder bench.log] w]
            puts $channel $output
            close $channel
            set problems [verdict $output $case]
        } message]} {
            set problems [list $message]
            set case ?
        }
        set took "[expr {[clock seconds] - $start}] s"
        if {[llength $problems]} {
            puts "== $name: FAIL, $case must fail alone ($took)"
            foreach problem $problems {
                puts "   $problem"
            }
            set status 1
        } else {
            regexp -line {^\d+ passed, \d+ failed$} $output summary
            puts "== $name: $case failed alone, $summary ($took)"
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts "usage: tclsh tools/bench_faults.tcl PATCH ..."
        exit 2
    }
    exit [bench_faults::main [pwd] $argv]
}
