# ------------------------------------------------------------------------
# plan_checksum.tcl                 hash of every plan the library paints
# ------------------------------------------------------------------------

# run from the project root under Magic; prints a hash a drawn item and
# their total

set root [pwd]
lappend auto_path [file join $root lib]
package require tiles
package require cellgen

proc sha1 {text} {lindex [exec sha1sum << $text] 0}

# the complete commands of a script, comments and blank lines dropped
proc commands {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set commands {}
    set command ""
    foreach line [split $text \n] {
        append command $line \n
        if {![info complete $command]} continue
        if {![regexp {^\s*(#|$)} $command]} {lappend commands $command}
        set command ""
    }
    if {[string trim $command] ne ""} {error "$file ends inside a command"}
    return $commands
}

# the commands of a script that match keep, run globally, up to the first
# that matches stop
proc borrow {file keep {stop ""}} {
    foreach command [commands $file] {
        if {$stop ne "" && [regexp $stop $command]} break
        if {[regexp $keep $command]} {uplevel #0 $command}
    }
}

# ---------------------------------------------------------------- recording

# Every plan handed to tiles::emit is kept as text.  List keys give one
# line an element, so that a change of order shows.
set drawn {}
proc record {command op} {
    dict for {key value} [lindex $command 1] {
        if {$key in {shapes labels gates routes}} {
            foreach v $value {lappend ::drawn "$key $v"}
        } else {
            lappend ::drawn "$key $value"
        }
    }
    lappend ::drawn end
}
trace add execution tiles::emit enter record

# An item is drawn in a cell of its own.  An item that fails is hashed
# with its message, so that two runs can still be compared, but it is
# named in the report and the run exits with status 1.
set items {}
set failed {}
set count 0
proc item {name script} {
    set ::drawn {}
    load check[incr ::count] -silent
    drc off
    if {[catch {uplevel #0 $script} message]} {
        lappend ::drawn "error $message"
        lappend ::failed "$name: $message"
    }
    lappend ::items $name [sha1 [join $::drawn \n]]
}

# ---------------------------------------------------------------- cells

borrow tools/build_layout.tcl {^\s*proc\s}
foreach script [lsort [glob cells/*/layout.tcl]] {
    set cell [file tail [file dirname $script]]
    set params [cellgen::params $cell]
    item cell/$cell [list source [file join $root $script]]
}

# ---------------------------------------------------------------- variants

borrow tests/cases/drc_variants.tcl . {^\s*drc\s}
foreach {name ring margin script} $variants {
    item variant/$name $script
}

# ---------------------------------------------------------------- fixtures

# tiles.test's plans
set nfet   {-device nfet_01v8 -w 1 -l 0.15}
set mirror {-device nfet_01v8 -w 2 -l 1}
set top    {w 1000 dummy 0 gate G side top device A}
set plans {
    pair/min         {tiles::plan_pair -device nfet_01v8 -w 0.42 -l 0.15}
    pair/plain       {tiles::plan_pair {*}$nfet}
    pair/four        {tiles::plan_pair {*}$nfet -fingers 4}
    pair/origin      {tiles::plan_pair {*}$nfet -origin {1 2}}
    pair/aabb        {tiles::plan_pair {*}$nfet -fingers 4 -pattern AABB}
    pair/abab        {tiles::plan_pair {*}$nfet -pattern ABAB -centroid any}
    pair/widths      {tiles::plan_pair -device nfet_01v8 -w {1 0.75} -l 0.15 -centroid required}
    quad/plain       {tiles::plan_quad {*}$nfet}
    quad/skew        {tiles::plan_quad -device nfet_01v8 -w {4 3 4 4} -l 1 -fingers 4}
    quad/even        {tiles::plan_quad -device nfet_01v8 -w 2 -l 0.5 -fingers 4}
    quad/drains      {tiles::plan_quad {*}$nfet -drains {DN DP DP DN} -gates {INP REFP INN REFN}}
    quad/abcd        {tiles::plan_quad {*}$nfet -fingers 2 -pattern ABCD}
    quad/abcdabcd    {tiles::plan_quad {*}$nfet -pattern ABCDABCD}
    quad/centroid    {tiles::plan_quad -device nfet_01v8 -w {3 4 4 4} -l 1 -centroid required}
    quad/origin      {tiles::plan_quad {*}$nfet -origin {10 -5}}
    mos/pfet3        {tiles::plan_mos -device pfet_01v8 -w 1 -l 0.15 -fingers 3 -nets {D G S}}
    mos/lone_150     {tiles::plan_mos -device nfet_01v8 -w 0.42 -l 0.15 -dummies 0}
    mos/lone_265     {tiles::plan_mos -device nfet_01v8 -w 0.42 -l 0.265 -dummies 0}
    mos/lone_270     {tiles::plan_mos -device nfet_01v8 -w 0.42 -l 0.27 -dummies 0}
    mos/flip         {tiles::plan_flip [tiles::plan_mos {*}$nfet -nets {D G S}]}
    mirror/ratio1    {tiles::plan_mirror {*}$mirror -ratio 1 -centroid required}
    mirror/ratio3    {tiles::plan_mirror {*}$mirror -ratio 3 -centroid required}
    mirror/ratio4    {tiles::plan_mirror {*}$mirror -ratio 4 -centroid required}
    mirror/abab      {tiles::plan_mirror {*}$mirror -ratio 1 -pattern {AB AB}}
    mirror/diode     {tiles::plan_mirror {*}$mirror -ratio 4 -nets {IREF IOUT IREF VSS}}
    mirror/pfet      {tiles::plan_mirror -device pfet_01v8 -w 1 -l 0.5 -ratio 1 -dummies 2}
    row/top_1        {tiles::plan_row nfet_01v8 150 [lrepeat 1 $top] {S D} {D top} {S}}
    row/top_2        {tiles::plan_row nfet_01v8 150 [lrepeat 2 $top] {S D S} {D top} {S}}
    ring/short       {tiles::plan_guard_ring -kind p -net VSS -box {0 0 4 0.3}}
    ring/p           {tiles::plan_guard_ring -kind p -net VSS -box {0 0 4 3}}
    ring/n           {tiles::plan_guard_ring -kind n -net VDD -box {0 0 4 3}}
}
foreach {name script} $plans {
    item $name "tiles::emit \[$script\]"
}

# ---------------------------------------------------------------- report

foreach {name hash} $items {puts "$name $hash"}
puts "total [sha1 [join $items \n]]"
foreach line $failed {puts "failed $line"}
if {[llength $failed]} {exit 1}
quit -noprompt
