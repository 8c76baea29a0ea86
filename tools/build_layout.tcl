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
