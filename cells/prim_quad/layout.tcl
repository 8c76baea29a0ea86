# ------------------------------------------------------------------------
# layout.tcl                        quad test cell in its guard ring
# ------------------------------------------------------------------------

set quad [tiles::quad -device [dict get $params device] -w [dict get $params w] \
    -l [dict get $params l] -fingers [dict get $params fingers] \
    -pattern [dict get $params pattern] -dummies [dict get $params dummies] \
    -gates [dict get $params gates] -drains [dict get $params drains] \
    -sources [dict get $params sources]]

ring_and_pins $quad $params
