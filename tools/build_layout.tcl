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

# a pin on every terminal of a primitive
proc pin_terminals {primitive} {
    dict for {name term} [dict get $primitive terminals] {
        tiles::pin -name $name -layer [dict get $term layer] -box [dict get $term box]
    }
}

# a test cell's guard ring, margin clear of its primitive
proc ring_around {primitive params} {
    tiles::guard_ring -kind [dict get $params ring] -net [lindex [dict get $params ports] end] \
        -box [tiles::grow_um [dict get $primitive bbox] [dict get $params margin]]
}

# pins on the terminals, the ring, and the bulk pin on its bottom side
proc ring_and_pins {primitive params} {
    pin_terminals $primitive
    set ring [ring_around $primitive $params]
    set t [dict get $ring terminals bottom]
    tiles::pin -name [lindex [dict get $params ports] end] -layer [dict get $t layer] -box [dict get $t box]
    return $ring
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

    # GDS first: the full DRC style loads a CIF style of its own, and a GDS
    # written after it lacks the resistor implant (RPM)
    file mkdir [file join $root build gds]
    gds write [file join $root build gds $cell.gds]

    # Magic's own count, as a first look; sign-off runs the full decks
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "build_layout: $cell Magic DRC count $count"
} message]} {
    fail "$message"
}
quit -noprompt
