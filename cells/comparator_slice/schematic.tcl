# ------------------------------------------------------------------------
# schematic.tcl                     SPICE netlist of the comparator slice
# ------------------------------------------------------------------------

lappend auto_path [file join [file dirname [info script]] .. .. lib]
package require cellgen

set cell [lindex $argv 0]
set p [cellgen::params $cell]

proc fet {name size d g s b {index 0}} {
    cellgen::fet $::p $size $name $d $g $s $b $index
}

# a resistor of one or more units in series, through the given inner nets
proc res {name size a b {inner {}}} {
    global p
    set z [dict get $p $size]
    set units [expr {[dict exists $z units] ? [dict get $z units] : 1}]
    if {[llength $inner] != $units - 1} {
        error "schematic: $name has $units units and takes [expr {$units - 1}] inner nets"
    }
    set nodes [concat [list $a] $inner [list $b]]
    set lines {}
    for {set i 0} {$i < $units} {incr i} {
        set suffix [expr {$units > 1 ? "_[expr {$i + 1}]" : ""}]
        lappend lines [cellgen::res $name$suffix [dict get $z device] [lindex $nodes $i] \
            [lindex $nodes $i+1] VSS [dict get $z width] [dict get $z length]]
    }
    join $lines \n
}

set lines {}

# pre-amplifier: pair A (INP, REFP) on SA, pair B (INN, REFN) on SB, drains
# crossed onto the loads so that DP rises when INP - INN > REFP - REFN
lappend lines [fet INP  quad DN INP  SA VSS 0]
lappend lines [fet REFP quad DP REFP SA VSS 1]
lappend lines [fet INN  quad DP INN  SB VSS 2]
lappend lines [fet REFN quad DN REFN SB VSS 3]
lappend lines [fet TAILA tail SA VBN VSS VSS]
lappend lines [fet TAILB tail SB VBN VSS VSS]
lappend lines [res LOADN load VDD DN {NL1 NL2 NL3}]
lappend lines [res LOADP load VDD DP {PL1 PL2 PL3}]

# clock buffer
lappend lines [fet CKN1 clock_n CLKN CLK  VSS VSS]
lappend lines [fet CKP1 clock_p CLKN CLK  VDD VDD]
lappend lines [fet CKN2 clock_n CLKI CLKN VSS VSS]
lappend lines [fet CKP2 clock_p CLKI CLKN VDD VDD]

# StrongARM latch, reset high while CLK is low; QN falls when DP > DN
lappend lines [fet LTAIL latch_tail LT CLKI VSS VSS]
lappend lines [fet LINP  latch_in X1 DP LT VSS]
lappend lines [fet LINN  latch_in X2 DN LT VSS]
lappend lines [fet LN1   latch_n QN QP X1 VSS]
lappend lines [fet LN2   latch_n QP QN X2 VSS]
lappend lines [fet LP1   latch_p QN QP VDD VDD]
lappend lines [fet LP2   latch_p QP QN VDD VDD]
lappend lines [fet RQN   reset QN CLKI VDD VDD]
lappend lines [fet RQP   reset QP CLKI VDD VDD]
lappend lines [fet RX1   reset X1 CLKI VDD VDD]
lappend lines [fet RX2   reset X2 CLKI VDD VDD]

# Inverters buffer the latch outputs, so that the SR latch loads both
# alike whatever its state.  Their switching point is set low, because
# both latch outputs sag to about 0.73 V before the loser recovers, and
# an inverter at VDD / 2 then pulsed SET and CLR together.
lappend lines [fet IVN1 inverter_n SET QN VSS VSS]
lappend lines [fet IVP1 inverter_p SET QN VDD VDD]
lappend lines [fet IVN2 inverter_n CLR QP VSS VSS]
lappend lines [fet IVP2 inverter_p CLR QP VDD VDD]

# NOR SR latch: SET drives OUT high, CLR low.  OUT carries the flash's
# thermometer line, so CLR pulls it down through a wide NMOS of its own,
# and SET pulls it up through a PMOS of its own, gated by SETB, instead
# of through the two series PMOS that hold it.  OUTB has the mirror
# images, so that SET and CLR carry equal loads.
lappend lines [fet NRN1 nor_clear OUT  CLR  VSS VSS]
lappend lines [fet NRN2 nor_n     OUT  OUTB VSS VSS]
lappend lines [fet NRP1 nor_p     NR1  CLR  VDD VDD]
lappend lines [fet NRP2 nor_p     OUT  OUTB NR1 VDD]
lappend lines [fet NSN1 nor_clear OUTB SET  VSS VSS]
lappend lines [fet NSN2 nor_n     OUTB OUT  VSS VSS]
lappend lines [fet NSP1 nor_p     NS1  SET  VDD VDD]
lappend lines [fet NSP2 nor_p     OUTB OUT  NS1 VDD]
lappend lines [fet DSN  drive_n   SETB SET  VSS VSS]
lappend lines [fet DSP  drive_p   SETB SET  VDD VDD]
lappend lines [fet DRN  drive_n   CLRB CLR  VSS VSS]
lappend lines [fet DRP  drive_p   CLRB CLR  VDD VDD]
lappend lines [fet BSP  boost     OUT  SETB VDD VDD]
lappend lines [fet BRP  boost     OUTB CLRB VDD VDD]

# The pre-amplifier outputs are shorted from the decision until the
# latch resets, so that a full-scale cycle leaves no history on them.
# The NOR making EQB has two pull-up stacks, one the other's mirror.
lappend lines [fet EQ   equaliser DN EQB DP VDD]
lappend lines [fet EQN1 eq_n EQB SET VSS VSS]
lappend lines [fet EQN2 eq_n EQB CLR VSS VSS]
lappend lines [fet EQP1 eq_p EQ1 SET VDD VDD]
lappend lines [fet EQP2 eq_p EQB CLR EQ1 VDD]
lappend lines [fet EQP3 eq_p EQ2 CLR VDD VDD]
lappend lines [fet EQP4 eq_p EQB SET EQ2 VDD]

# ladder unit, and decoupling of both reference inputs
lappend lines [res UNIT unit LADDER REFP]
lappend lines [fet DECP decap VSS REFP VSS VSS]
lappend lines [fet DECN decap VSS REFN VSS VSS]

puts [cellgen::subckt $cell [dict get $p ports] [join $lines \n]]
