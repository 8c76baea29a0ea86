# ------------------------------------------------------------------------
# layout.tcl                        quad test cell in its guard ring
# ------------------------------------------------------------------------

set bulk [lindex [dict get $params ports] end]
set quad [tiles::quad -device [dict get $params device] -w [dict get $params w] \
    -l [dict get $params l] -fingers [dict get $params fingers] \
    -pattern [dict get $params pattern] -dummies [dict get $params dummies] \
    -gates [dict get $params gates] -drains [dict get $params drains] \
    -sources [dict get $params sources] -centroid required]
pin_terminals $quad

# p+ ring, with the bulk pin on its bottom side
set ring [tiles::guard_ring -kind [dict get $params ring] -net $bulk \
    -box [tiles::grow_um [dict get $quad bbox] [dict get $params margin]]]
tiles::pin -name $bulk -layer m1 -box [dict get $ring terminals bottom box]
