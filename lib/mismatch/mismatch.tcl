# ------------------------------------------------------------------------
# mismatch.tcl                      mismatch-area sizing of input pairs
# ------------------------------------------------------------------------

# the option parser of the layout library, which needs no Magic
package require tiles

namespace eval mismatch {
    variable grid 5

    # drawn limits     nm
    variable limits {
        width_min      420
        width_max   100000
        length_min     150
        length_max   20000
    }

    # The kit gives nfet_01v8 a threshold shift (delvto) of 3.356 mV um per
    # device, so sqrt(2) times that for a pair, scaled by the multiplier
    # below.  Its mobility and oxide terms (mulu0, deltox) are commented out
    # in the model, so the beta coefficient is zero for this kit, not unknown.
    variable devices {
        nfet_01v8 {avt_device 3.356 abeta 0.0}
    }
}

# A finite decimal number.  string is double alone would take NaN, Inf
# and hexadecimal.
proc mismatch::is_number {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && [string is double -strict $value] && abs(double($value)) < Inf}
}

# a finite number, positive or at least zero
proc mismatch::number {proc what value {least positive}} {
    if {$value eq ""} {
        error "$proc: $what is missing"
    }
    if {![mismatch::is_number $value]} {
        error "$proc: $what '$value' is not a number"
    }
    if {$least eq "positive" && $value <= 0} {
        error "$proc: $what $value must be positive"
    }
    if {$value < 0} {
        error "$proc: $what $value must not be negative"
    }
    return [expr {double($value)}]
}

proc mismatch::count {proc what value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$proc: $what '$value' is not a whole number of at least 1"
    }
    return $value
}

# micrometres to whole nanometres on the grid, inside the drawn limits
proc mismatch::drawn {proc what value kind} {
    variable grid
    variable limits
    set value [mismatch::number $proc $what $value]
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % $grid != 0} {
        error "$proc: $what $value um is off the 5 nm grid"
    }
    set least [dict get $limits ${kind}_min]
    set most [dict get $limits ${kind}_max]
    if {$nm < $least || $nm > $most} {
        error "$proc: $what $value um is outside [expr {$least / 1000.0}] to [expr {$most / 1000.0}] um"
    }
    return $nm
}

# ---------------------------------------------------------------- kit

# delvto scaling of sky130_fd_pr__nfet_01v8 in the kit's models_fet.spice,
# with w the width of one finger
proc mismatch::multiplier {device w l} {
    mismatch::device_entry mismatch::multiplier $device
    set w [mismatch::number mismatch::multiplier width $w]
    set l [mismatch::number mismatch::multiplier length $l]
    expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}
}

proc mismatch::device_entry {proc device} {
    variable devices
    if {![dict exists $devices $device]} {
        error "$proc: no mismatch data for device '$device' (known: [join [dict keys $devices] {, }])"
    }
    dict get $devices $device
}

# pair threshold coefficient in mV um at one finger of w by l um
proc mismatch::kit_avt {device w l} {
    set entry [mismatch::device_entry mismatch::kit_avt $device]
    set w [mismatch::number mismatch::kit_avt width $w]
    set l [mismatch::number mismatch::kit_avt length $l]
    expr {sqrt(2.0) * [dict get $entry avt_device] * [mismatch::multiplier $device $w $l]}
}

# pair threshold coefficient fitted by benches/characterise/avt.tcl
proc mismatch::fitted {w l} {
    variable fitted
    set w [mismatch::number mismatch::fitted width $w]
    set l [mismatch::number mismatch::fitted length $l]
    foreach row [split [string trim $fitted] \n] {
        lassign $row fw fl fingers samples seed sigma avt
        if {abs($fw - $w) < 1e-6 && abs($fl - $l) < 1e-6} {return $avt}
    }
    error "mismatch::fitted: no fitted row at $w x $l um"
}

# ---------------------------------------------------------------- relation

# Gate area W L in um2 of each device of a pair whose input-referred offset
# has the standard deviation sigma (mV).  avt is the pair's threshold
# coefficient (mV um), abeta its current-factor coefficient (% um) and
# overdrive is Vgs - Vt (V).
proc mismatch::area {args} {
    set proc mismatch::area
    set o [tiles::options {-avt "" -abeta "" -sigma -required- -overdrive -required-} $args $proc]
    set avt [mismatch::number $proc "coefficient -avt" [dict get $o -avt] zero]
    set abeta [mismatch::number $proc "coefficient -abeta" [dict get $o -abeta] zero]
    set sigma [mismatch::number $proc "target -sigma" [dict get $o -sigma]]
    set overdrive [mismatch::number $proc "-overdrive" [dict get $o -overdrive]]

    # Equation 2.7 of "10-Bit 60 MS/s Two-Step Flash ADC Design" is written
    # for sigma(I)/I of one mirror device.  A pair's offset sigma enters it as
    # sigma(I)/I = sqrt(2) sigma / overdrive.
    set avt_volts [expr {$avt / 1000.0}]
    set abeta_fraction [expr {$abeta / 100.0}]
    set current_spread [expr {sqrt(2.0) * $sigma / 1000.0 / $overdrive}]
    expr {($abeta_fraction ** 2 + 4.0 * $avt_volts ** 2 / $overdrive ** 2)
        / (2.0 * $current_spread ** 2)}
}

# coefficients of a call as {device avt abeta}, with no device when both
# coefficients are given
proc mismatch::coefficients {proc o} {
    set device [dict get $o -device]
    set avt [dict get $o -avt]
    set abeta [dict get $o -abeta]
    if {$device ne ""} {
        if {$avt ne "" || $abeta ne ""} {
            error "$proc: give -device or the coefficients -avt and -abeta, not both"
        }
        set entry [mismatch::device_entry $proc $device]
        return [list $device "" [dict get $entry abeta]]
    }
    set avt [mismatch::number $proc "coefficient -avt" $avt zero]
    set abeta [mismatch::number $proc "coefficient -abeta" $abeta zero]
    list "" $avt $abeta
}

proc mismatch::required {device avt abeta sigma overdrive wnm lnm} {
    if {$device ne ""} {
        set avt [mismatch::kit_avt $device [expr {$wnm / 1000.0}] [expr {$lnm / 1000.0}]]
    }
    list $avt [mismatch::area -avt $avt -abeta $abeta -sigma $sigma -overdrive $overdrive]
}

# ---------------------------------------------------------------- sizing

# Smallest device on the grid whose pair offset sigma (mV) is at most the
# target.  One of -length or -width (one finger, um) is held and the other
# is found, and -fingers counts the fingers of each device.  The coefficients
# are -avt (mV um) with -abeta (% um), or -device nfet_01v8, which takes
# the kit's coefficient at the finger size being tried.  Returns a dict:
# w and l of one finger (um), fingers, avt, area (um2, required at that
# finger), drawn (fingers w l) and sigma (mV, at the drawn size).
proc mismatch::size {args} {
    variable limits
    set proc mismatch::size
    set o [tiles::options {-device "" -avt "" -abeta "" -sigma -required-
        -overdrive -required- -length "" -width "" -fingers 1} $args $proc]
    lassign [mismatch::coefficients $proc $o] device avt abeta
    set sigma [mismatch::number $proc "target -sigma" [dict get $o -sigma]]
    set overdrive [mismatch::number $proc "-overdrive" [dict get $o -overdrive]]
    set fingers [mismatch::count $proc "-fingers" [dict get $o -fingers]]
    set length [dict get $o -length]
    set width [dict get $o -width]
    if {($length eq "") == ($width eq "")} {
        error "$proc: give exactly one of -length and -width"
    }

    # held dimension
    if {$length ne ""} {
        set held [mismatch::drawn $proc "-length" $length length]
        set free width
    } else {
        set held [mismatch::drawn $proc "-width" $width width]
        set free length
    }

    # The drawn area grows and the kit multiplier falls as the free
    # dimension grows, so the first grid step that meets the target is
    # found by bisection.
    set low [expr {[dict get $limits ${free}_min] / $mismatch::grid}]
    set high [expr {[dict get $limits ${free}_max] / $mismatch::grid}]
    if {![mismatch::meets $device $avt $abeta $sigma $overdrive $fingers $free $held $high]} {
        error "$proc: a $sigma mV offset needs a finger $free past\
            [expr {$high * $mismatch::grid / 1000.0}] um; use more fingers"
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[mismatch::meets $device $avt $abeta $sigma $overdrive $fingers $free $held $middle]} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }

    # result
    lassign [mismatch::finger $free $held $low] wnm lnm
    lassign [mismatch::required $device $avt $abeta $sigma $overdrive $wnm $lnm] avt area
    set drawn [expr {$fingers * $wnm * $lnm / 1e6}]
    dict create w [format %.3f [expr {$wnm / 1000.0}]] l [format %.3f [expr {$lnm / 1000.0}]] \
        fingers $fingers avt $avt area $area drawn $drawn \
        sigma [expr {$sigma * sqrt($area / $drawn)}]
}

# finger width and length in nm at a grid step of the free dimension
proc mismatch::finger {free held step} {
    set nm [expr {$step * $mismatch::grid}]
    if {$free eq "width"} {return [list $nm $held]}
    list $held $nm
}

proc mismatch::meets {device avt abeta sigma overdrive fingers free held step} {
    lassign [mismatch::finger $free $held $step] wnm lnm
    lassign [mismatch::required $device $avt $abeta $sigma $overdrive $wnm $lnm] avt area
    expr {$fingers * $wnm * $lnm / 1e6 >= $area * (1.0 - 1e-12)}
}

# Pair offset sigma (mV) of a drawn device: fingers of -width by -length
# um, with the coefficients as for mismatch::size.
proc mismatch::sigma {args} {
    set proc mismatch::sigma
    set o [tiles::options {-device "" -avt "" -abeta "" -overdrive -required-
        -width -required- -length -required- -fingers 1} $args $proc]
    lassign [mismatch::coefficients $proc $o] device avt abeta
    set overdrive [mismatch::number $proc "-overdrive" [dict get $o -overdrive]]
    set fingers [mismatch::count $proc "-fingers" [dict get $o -fingers]]
    set wnm [mismatch::drawn $proc "-width" [dict get $o -width] width]
    set lnm [mismatch::drawn $proc "-length" [dict get $o -length] length]

    # area at 1 mV, scaled as 1 / sigma squared
    lassign [mismatch::required $device $avt $abeta 1.0 $overdrive $wnm $lnm] avt area
    expr {sqrt($area / ($fingers * $wnm * $lnm / 1e6))}
}
