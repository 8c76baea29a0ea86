# ------------------------------------------------------------------------
# build_layout.tcl                  Magic driver writing one cell's GDS
# ------------------------------------------------------------------------

# run from the project root as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/.../sky130A.magicrc tools/build_layout.tcl
# with CELL naming the cell; writes build/gds/CELL.gds

set root [pwd]
lappend auto_path [file join $root lib]

proc fail {message} {
    puts stderr "build_layout: $message"
    exit 1
}

# a test cell's guard ring around its primitive, and a pin on every
# terminal and on the ring's bottom side
proc ring_and_pins {primitive params} {
    set bulk [lindex [dict get $params ports] end]
    set margin [dict get $params margin]
    lassign [dict get $primitive bbox] x1 y1 x2 y2
    set ring [tiles::guard_ring -kind [dict get $params ring] -net $bulk -box [list \
        [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]]
    dict for {name term} [dict get $primitive terminals] {
        tiles::pin -name $name -layer [dict get $term layer] -box [dict get $term box]
    }
    set t [dict get $ring terminals bottom]
    tiles::pin -name $bulk -layer [dict get $t layer] -box [dict get $t box]
}

if {[catch {
    package require tiles
    package require cellgen
    set cell $env(CELL)
    set params [cellgen::params $cell]
    set script [file join $root cells $cell layout.tcl]
    if {![file readable $script]} {error "no layout script $script"}

    drc off
    cellname rename (UNNAMED) $cell
    source $script

    # Magic's own count, as a first look; sign-off runs the full decks
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "build_layout: $cell Magic DRC count $count"

    file mkdir [file join $root build gds]
    gds write [file join $root build gds $cell.gds]
} message]} {
    fail "$message"
}
quit -noprompt
