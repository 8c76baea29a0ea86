# ------------------------------------------------------------------------
# layout.tcl                        ladder test cell in its guard ring
# ------------------------------------------------------------------------

set ladder [tiles::ladder -width [dict get $params width] -length [dict get $params length] \
    -units [dict get $params units] -dummies [dict get $params dummies] \
    -nets [lrange [dict get $params ports] 0 end-1]]

ring_and_pins $ladder $params
