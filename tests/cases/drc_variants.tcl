# ------------------------------------------------------------------------
# drc_variants.tcl                  Magic full DRC over primitive variants
# ------------------------------------------------------------------------

# run from the project root under Magic; prints one line a variant
lappend auto_path [file join [pwd] lib]
package require tiles
source [file join [pwd] tests cases route_cases.tcl]

# ring kind around the variant (none for the rings themselves), its
# margin, script.  The ladders' rings sit at the poly.9 resistor space, the
# closest a cell may draw.
set variants {
    mos_odd      p    0.3  {tiles::mos -device nfet_01v8 -w 0.42 -l 0.15 -fingers 3}
    mos_lone     p    0.3  {tiles::mos -device nfet_01v8 -w 0.42 -l 0.15}
    mos_lone_265 p    0.3  {tiles::mos -device nfet_01v8 -w 0.42 -l 0.265 -dummies 0}
    mos_lone_270 p    0.3  {tiles::mos -device nfet_01v8 -w 0.42 -l 0.27 -dummies 0}
    mos_pfet     n    0.3  {tiles::mos -device pfet_01v8 -w 1 -l 0.15 -fingers 2 -dummies 0}
    pair_min     p    0.3  {tiles::pair -device nfet_01v8 -w 0.42 -l 0.15}
    pair_widths  p    0.3  {tiles::pair -device nfet_01v8 -w {1 0.75} -l 0.15 -pattern AABB}
    pair_long    n    0.3  {tiles::pair -device pfet_01v8 -w 3 -l 2 -fingers 8 -pattern ABAB -dummies 3}
    quad_preamp  p    0.3  {tiles::quad -device nfet_01v8 -w {4 4 4 4} -l 1 -fingers 4}
    quad_skew    p    0.3  {tiles::quad -device nfet_01v8 -w {3 4 4 4} -l 1 -fingers 4}
    quad_small   p    0.3  {tiles::quad -device nfet_01v8 -w 1 -l 0.5 -fingers 2 -pattern ABCD}
    quad_short   p    0.3  {tiles::quad -device nfet_01v8 -w 0.42 -l 0.15 -fingers 2 -pattern ABCD}
    mirror_diode p    0.3  {tiles::mirror -device nfet_01v8 -w 2 -l 1 -ratio 4 -nets {IREF IOUT IREF VSS}}
    mirror_pfet  n    0.3  {tiles::mirror -device pfet_01v8 -w 1 -l 0.5 -ratio 1 -dummies 2}
    mirror_odd   p    0.3  {tiles::mirror -device nfet_01v8 -w 0.42 -l 0.15 -ratio 3}
    mirror_user  n    0.3  {tiles::mirror -device pfet_01v8 -w 1 -l 0.15 -ratio 1 -pattern {ABBA BAAB}}
    wire_m3      none -    {tiles::wire -layer m3 -box {0 0 0.3 2}}
    ladder_1     p    0.48 {tiles::ladder -width 0.35 -length 0.51 -units 1 -nets {A B}}
    ladder_8     p    0.48 {tiles::ladder -width 0.35 -length 4 -units 8 -nets {T0 T1 T2 T3 T4 T5 T6 T7 T8}}
    ladder_slice p    0.48 {tiles::ladder -width 1.41 -length 3.135 -units 1 -nets {LADDER REFP}}
    ladder_cell  p    0.48 {tiles::ladder -width 1.41 -length 3.135 -units 8 -nets {T0 T1 T2 T3 T4 T5 T6 T7 T8}}
    ladder_mid   p    0.48 {tiles::ladder -width 0.69 -length 10 -units 3 -dummies 2 -nets {A B C D}}
    ladder_bare  p    0.48 {tiles::ladder -width 2.85 -length 1 -units 2 -dummies 0 -nets {A B C}}
    ladder_wide1 p    0.48 {tiles::ladder -width 5.73 -length 0.51 -units 1 -nets {A B}}
    ladder_wide8 p    0.48 {tiles::ladder -width 5.73 -length 3 -units 8 -nets {T0 T1 T2 T3 T4 T5 T6 T7 T8}}
    ring_p       none -    {tiles::guard_ring -kind p -net VSS -box {0 0 3 2}}
    ring_n_wide  none -    {tiles::guard_ring -kind n -net VDD -box {0 0 5 0.3} -width 0.5}
    stack        none -    {tiles::via_stack -from poly -to m3 -box {0 0 0.5 0.5}}
    channel      p    0.3  {channel_example}
    route_right  none -    {tiles::emit [m3_neighbour {500 -800 800 0}]}
    route_left   none -    {tiles::emit [m3_neighbour {-510 -800 -210 0}]}
    route_order  none -    {tiles::emit [close_pair {P Q}]}
    route_pair   none -    {tiles::emit [crossing_pair 1]}
    route_stack  none -    {tiles::emit [stacked_terminals]}
    route_odd    none -    {tiles::emit [odd_heights]}
    route_m3     none -    {tiles::emit [m3_pair 630]}
    route_track  none -    {tiles::emit [partner_track]}
}

# two rows below a channel and one above, a pin each side, a drop to a
# strap and a mirror pair about x = 0
proc channel_example {} {
    set lower [tiles::plan_new]
    set upper [tiles::plan_new]
    set connect {}
    set a [tiles::plan_place [tiles::plan_mos -device nfet_01v8 -w 1 -l 0.15 -nets {A G S}] {-6 0}]
    set b [tiles::plan_place [tiles::plan_flip [tiles::plan_mos -device nfet_01v8 -w 1 -l 0.15 -nets {B H S}]] \
        [list [expr {-[lindex [dict get $a bbox] 2] / 1000.0}] 0]]
    set strap [tiles::plan_wire -layer m1 -box {-7 -1 7 -0.71}]
    tiles::plan_merge lower -shapes $strap
    foreach p [list $a $b] {
        tiles::plan_merge lower -shapes $p
        dict for {name t} [dict get $p terminals] {
            set c [dict create net $name tier lower layer [dict get $t layer] box [dict get $t box]]
            if {$name eq "S"} {
                dict set c reach drop
                dict set c to [tiles::box_nm {-7 -1 7 -0.71}]
            } else {
                dict set c pair [dict get {A d G g B d H g} $name]
            }
            lappend connect $c
        }
    }
    set c [tiles::plan_place [tiles::plan_mos -device nfet_01v8 -w 1 -l 0.15 -nets {A H VSS}] {-1 0}]
    tiles::plan_merge upper -shapes $c
    dict for {name t} [dict get $c terminals] {
        lappend connect [dict create net $name tier upper layer [dict get $t layer] box [dict get $t box]]
    }
    tiles::plan_bbox lower
    tiles::plan_bbox upper
    tiles::emit [tiles::plan_channel -lower $lower -upper $upper -connect $connect -axis 0 \
        -pins {G left H right}]
}

drc style drc(full)
set n 0
foreach {name ring margin script} $variants {
    incr n
    load variant$n -silent
    drc off
    set result [eval $script]
    if {$ring ne "none"} {
        tiles::guard_ring -kind $ring -net [expr {$ring eq "p" ? "VSS" : "VDD"}] \
            -box [tiles::grow_um [dict get $result bbox] $margin]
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
