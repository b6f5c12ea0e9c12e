# Waveform measurements for the gelref benches. Each procedure takes plain lists of numbers and
# raises an error when its input cannot give a meaningful figure.

namespace eval measure {
    namespace export *
}

# columns of an ngspice wrdata file: x1 y1 x2 y2 ...
proc measure::read_columns {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # one list per column, appended in place; rewriting a list of lists copies it at every value
    set width -1
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$width < 0} {
            set width [llength $fields]
        } elseif {[llength $fields] != $width} {
            error "measure: $path line $lineNumber has [llength $fields] fields, expected $width"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field} {
                error "measure: $path line $lineNumber: '$field' is not a number"
            }
            lappend column($index) $field
            incr index
        }
    }
    if {$width < 2} {
        error "measure: $path holds no data"
    }
    set columns {}
    for {set index 0} {$index < $width} {incr index} {
        lappend columns $column($index)
    }
    return $columns
}

proc measure::check_pair {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "measure: [llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength $xs] < 2} {
        error "measure: fewer than two points"
    }
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x < $previous} {
            error "measure: abscissae are not in rising order"
        }
        set previous $x
    }
}

# linear interpolation of ys at x
proc measure::at {xs ys x} {
    check_pair $xs $ys
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure: $x lies outside [lindex $xs 0] .. [lindex $xs end]"
    }
    set count [llength $xs]
    for {set index 1} {$index < $count} {incr index} {
        set x1 [lindex $xs $index]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$index - 1}]]
            set y0 [lindex $ys [expr {$index - 1}]]
            set y1 [lindex $ys $index]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# box method: (max - min) / (mean * temperature span), in ppm per degree
proc measure::box_tc {temperatures values} {
    check_pair $temperatures $values
    set span [expr {[lindex $temperatures end] - [lindex $temperatures 0]}]
    if {$span <= 0} {
        error "measure: temperature span is not positive"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set average [mean $values]
    if {$average <= 0} {
        error "measure: mean value $average is not positive"
    }
    return [expr {($high - $low) / ($average * $span) * 1e6}]
}

# time from the disturbing edge until the signal last lies outside final +- tolerance;
# the final value is the mean of the last tenth of the record
proc measure::settle_time {times values edge tolerance {smallest_step 0.01}} {
    check_pair $times $values
    set count [llength $times]
    set tailStart [expr {$count - max(1, $count / 10)}]
    set final [mean [lrange $values $tailStart end]]

    set largest 0.0
    set last ""
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time < $edge} {
            continue
        }
        set error [expr {abs([lindex $values $index] - $final)}]
        set largest [expr {max($largest, $error)}]
        if {$error > $tolerance} {
            set last $index
        }
    }
    if {$largest < $smallest_step} {
        error "measure: no step of at least $smallest_step after $edge (largest [format %.3g $largest])"
    }
    if {$last eq ""} {
        return 0.0
    }
    if {$last >= $tailStart} {
        error "measure: not settled within the record"
    }
    # crossing of the tolerance band between the last outside point and the next one
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set e0 [expr {abs([lindex $values $last] - $final)}]
    set e1 [expr {abs([lindex $values [expr {$last + 1}]] - $final)}]
    set crossing $t1
    if {$e0 != $e1} {
        set crossing [expr {$t0 + ($t1 - $t0) * ($e0 - $tolerance) / ($e0 - $e1)}]
    }
    return [expr {$crossing - $edge}]
}

# largest |v(edge + delay) - reference| over the given edges
proc measure::worst_error {times values edges delay reference} {
    if {[llength $edges] == 0} {
        error "measure: no edges"
    }
    set worst 0.0
    foreach edge $edges {
        set value [at $times $values [expr {$edge + $delay}]]
        set worst [expr {max($worst, abs($value - $reference))}]
    }
    return $worst
}

# first time after which the signal stays within fraction * final of its final value
proc measure::arrival_time {times values fraction} {
    check_pair $times $values
    set final [lindex $values end]
    set band [expr {abs($fraction * $final)}]
    set arrival ""
    set index [llength $times]
    while {[incr index -1] >= 0} {
        if {abs([lindex $values $index] - $final) > $band} {
            set arrival [lindex $times [expr {$index + 1}]]
            break
        }
    }
    if {$arrival eq ""} {
        error "measure: the signal never left its final band, so no arrival is seen"
    }
    return $arrival
}

# largest |v - final| / final while the flag lies above threshold
proc measure::error_while_high {times values flags threshold} {
    check_pair $times $values
    if {[llength $flags] != [llength $times]} {
        error "measure: flag has [llength $flags] points against [llength $times]"
    }
    set final [lindex $values end]
    if {$final == 0} {
        error "measure: final value is zero"
    }
    set worst ""
    foreach value $values flag $flags {
        if {$flag > $threshold} {
            set error [expr {abs(($value - $final) / $final)}]
            if {$worst eq "" || $error > $worst} {
                set worst $error
            }
        }
    }
    if {$worst eq ""} {
        error "measure: the flag never rose above $threshold"
    }
    return $worst
}

# times where the signal rises through threshold, interpolated
proc measure::rising_edges {times values threshold} {
    check_pair $times $values
    set edges {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$v0 < $threshold && $v1 >= $threshold} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            lappend edges [expr {$t0 + ($t1 - $t0) * ($threshold - $v0) / ($v1 - $v0)}]
        }
    }
    return $edges
}

proc measure::falling_edges {times values threshold} {
    set negated {}
    foreach value $values {
        lappend negated [expr {-$value}]
    }
    return [rising_edges $times $negated [expr {-$threshold}]]
}

# the points with from <= time < to
proc measure::window {times values from to} {
    check_pair $times $values
    set slicedTimes {}
    set slicedValues {}
    foreach time $times value $values {
        if {$time >= $from && $time < $to} {
            lappend slicedTimes $time
            lappend slicedValues $value
        }
    }
    return [list $slicedTimes $slicedValues]
}

# loop gain from a voltage injection (Tv) and a current injection (Ti) at the same break,
# T = (Tv Ti - 1) / (Tv + Ti + 2) point by point; every value is a pair {re im}
proc measure::double_injection {voltageGains currentGains} {
    if {[llength $voltageGains] != [llength $currentGains]} {
        error "measure: [llength $voltageGains] points of Tv against [llength $currentGains] of Ti"
    }
    set gains {}
    foreach voltageGain $voltageGains currentGain $currentGains {
        lassign $voltageGain vr vi
        lassign $currentGain ir ii
        set numeratorRe [expr {$vr * $ir - $vi * $ii - 1.0}]
        set numeratorIm [expr {$vr * $ii + $vi * $ir}]
        set denominatorRe [expr {$vr + $ir + 2.0}]
        set denominatorIm [expr {$vi + $ii}]
        set size [expr {$denominatorRe ** 2 + $denominatorIm ** 2}]
        if {$size == 0} {
            error "measure: Tv + Ti + 2 vanishes"
        }
        lappend gains [list \
            [expr {($numeratorRe * $denominatorRe + $numeratorIm * $denominatorIm) / $size}] \
            [expr {($numeratorIm * $denominatorRe - $numeratorRe * $denominatorIm) / $size}]]
    }
    return $gains
}

# first 0 dB crossing of a loop gain, given as pairs {re im} over rising frequencies, and
# 180 degrees plus its phase there; the phase is followed from the lowest frequency, where a
# loop of negative feedback has gain above 1 and a positive real part
proc measure::phase_margin {frequencies gains} {
    check_pair $frequencies $gains
    lassign [lindex $gains 0] re im
    if {hypot($re, $im) <= 1.0} {
        error "measure: loop gain at [lindex $frequencies 0] Hz is not above 1"
    }
    if {$re <= 0} {
        error "measure: loop gain at [lindex $frequencies 0] Hz has a negative real part, so its sign is wrong"
    }
    set phases {}
    set decibels {}
    set previous 0.0
    foreach gain $gains {
        lassign $gain re im
        set size [expr {hypot($re, $im)}]
        if {$size == 0} {
            error "measure: loop gain vanishes"
        }
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        lappend phases $phase
        lappend decibels [expr {20.0 * log10($size)}]
        set previous $phase
    }
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        set d1 [lindex $decibels $index]
        if {$d1 < 0} {
            set d0 [lindex $decibels [expr {$index - 1}]]
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            if {$f0 <= 0} {
                error "measure: frequencies must be positive"
            }
            set fraction [expr {$d0 / ($d0 - $d1)}]
            set crossing [expr {$f0 * ($f1 / $f0) ** $fraction}]
            set p0 [lindex $phases [expr {$index - 1}]]
            set p1 [lindex $phases $index]
            return [list $crossing [expr {180.0 + $p0 + ($p1 - $p0) * $fraction}]]
        }
    }
    error "measure: loop gain never falls below 1 up to [lindex $frequencies end] Hz"
}
