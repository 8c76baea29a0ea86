# ------------------------------------------------------------------------
# layout.tcl                        pair test cell in its guard ring
# ------------------------------------------------------------------------

lassign [dict get $params ports] da db ga gb s bulk
set pair [tiles::pair -device [dict get $params device] -w [dict get $params w] \
    -l [dict get $params l] -fingers [dict get $params fingers] \
    -pattern [dict get $params pattern] -dummies [dict get $params dummies] \
    -nets [list $da $db $ga $gb $s] -centroid required]

ring_and_pins $pair $params
