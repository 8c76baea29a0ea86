# ------------------------------------------------------------------------
# layout.tcl                        mirror test cell in its guard ring
# ------------------------------------------------------------------------

lassign [dict get $params ports] iref iout bulk
set mirror [tiles::mirror -device [dict get $params device] -w [dict get $params w] \
    -l [dict get $params l] -ratio [dict get $params ratio] \
    -pattern [dict get $params pattern] -dummies [dict get $params dummies] \
    -nets [list $iref $iout $iref $bulk] -centroid required]

set ring [ring_and_pins $mirror $params]

# source column down to the ring's bottom side
lassign [dict get $mirror terminals $bulk box] x1 y1 x2 y2
set floor [lindex [dict get $ring terminals bottom box] 1]
tiles::wire -layer m3 -box [list $x1 $floor $x2 $y1]
tiles::via_stack -from m1 -to m3 -box [list $x1 $floor $x2 [expr {$floor + $x2 - $x1}]]
