# ------------------------------------------------------------------------
# drc_variants.tcl                  Magic full DRC over primitive variants
# ------------------------------------------------------------------------

# run from the project root under Magic; prints one line a variant
lappend auto_path [file join [pwd] lib]
package require tiles

# ring kind around the variant (none for the rings themselves), script
set variants {
    mos_odd      p    {tiles::mos -device nfet_01v8 -w 0.42 -l 0.15 -fingers 3}
    mos_pfet     n    {tiles::mos -device pfet_01v8 -w 1 -l 0.15 -fingers 2 -dummies 0}
    pair_min     p    {tiles::pair -device nfet_01v8 -w 0.42 -l 0.15}
    pair_widths  p    {tiles::pair -device nfet_01v8 -w {1 0.75} -l 0.15 -pattern AABB}
    pair_long    n    {tiles::pair -device pfet_01v8 -w 3 -l 2 -fingers 8 -pattern ABAB -dummies 3}
    quad_preamp  p    {tiles::quad -device nfet_01v8 -w {4 4 4 4} -l 1 -fingers 4}
    quad_skew    p    {tiles::quad -device nfet_01v8 -w {3 4 4 4} -l 1 -fingers 4}
    quad_small   p    {tiles::quad -device nfet_01v8 -w 1 -l 0.5 -fingers 2 -pattern ABCD}
    quad_short   p    {tiles::quad -device nfet_01v8 -w 0.42 -l 0.15 -fingers 2 -pattern ABCD}
    ring_p       none {tiles::guard_ring -kind p -net VSS -box {0 0 3 2}}
    ring_n_wide  none {tiles::guard_ring -kind n -net VDD -box {0 0 5 0.3} -width 0.5}
    stack        none {tiles::via_stack -from poly -to m3 -box {0 0 0.5 0.5}}
}

drc style drc(full)
set n 0
foreach {name ring script} $variants {
    incr n
    load variant$n -silent
    drc off
    set result [eval $script]
    if {$ring ne "none"} {
        lassign [dict get $result bbox] x1 y1 x2 y2
        tiles::guard_ring -kind $ring -net [expr {$ring eq "p" ? "VSS" : "VDD"}] \
            -box [list [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]]
    }
    drc on
    select top cell
    drc check
    drc catchup
    puts "variant $name [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "    $why ([llength $boxes])"
    }
}
quit -noprompt
