# ------------------------------------------------------------------------
# decoder_vectors.tcl               writes the decoder's test vectors
# ------------------------------------------------------------------------

# tclsh tests/cases/decoder_vectors.tcl ?path? writes decoder_vectors.txt
# beside itself, or to path.  It holds one vector a line, as a kind word
# and 31 bits of 0 and 1 from T1 on the left to T31 on the right.  Lines that
# begin with # are comments.  The kinds are
#
#   clean     the thermometer code of every value 0 to 31
#   bubble0   one 0 inside the ones, both its neighbours 1, not a split
#   bubble1   one 1 inside the zeros, both its neighbours 0, not a split
#   split     the ones, a 0, a 1, then the zeros
#   double    two wrong bits, side by side or apart
#   zeros     every bit 0
#   ones      every bit 1
#
# T0 counts as 1 and T32 as 0, so a bubble may sit at either end.  A
# bubble one bit from the edge gives a split, which lies one bit from two
# codes.  The split with its 0 at c - 1 and its 1 at c stands for both the
# 0 at c - 1 of code c and the 1 at c of code c - 2, so it is written once.

set bits 31

proc thermometer {code} {
    string cat [string repeat 1 $code] [string repeat 0 [expr {$::bits - $code}]]
}

# the thermometer code with the bits at the positions given inverted
proc flipped {code args} {
    set vector [thermometer $code]
    foreach position $args {
        set index [expr {$position - 1}]
        set bit [expr {[string index $vector $index] ? 0 : 1}]
        set vector [string replace $vector $index $index $bit]
    }
    return $vector
}

# Two bubbles can read as two of another code, so a vector already
# written under its kind is left out.
proc add {kind vector} {
    if {[dict exists $::written $kind $vector]} return
    dict set ::written $kind $vector 1
    lappend ::lines [format "%-7s %s" $kind $vector]
}

set lines [list "# decoder vectors, written by tests/cases/decoder_vectors.tcl"]
set written {}

# ---------------------------------------------------------------- clean

for {set code 0} {$code <= $bits} {incr code} {
    add clean [thermometer $code]
}

# ---------------------------------------------------------------- single bubbles

for {set code 0} {$code <= $bits} {incr code} {
    for {set position 1} {$position <= $code - 2} {incr position} {
        add bubble0 [flipped $code $position]
    }
}
for {set code 0} {$code <= $bits} {incr code} {
    for {set position [expr {$code + 3}]} {$position <= $bits} {incr position} {
        add bubble1 [flipped $code $position]
    }
}
for {set code 2} {$code <= $bits} {incr code} {
    add split [flipped $code [expr {$code - 1}]]
}

# ---------------------------------------------------------------- double bubbles

# two 0 side by side inside the ones, and two 1 inside the zeros
for {set code 0} {$code <= $bits} {incr code} {
    for {set position 1} {$position + 2 <= $code} {incr position} {
        add double [flipped $code $position [expr {$position + 1}]]
    }
}
for {set code 0} {$code <= $bits} {incr code} {
    for {set position [expr {$code + 2}]} {$position + 1 <= $bits} {incr position} {
        add double [flipped $code $position [expr {$position + 1}]]
    }
}

# two single bubbles with one good bit between them, which the vote turns
# into a third
for {set code 0} {$code <= $bits} {incr code} {
    for {set position 1} {$position + 3 <= $code} {incr position} {
        add double [flipped $code $position [expr {$position + 2}]]
    }
}
for {set code 0} {$code <= $bits} {incr code} {
    for {set position [expr {$code + 2}]} {$position + 2 <= $bits} {incr position} {
        add double [flipped $code $position [expr {$position + 2}]]
    }
}

# one bubble on each side of the edge, each nearest it without a split
for {set code 3} {$code + 3 <= $bits} {incr code} {
    add double [flipped $code [expr {$code - 2}] [expr {$code + 3}]]
}

# ---------------------------------------------------------------- ends

add zeros [string repeat 0 $bits]
add ones [string repeat 1 $bits]

set path [file join [file dirname [file normalize [info script]]] decoder_vectors.txt]
if {[llength $argv]} {set path [lindex $argv 0]}
set out [open $path w]
puts $out [join $lines \n]
close $out
