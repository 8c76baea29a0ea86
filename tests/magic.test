# ------------------------------------------------------------------------
# magic.test                        primitive variants under Magic's DRC
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose e

cd $::testRoot
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# one Magic run draws every variant in its ring and counts full-rule errors
set counts {}
set log ""
if {[catch {
    exec magic -dnull -noconsole -rcfile $magicrc tests/cases/drc_variants.tcl </dev/null 2>@1
} log]} {
    set log "magic failed: $log"
}
foreach {all name count} [regexp -all -inline -line {^variant (\w+) (\d+)$} $log] {
    dict set counts $name $count
}

foreach name {mos_odd mos_lone mos_lone_265 mos_lone_270 mos_pfet pair_min pair_widths pair_long quad_preamp
              quad_skew quad_small quad_short mirror_diode mirror_pfet mirror_odd
              mirror_user wire_m3 ladder_1 ladder_8 ladder_slice ladder_cell
              ladder_mid ladder_bare ladder_wide1 ladder_wide8 ring_p ring_n_wide
              stack channel route_right route_left route_order route_pair
              route_stack route_odd route_m3 route_track} {
    test drc-$name "full DRC of $name" -body {
        if {![dict exists $counts $name]} {
            return "not reported: [string range $log end-300 end]"
        }
        dict get $counts $name
    } -result 0
}

cleanupTests
