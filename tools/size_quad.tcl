# ------------------------------------------------------------------------
# size_quad.tcl                     pre-amplifier quad from its offset target
# ------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require cellgen
package require mismatch

set p [cellgen::params comparator_slice]
set quad [dict get $p quad]
set size [mismatch::size -device [dict get $quad device] -sigma [dict get $p quad_sigma] \
    -overdrive [dict get $p quad_overdrive] -length [dict get $quad l] \
    -fingers [dict get $quad fingers]]
set w [format %g [dict get $size w]]
set entry [dict replace $quad w $w]

# with "check", fail where params.tcl differs; else print its quad entry
if {[lindex $argv 0] eq "check"} {
    if {abs([dict get $quad w] - $w) > 1e-9} {
        puts "size_quad: params.tcl has w [dict get $quad w], lib/mismatch gives $w for\
            [dict get $p quad_sigma] mV"
        exit 1
    }
    puts "size_quad: w $w um for [dict get $p quad_sigma] mV, as in params.tcl"
    exit 0
}
puts "    quad       {$entry}"
