# ------------------------------------------------------------------------
# layout.tcl                        pair test cell in its guard ring
# ------------------------------------------------------------------------

lassign [dict get $params ports] da db ga gb s bulk
set pair [tiles::pair -device [dict get $params device] -w [dict get $params w] \
    -l [dict get $params l] -fingers [dict get $params fingers] \
    -pattern [dict get $params pattern] -dummies [dict get $params dummies] \
    -nets [list $da $db $ga $gb $s]]

# ring
set margin [dict get $params margin]
lassign [dict get $pair bbox] x1 y1 x2 y2
set ring [tiles::guard_ring -kind [dict get $params ring] -net $bulk -box [list \
    [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]]

# pins
dict for {name term} [dict get $pair terminals] {
    tiles::pin -name $name -layer [dict get $term layer] -box [dict get $term box]
}
set t [dict get $ring terminals bottom]
tiles::pin -name $bulk -layer [dict get $t layer] -box [dict get $t box]
