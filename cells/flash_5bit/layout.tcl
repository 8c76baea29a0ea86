# ------------------------------------------------------------------------
# layout.tcl                        folded 5-bit flash tile
# ------------------------------------------------------------------------

# Sixteen rows of slices in two columns about a spine.  The left column
# holds slices 1 to 16 and the right column, mirrored, slices 31 to 17,
# so that each row's two slices meet the spine with their reference
# pins.  Every tile-level coordinate below is in nm, in the frame of the
# left column's slices; the right column is its mirror image about the
# spine's middle.

set flash $params
set slice_name [dict get $flash slice]
set params [cellgen::params $slice_name]
load $slice_name
source [file join $root cells $slice_name layout.tcl]
set slice_plan $slice
set params $flash
load $cell

set slices [dict get $params slices]
set rows   [expr {($slices + 1) / 2}]

# ---------------------------------------------------------------- frame

lassign [dict get $slice_plan bbox] sx1 sy1 sx2 sy2
set spine  4000
set mirror [expr {2 * $sx2 + $spine}]
set centre [expr {$mirror / 2}]
set pitch  [expr {$sy2 - $sy1 + 2100}]

# a slice pin's box, from the slice's own labels
proc pin_of {name layer} {
    foreach l [dict get $::slice_plan labels] {
        lassign $l text lay box
        if {$text ne $name || $lay ne $layer} continue
        return $box
    }
    error "flash layout: the slice has no $name pin on $layer"
}

proc row_y {r} {expr {($r - 1) * $::pitch}}
proc lift {box dy} {tiles::move $box 0 $dy}

# Shapes go into one plan, mirrored about the spine while side is R.
set tile [tiles::plan_new]
set side L

proc mirrored_box {box} {
    lassign $box x1 y1 x2 y2
    list [expr {$::mirror - $x2}] $y1 [expr {$::mirror - $x1}] $y2
}

proc placed {box} {
    expr {$::side eq "R" ? [mirrored_box $box] : $box}
}

proc draw_wire {layer box {net ""}} {
    tiles::plan_merge ::tile -all [tiles::plan_wire -layer $layer \
        -box [tiles::box_um [placed $box]] -net $net]
}

proc draw_stack {from to box} {
    tiles::plan_merge ::tile -all [tiles::plan_via_stack -from $from -to $to \
        -box [tiles::box_um [placed $box]]]
}

proc draw_pin {name layer box} {
    tiles::plan_merge ::tile -all [tiles::plan_pin -name $name -layer $layer \
        -box [tiles::box_um [placed $box]]]
}

proc name_net {name layer box} {
    dict lappend ::tile labels [list $name $layer [placed $box]]
}

proc draw_plan {p} {
    if {$::side eq "R"} {
        set p [tiles::plan_boxes $p [list apply {{box} {mirrored_box $box}}]]
    }
    tiles::plan_merge ::tile -all $p
    return $p
}

# the number of the slice in row r of the current side
proc slice_at {r} {
    expr {$::side eq "L" ? $r : $::slices + 1 - $r}
}

proc rows_of {s} {
    expr {$s eq "L" ? $::rows : $::rows - 1}
}

# ---------------------------------------------------------------- slices

for {set r 1} {$r <= $rows} {incr r} {
    set y [tiles::um [row_y $r]]
    box values 0 0 0 0
    getcell $slice_name child 0 0 parent 0um ${y}um
    identify X$r
    if {$r < $rows} {
        set k [expr {$slices + 1 - $r}]
        getcell $slice_name h child 0 0 parent [tiles::um $mirror]um ${y}um
        identify X$k
    }
}

# ---------------------------------------------------------------- columns

# Each column carries, over its slices on m4, the input pair between VSS
# shields and the bias line; beside its outer edge, on m3, the clock, the
# supplies and its thermometer outputs up to the top edge.
set inp [pin_of INP m3]
set inn [pin_of INN m3]
set vbn [pin_of VBN m3]
set ladder [pin_of LADDER m3]
set refp_top [pin_of REFP m3]

set inp_trunk  {-1510 0 -1110 0}
set inn_trunk  {1110 0 1510 0}
set shields    {{-3330 0 -1910 0} {-710 0 710 0} {1910 0 3330 0}}
set vbn_trunk  [list [expr {([lindex $vbn 0] + [lindex $vbn 2]) / 2 - 200}] 0 \
                     [expr {([lindex $vbn 0] + [lindex $vbn 2]) / 2 + 200}] 0]

set edge [expr {$sx1 - 140}]
set clock_trunk [list [expr {$edge - 1000}] 0 [expr {$edge - 600}] 0]
set vss_trunk   [list [expr {$edge - 3000}] 0 [expr {$edge - 1400}] 0]
set vdd_trunk   [list [expr {$edge - 5000}] 0 [expr {$edge - 3400}] 0]
proc output_track {r} {
    set x2 [expr {[lindex $::vdd_trunk 0] - 400 - ($::rows - $r) * 700}]
    list [expr {$x2 - 400}] 0 $x2 0
}

set bottom -44000
set top    [expr {[row_y $rows] + $sy2 + 1000}]

# a trunk's x extent over the given y span
proc span {trunk y1 y2} {
    lassign $trunk x1 - x2 -
    list $x1 $y1 $x2 $y2
}

# the m5 supply straps of a row
proc straps {r} {
    set y [row_y $r]
    list VSS [list [expr {$y - 11000}] [expr {$y - 9000}]] \
         VDD [list [expr {$y + 9000}] [expr {$y + 11000}]]
}

# ---------------------------------------------------------------- buses

# Lines across the bottom of the tile, on m2, from top to bottom.  The
# input pair lies between VSS lines as up the columns.
set bus {}
foreach {name y} {
    S1 -23400  INP -24400  S2 -25400  INN -26400  S3 -27400
    VBN -28400 CLK -29400  VDD -30400 CLKB -31400 CLKO -32400
} {
    dict set bus $name [list [expr {$y - 200}] [expr {$y + 200}]]
}
proc line {name x1 x2} {
    lassign [dict get $::bus $name] y1 y2
    list $x1 $y1 $x2 $y2
}

# a stack from m2 up to a trunk where it meets a bus line
proc land {trunk name to} {
    lassign $trunk x1 - x2 -
    lassign [dict get $::bus $name] y1 y2
    draw_stack m2 $to [list $x1 $y1 $x2 $y2]
    if {$to eq "m4"} {draw_wire m3 [list $x1 $y1 $x2 [expr {$y2 + 300}]]}
}

foreach side {L R} {
    set n [rows_of $side]
    set last [row_y $n]

    # input pair and shields, each row's pins jogged onto the trunks in
    # the gap below it
    for {set r 1} {$r <= $n} {incr r} {
        set y [row_y $r]
        lassign $inp x1 y1 x2 -
        draw_wire m3 [list $x1 [expr {$y + $sy1 - 1520}] $x2 [expr {$y + $y1}]]
        draw_wire m3 [list $x1 [expr {$y + $sy1 - 1520}] [lindex $inp_trunk 2] [expr {$y + $sy1 - 1120}]]
        draw_stack m3 m4 [span $inp_trunk [expr {$y + $sy1 - 1520}] [expr {$y + $sy1 - 1120}]]
        lassign $inn x1 y1 x2 -
        draw_wire m3 [list $x1 [expr {$y + $sy1 - 770}] $x2 [expr {$y + $y1}]]
        draw_wire m3 [list $x1 [expr {$y + $sy1 - 770}] [lindex $inn_trunk 2] [expr {$y + $sy1 - 370}]]
        draw_stack m3 m4 [span $inn_trunk [expr {$y + $sy1 - 770}] [expr {$y + $sy1 - 370}]]
        lassign $vbn x1 y1 x2 -
        draw_wire m3 [list $x1 [expr {$y + $sy1 - 1320}] $x2 [expr {$y + $y1}]]
        draw_stack m3 m4 [span $vbn_trunk [expr {$y + $sy1 - 1320}] [expr {$y + $sy1 - 920}]]
    }
    lassign [dict get $bus INP] y1 -
    draw_wire m4 [span $inp_trunk $y1 [expr {$last + $sy1 - 1120}]]
    land $inp_trunk INP m4
    lassign [dict get $bus INN] y1 -
    draw_wire m4 [span $inn_trunk $y1 [expr {$last + $sy1 - 370}]]
    land $inn_trunk INN m4
    lassign [dict get $bus VBN] y1 -
    draw_wire m4 [span $vbn_trunk $y1 [expr {$last + $sy1 - 920}]]
    land $vbn_trunk VBN m4
    lassign [dict get $bus S1] y1 -
    foreach s $shields {
        draw_wire m4 [span $s $y1 [expr {$last + $sy2}]]
        land $s S1 m4
    }

    # the ladder from row to row: REFP at one slice's top to LADDER at
    # the bottom of the slice above
    for {set r 1} {$r < $n} {incr r} {
        set y [row_y [expr {$r + 1}]]
        set jog [list [expr {$y + $sy1 - 1120}] [expr {$y + $sy1 - 720}]]
        lassign $refp_top x1 - x2 y2
        draw_wire m3 [list $x1 [expr {$y - $pitch + $y2}] $x2 [lindex $jog 1]]
        lassign $ladder a1 b1 a2 -
        draw_wire m3 [list $a1 [lindex $jog 0] $a2 [expr {$y + $b1}]]
        draw_wire m3 [list $a1 [lindex $jog 0] $x2 [lindex $jog 1]]
    }

    # the clock, supplies and outputs beside the column
    for {set r 1} {$r <= $n} {incr r} {
        set y [row_y $r]
        foreach {name trunk} [list CLK $clock_trunk VSS $vss_trunk VDD $vdd_trunk OUT [output_track $r]] {
            lassign [pin_of $name m2] - y1 x2 y2
            set x1 [lindex $trunk 0]
            draw_wire m2 [list $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]]
            set middle [expr {$y + ($y1 + $y2) / 2}]
            draw_stack m2 m3 [span $trunk [expr {$middle - 200}] [expr {$middle + 200}]]
        }
        set k [slice_at $r]
        lassign [pin_of OUT m2] - y1 - -
        draw_wire m3 [span [output_track $r] [expr {$y + $y1 - 130}] $top]
        draw_pin T$k m3 [span [output_track $r] [expr {$top - 500}] $top]
        lassign [dict get [straps $r] VSS] b1 b2
        foreach s $shields {draw_stack m4 m5 [span $s $b1 $b2]}
    }
    for {set r 1} {$r <= $rows} {incr r} {
        foreach {net band} [straps $r] {
            lassign $band b1 b2
            set trunk [expr {$net eq "VSS" ? $vss_trunk : $vdd_trunk}]
            draw_stack m3 m5 [span $trunk $b1 $b2]
        }
    }
    lassign [pin_of CLK m2] - y1 - y2
    lassign [dict get $bus CLKO] b1 -
    draw_wire m3 [span $clock_trunk $b1 [expr {$last + ($y1 + $y2) / 2 + 200}]]
    draw_wire m3 [span $vss_trunk $bottom $top]
    draw_wire m3 [span $vdd_trunk $bottom $top]
}

# m5 straps across the whole tile
set left [lindex $vdd_trunk 0]
for {set r 1} {$r <= $rows} {incr r} {
    foreach {net band} [straps $r] {
        lassign $band b1 b2
        draw_wire m5 [list $left $b1 [expr {$mirror - $left}] $b2] $net
    }
}

# ---------------------------------------------------------------- spine

# In row r the left slice's REFP is tap r and meets the right slice's
# REFN on m2 through one via column (path A); the left REFN, tap
# 32 - r, climbs to m4, crosses path A and comes down onto the right
# REFP (path B).
set side L
set refp [pin_of REFP m2]
set refn [pin_of REFN m2]
set xa [list [expr {$centre - 200}] [expr {$centre + 200}]]
set xb [list [expr {$sx2 + 480}] [expr {$sx2 + 880}]]
set xc [list [expr {$mirror - $sx2 - 880}] [expr {$mirror - $sx2 - 480}]]
lassign $refp - p1 - p2
lassign $refn - n1 - n2
set far [expr {$mirror - $sx2}]
for {set r 1} {$r <= $rows} {incr r} {
    set y [row_y $r]
    set pa [expr {$y + $p1}]
    set pb [expr {$y + $p2}]
    set na [expr {$y + $n1}]
    set nb [expr {$y + $n2}]
    set low  [list [expr {$na - 130}] [expr {$na + 270}]]
    set high [list [expr {$pb - 270}] [expr {$pb + 130}]]
    set column [list [lindex $xa 0] [lindex $low 0] [lindex $xa 1] [lindex $high 1]]
    draw_wire m2 [list $sx2 $pa [lindex $xa 1] $pb]
    draw_stack m2 m3 $column
    name_net TAP$r m3 $column
    if {$r < $rows} {
        draw_wire m2 [list [lindex $xa 0] $na $far $nb]
        draw_wire m2 [list $sx2 $na [lindex $xb 1] $nb]
        set foot [list [lindex $xb 0] [lindex $low 0] [lindex $xb 1] [lindex $low 1]]
        set head [list [lindex $xb 0] [lindex $high 0] [lindex $xb 1] [lindex $high 1]]
        draw_stack m2 m3 $foot
        draw_wire m3 [list [lindex $xb 0] [lindex $low 0] [lindex $xb 1] [lindex $high 1]]
        draw_stack m3 m4 $head
        name_net TAP[expr {$slices + 1 - $r}] m3 $foot
        draw_wire m4 [list [lindex $xb 0] [lindex $high 0] [lindex $xc 1] [lindex $high 1]]
        draw_stack m2 m4 [list [lindex $xc 0] [lindex $high 0] [lindex $xc 1] [lindex $high 1]]
        draw_wire m3 [list [lindex $xc 0] [lindex $high 0] [lindex $xc 1] [expr {[lindex $high 1] + 300}]]
        draw_wire m2 [list [lindex $xc 0] $pa $far $pb]
    } else {
        draw_wire m2 [list $sx2 $na [lindex $xa 1] $nb]
    }
}

# ---------------------------------------------------------------- end cell

# Ladder unit 17 with its dummy stripes, in the right column's top row:
# its lower end meets slice 17's REFP, its upper end tap 16 at the spine.
set unit [dict get [cellgen::params $slice_name] unit]
set y [row_y $rows]
set mid [expr {($slices + 1) / 2}]
lassign [mirrored_box $refp_top] c1 - c2 c4
set ox [expr {$c1 - 1000}]
set end [tiles::plan_ladder -width [dict get $unit width] -length [dict get $unit length] \
    -units 1 -nets [list TAP[expr {$mid + 1}] TAP$mid] \
    -origin [list [tiles::um $ox] [tiles::um [expr {$y - 18000}]]]]
draw_plan $end
lassign [dict get $end terminals TAP[expr {$mid + 1}] box] - e1 - e2
set cut [list [expr {$c1 - 15}] [expr {($e1 + $e2) / 2 - 300}] [expr {$c2 + 15}] [expr {($e1 + $e2) / 2 + 300}]]
draw_stack m1 m3 $cut
draw_wire m3 [list $c1 [expr {$y - $pitch + $c4}] $c2 [lindex $cut 3]]
lassign [dict get $end terminals TAP$mid box] t1 t2 t3 t4
set cut [list [expr {$t3 - 800}] [expr {($t2 + $t4) / 2 - 300}] [expr {$t3 - 400}] [expr {($t2 + $t4) / 2 + 300}]]
draw_stack m1 m3 $cut
set na [expr {$y + $n1}]
set nb [expr {$y + $n2}]
draw_wire m3 [list [lindex $cut 0] [lindex $cut 1] [lindex $cut 2] [expr {$na + 270}]]
draw_stack m2 m3 [list [lindex $cut 0] [expr {$na - 130}] [lindex $cut 2] [expr {$na + 270}]]
draw_wire m2 [list [lindex $xa 0] $na [lindex $cut 2] $nb]

# ---------------------------------------------------------------- bottom

# a kit transistor row of a size entry, its lower left corner at x, y
proc device {entry nets x y} {
    set p [tiles::plan_mos -device [dict get $entry device] -w [dict get $entry w] \
        -l [dict get $entry l] -fingers [dict get $entry fingers] -nets $nets \
        -origin [list [tiles::um $x] [tiles::um $y]]]
    dict set p roles [dict create D [lindex $nets 0] G [lindex $nets 1] S [lindex $nets 2]]
    return $p
}

# a row's terminals are named by their nets
proc terminal {p role} {dict get $p terminals [dict get $p roles $role] box}
proc net_of {p role} {dict get $p roles $role}

# 0.4 um landing pads on a row's terminals: the source's left end, the
# drain's left end, and beside the gate pad
proc pad_source {p} {
    lassign [terminal $p S] x1 y1 - y2
    list $x1 [expr {($y1 + $y2) / 2 - 200}] [expr {$x1 + 400}] [expr {($y1 + $y2) / 2 + 200}]
}
proc pad_drain {p} {
    lassign [terminal $p D] x1 y1 - y2
    list [expr {$x1 - 70}] [expr {($y1 + $y2) / 2 - 200}] [expr {$x1 + 330}] [expr {($y1 + $y2) / 2 + 200}]
}
proc pad_gate {p} {
    lassign [terminal $p G] x1 y1 - -
    list $x1 [expr {$y1 - 40}] [expr {$x1 + 370}] [expr {$y1 + 330}]
}

# a column from a pad up to a bus line
proc rise {pad from name} {
    lassign $pad x1 y1 x2 y2
    lassign [dict get $::bus $name] b1 b2
    draw_stack $from m3 $pad
    draw_wire m3 [list $x1 $y1 $x2 $b2]
    draw_stack m2 m3 [list $x1 $b1 $x2 $b2]
    return $x1
}

# a column from a source pad down to its ring's lower side
proc drop {pad ring} {
    lassign $pad x1 y1 x2 y2
    lassign [dict get $ring terminals bottom box] - r1 - r2
    set foot [list $x1 [expr {$r1 + 50}] $x2 [expr {$r2 - 50}]]
    draw_stack m1 m3 $foot
    draw_wire m3 [list $x1 [lindex $foot 1] $x2 $y2]
    draw_stack m2 m3 $pad
}

# A ring 0.5 um wide around plans, tied to a bus line from its upper
# left corner.
proc ring_of {kind net plans name} {
    set box [tiles::union [lmap p $plans {dict get $p bbox}]]
    set r [tiles::plan_guard_ring -kind $kind -net $net -width 0.5 \
        -box [tiles::box_um [tiles::grow $box 300]]]
    draw_plan $r
    lassign [dict get $r terminals top box] x1 t1 - t2
    set x [expr {$x1 + 100}]
    rise [list $x [expr {$t1 + 50}] [expr {$x + 400}] [expr {$t2 - 50}]] m1 $name
    return $r
}

set base -42000

# clock buffer of each column, its NMOS and PMOS in rings side by side
set slice_sizes [cellgen::params $slice_name]
foreach side {L R} {
    set clk  CLK$side
    set clkb CLK${side}B
    set x -58000
    set n1 [device [dict get $params buffer_n1] [list $clkb CLK VSS] $x $base]
    set n2 [device [dict get $params buffer_n2] [list $clk $clkb VSS] [expr {$x + 3500}] $base]
    set pr [ring_of p VSS [list $n1 $n2] S3]
    set x [expr {[lindex [dict get $pr bbox] 2] + 2500}]
    set p1 [device [dict get $params buffer_p1] [list $clkb CLK VDD] $x $base]
    set p2 [device [dict get $params buffer_p2] [list $clk $clkb VDD] [expr {$x + 3500}] $base]
    set nr [ring_of n VDD [list $p1 $p2] VDD]
    set inputs {}
    set middles {}
    set outputs {}
    foreach p [list $n1 $n2 $p1 $p2] r [list $pr $pr $nr $nr] {
        draw_plan $p
        drop [pad_source $p] $r
        set d [net_of $p D]
        set g [net_of $p G]
        lappend [expr {$d eq $clk ? "outputs" : "middles"}] [rise [pad_drain $p] m2 [expr {$d eq $clk ? "CLKO" : "CLKB"}]]
        lappend [expr {$g eq "CLK" ? "inputs" : "middles"}] [rise [pad_gate $p] m1 [expr {$g eq "CLK" ? "CLK" : "CLKB"}]]
    }
    draw_wire m2 [line CLKB [tcl::mathfunc::min {*}$middles] [expr {[tcl::mathfunc::max {*}$middles] + 400}]] $clkb
    draw_wire m2 [line CLKO [lindex $clock_trunk 0] [expr {[tcl::mathfunc::max {*}$outputs] + 400}]] $clk
    land $clock_trunk CLKO m3
    set clock_in [tcl::mathfunc::min {*}$inputs]
}

# bias diode from the tails' own finger, in its ring
set side L
set diode [device [cellgen::bias_diode $params $slice_sizes] {IBIAS BIASG VSS} 41000 $base]
set dr [ring_of p VSS [list $diode] S3]
draw_plan $diode
drop [pad_source $diode] $dr
rise [pad_drain $diode] m2 VBN
rise [pad_gate $diode] m1 VBN

# lines across the tile
set far_vss [lindex [mirrored_box $vss_trunk] 2]
foreach name {S1 S2 S3} {
    draw_wire m2 [line $name [lindex $vss_trunk 0] $far_vss] VSS
    foreach side {L R} {land $vss_trunk $name m3}
}
set side L
draw_wire m2 [line VDD [lindex $vdd_trunk 0] [lindex [mirrored_box $vdd_trunk] 2]] VDD
foreach side {L R} {land $vdd_trunk VDD m3}
set side L
draw_wire m2 [line INP [lindex $inp_trunk 0] [lindex [mirrored_box $inp_trunk] 2]] INP
draw_wire m2 [line INN [lindex $inn_trunk 0] [lindex [mirrored_box $inn_trunk] 2]] INN
draw_wire m2 [line VBN [lindex $vbn_trunk 0] [lindex [mirrored_box $vbn_trunk] 2]] IBIAS
draw_wire m2 [line CLK $clock_in [expr {$mirror - $clock_in}]] CLK

# ports on the bottom edge
proc port_drop {name line x} {
    lassign [dict get $::bus $line] b1 b2
    draw_stack m2 m3 [list $x $b1 [expr {$x + 400}] $b2]
    draw_wire m3 [list $x $::bottom [expr {$x + 400}] $b2]
    draw_pin $name m3 [list $x $::bottom [expr {$x + 400}] [expr {$::bottom + 500}]]
}
# placed about the spine, so that they keep clear of the VREFN and VREFP
# columns whatever the slice's width
port_drop IBIAS VBN [expr {$centre - 9220}]
port_drop INP   INP [expr {$centre + 8780}]
port_drop INN   INN [expr {$centre + 10180}]
port_drop CLK   CLK [expr {$centre + 11580}]
foreach {name s} {VREFN L VREFP R} {
    set side $s
    lassign $ladder x1 y1 x2 -
    draw_wire m3 [list $x1 $bottom $x2 $y1]
    draw_pin $name m3 [list $x1 $bottom $x2 [expr {$bottom + 500}]]
}
set side L
draw_pin VSS m3 [span $vss_trunk $bottom [expr {$bottom + 500}]]
draw_pin VDD m3 [span $vdd_trunk $bottom [expr {$bottom + 500}]]

tiles::emit $tile

# ---------------------------------------------------------------- fill

# The kit's fill style, run on a flattened copy of the tile, writes a
# fill cell, which is read back unchanged and placed over the tile.
set fill ${cell}_fill
set fill_gds [file join $root build gds $fill.gds]
select top cell
flatten -nolabels $fill
load $fill
cif ostyle wafflefill()
gds write $fill_gds
cif ostyle gdsii
load $cell
cellname delete $fill
gds readonly true
gds read $fill_gds
load $cell
box values 0 0 0 0
getcell $fill child 0 0 parent 0 0
identify FILL
