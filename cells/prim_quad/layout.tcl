# ------------------------------------------------------------------------
# layout.tcl                        quad test cell in its guard ring
# ------------------------------------------------------------------------

set quad [tiles::quad -device [dict get $params device] -w [dict get $params w] \
    -l [dict get $params l] -fingers [dict get $params fingers] \
    -pattern [dict get $params pattern] -dummies [dict get $params dummies] \
    -gates [dict get $params gates] -drains [dict get $params drains] \
    -sources [dict get $params sources]]

# ring
set bulk [lindex [dict get $params ports] end]
set margin [dict get $params margin]
lassign [dict get $quad bbox] x1 y1 x2 y2
set ring [tiles::guard_ring -kind [dict get $params ring] -net $bulk -box [list \
    [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]]

# pins
dict for {name term} [dict get $quad terminals] {
    tiles::pin -name $name -layer [dict get $term layer] -box [dict get $term box]
}
set t [dict get $ring terminals bottom]
tiles::pin -name $bulk -layer [dict get $t layer] -box [dict get $t box]
