# Each procedure raises an error rather than return a figure from a missing, garbled or
# implausible record.

source [file join [file dirname [info script]] .. scripts measure.tcl]

namespace eval fit {
    variable boltzmann_ev 8.617333e-5
    variable dvd_tolerance 0.03
    variable running_ib_ua 0.5
    variable highest_ib_ua 2.5
    variable gain_window {6.5 8.7}
    variable settled_v 0.25e-3
}

# a finite number, or an error; Tcl takes nan and inf as doubles
proc fit::number {value {what value}} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "fit: $what '$value' is not a number"
    }
    return $value
}

# least-squares polynomial in (x - center), lowest order first
proc fit::polyfit {xs ys order {center 0.0}} {
    foreach value [concat $xs $ys] {
        number $value
    }
    measure::check_pair [lsort -real $xs] $ys
    set size [expr {$order + 1}]
    if {[llength $xs] < $size} {
        error "fit: [llength $xs] points cannot fix a polynomial of order $order"
    }

    # normal equations, augmented
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach x $xs y $ys {
                set u [expr {$x - $center}]
                set term [expr {$j < $size ? $u ** ($i + $j) : $y * $u ** $i}]
                set sum [expr {$sum + $term}]
            }
            lappend row $sum
        }
        lappend rows $row
    }

    # gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $rows $pivot $k] == 0.0} {
            error "fit: the points do not fix a polynomial of order $order"
        }
        set swap [lindex $rows $k]
        lset rows $k [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $rows $i $k] / [lindex $rows $k $k]}]
            for {set j $k} {$j <= $size} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $k $j]}]
            }
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rows $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $rows $i $j] * [lindex $coefficients $j]}]
        }
        lset coefficients $i [expr {$sum / [lindex $rows $i $i]}]
    }
    return $coefficients
}

proc fit::polyval {coefficients x {center 0.0}} {
    set value 0.0
    set u [expr {$x - $center}]
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $u + $coefficient}]
    }
    return $value
}

proc fit::thermal_voltage {temperature} {
    variable boltzmann_ev
    return [expr {$boltzmann_ev * ($temperature + 273.15)}]
}

# mean of each column over [from, to] of a wrdata file with the given column names
proc fit::averages {path names from to} {
    set columns [measure::read_columns $path]
    if {[llength $columns] != 2 * [llength $names]} {
        error "fit: $path has [llength $columns] columns, expected [expr {2 * [llength $names]}]"
    }
    set times [lindex $columns 0]
    if {[lindex $times end] < $to} {
        error "fit: $path ends at [lindex $times end] s, before $to s"
    }
    set result {}
    foreach name $names {xs ys} $columns {
        lassign [measure::window $xs $ys $from $to] - values
        if {[llength $values] < 2} {
            error "fit: $path has fewer than two points of $name in the window"
        }
        foreach value $values {
            number $value "$name in $path"
        }
        dict set result $name [measure::mean $values]
    }
    return $result
}

# a power-up of the core, refused unless Delta VD lies within the tolerance of the diode law at
# an 8:1 density and Ib runs. The law is read from two lone units at 62.5 nA and 7.8 nA in the same
# run, because the kit's npn13G2 gives 1.5% (-25 C) to 4.4% (125 C) more than VT ln 8 at every
# corner, and against VT ln 8 itself every point above about 53 C would be refused.
proc fit::core_point {path temperature} {
    variable dvd_tolerance
    variable running_ib_ua
    set point [averages $path {vdd vd1 vd2 v1 vbg vfilt good ib ibuf law} 38e-6 40e-6]
    set dvd [expr {[dict get $point vd2] - [dict get $point vd1]}]
    set law [dict get $point law]
    if {$law <= 0.0} {
        error [format "fit: point at %g C refused, the lone units give no Delta VD (%.2f mV)" $temperature [expr {$law * 1e3}]]
    }
    if {abs($dvd / $law - 1.0) > $dvd_tolerance} {
        error [format "fit: point at %g C refused, Delta VD %.2f mV against the diodes' %.2f mV at 8:1 (%+.1f%%)" \
            $temperature [expr {$dvd * 1e3}] [expr {$law * 1e3}] [expr {($dvd / $law - 1.0) * 100}]]
    }
    if {[dict get $point ib] < $running_ib_ua} {
        error [format "fit: point at %g C refused, Ib %.3f uA is not running" $temperature [dict get $point ib]]
    }

    # the running state, not only a running loop: Ib not past twice its hot value, the cells
    # regulating near their design gain, the start-up released and vbg no longer moving; at ss,
    # 125 C and 3.0 V vbg still creeps 0.13 mV over the last 2 us of the 40 us power-up
    variable highest_ib_ua
    variable gain_window
    variable settled_v
    if {[dict get $point ib] > $highest_ib_ua} {
        error [format "fit: point at %g C refused, Ib %.3f uA is above %.1f uA" $temperature [dict get $point ib] $highest_ib_ua]
    }
    set gain [expr {([dict get $point vbg] - [dict get $point vd2]) / $dvd}]
    lassign $gain_window low high
    if {$gain < $low || $gain > $high} {
        error [format "fit: point at %g C refused, the cells' gain %.3f lies outside %g to %g" $temperature $gain $low $high]
    }
    if {[dict get $point good] < [dict get $point vdd] / 2.0} {
        error [format "fit: point at %g C refused, good_hv is low" $temperature]
    }
    set earlier [averages $path {vdd vd1 vd2 v1 vbg vfilt good ib ibuf law} 36e-6 38e-6]
    if {abs([dict get $point vbg] - [dict get $earlier vbg]) > $settled_v} {
        error [format "fit: point at %g C refused, vbg moved %.3f mV in its last 2 us" $temperature \
            [expr {([dict get $point vbg] - [dict get $earlier vbg]) * 1e3}]]
    }
    dict set point temperature $temperature
    dict set point dvd $dvd
    dict set point ideal_ratio [expr {$dvd / ([thermal_voltage $temperature] * log(8.0))}]
    dict set point gain [expr {([dict get $point vbg] - [dict get $point vd2]) / $dvd}]
    return $point
}

# vbg = VD2 + g Delta VD, each a polynomial through the points, at most a cubic
proc fit::core {points center} {
    set temperatures {}
    foreach point $points {
        lappend temperatures [dict get $point temperature]
    }
    set order [expr {min(3, [llength $points] - 1)}]
    set result {}
    foreach {name key} {vd2 vd2 dvd dvd gain gain ibuf ibuf} {
        set values {}
        foreach point $points {
            lappend values [dict get $point $key]
        }
        dict set result $name [polyfit $temperatures $values $order $center]
    }
    return $result
}

# supply level where Ib first reaches its running value, and the delay from there to good
proc fit::startup {path} {
    variable running_ib_ua
    lassign [measure::read_columns $path] times vdd - - - - - - - - - - - good - ib
    set start [lindex [measure::rising_edges $times $ib $running_ib_ua] 0]
    if {$start eq ""} {
        error "fit: Ib never reaches $running_ib_ua uA in $path"
    }
    set level [measure::at $times $vdd $start]
    set rises {}
    foreach rise [measure::rising_edges $times $good [expr {$level / 2.0}]] {
        if {$rise > $start} {
            lappend rises $rise
        }
    }
    if {[llength $rises] == 0} {
        error "fit: good never rises after Ib runs in $path"
    }
    return [list $level [expr {[lindex $rises 0] - $start}]]
}

# slew rate and time constant of the recovery after a kick at edge, from the error against the
# value settled before it; the time constant comes from the error between high and low
proc fit::kick_response {times values edge span high low} {
    set final [measure::mean [lindex [measure::window $times $values [expr {$edge - 100e-9}] [expr {$edge - 2e-9}]] 1]]
    lassign [measure::window $times $values $edge [expr {$edge + $span}]] windowTimes windowValues
    if {[llength $windowTimes] < 20} {
        error "fit: too few points after the kick at $edge s"
    }
    set deepest [tcl::mathfunc::max {*}[lmap value $windowValues {expr {$final - $value}}]]
    if {$deepest < 10 * $high} {
        error [format "fit: no kick at %g s (largest drop %.3g V)" $edge $deepest]
    }

    # steepest rise over 2 ns
    set slew 0.0
    set count [llength $windowTimes]
    set j 0
    for {set i 0} {$i < $count} {incr i} {
        set t0 [lindex $windowTimes $i]
        while {$j < $count - 1 && [lindex $windowTimes $j] < $t0 + 2e-9} {
            incr j
        }
        set dt [expr {[lindex $windowTimes $j] - $t0}]
        if {$dt > 1e-9} {
            set slew [expr {max($slew, ([lindex $windowValues $j] - [lindex $windowValues $i]) / $dt)}]
        }
    }

    # log of the error from its last crossing of high down to its first crossing of low
    set xs {}
    set ys {}
    set started 0
    foreach time $windowTimes value $windowValues {
        set error [expr {$final - $value}]
        if {$error > $high} {
            set xs {}
            set ys {}
            set started 1
            continue
        }
        if {!$started} {
            continue
        }
        if {$error < $low} {
            break
        }
        lappend xs $time
        lappend ys [expr {log($error)}]
    }
    if {[llength $xs] < 5} {
        error "fit: the error after the kick at $edge s does not pass from [expr {$high * 1e3}] to [expr {$low * 1e3}] mV in order"
    }
    lassign [polyfit $xs $ys 1 [lindex $xs 0]] - slope
    if {$slope >= 0} {
        error "fit: the error after the kick at $edge s does not decay"
    }
    return [list $slew [expr {-1.0 / $slope}]]
}

# time constant of a decaying offset over [from, to], from its log
proc fit::decay {times offsets from to} {
    lassign [measure::window $times $offsets $from $to] xs ys
    if {[llength $xs] < 5} {
        error "fit: too few points from $from to $to s"
    }
    set sign [expr {[lindex $ys 0] < 0 ? -1.0 : 1.0}]
    set logs {}
    foreach y $ys {
        if {$sign * $y <= 0} {
            error "fit: the offset changes sign between $from and $to s"
        }
        lappend logs [expr {log($sign * $y)}]
    }
    lassign [polyfit $xs $logs 1 [lindex $xs 0]] - slope
    if {$slope >= 0} {
        error "fit: the offset does not decay from $from to $to s"
    }
    return [expr {-1.0 / $slope}]
}

# step of vfilt at a mode change, taken back to the edge with the filter's time constant
proc fit::mode_step {times offsets edge tau {after 150e-9}} {
    set before [measure::at $times $offsets [expr {$edge - 10e-9}]]
    set later [measure::at $times $offsets [expr {$edge + $after}]]
    return [expr {$later * exp($after / $tau) - $before * exp(-10e-9 / $tau)}]
}

# largest |model - reference| over the same temperatures
proc fit::worst_difference {temperatures model reference} {
    if {[llength $temperatures] == 0} {
        error "fit: no temperatures"
    }
    if {[llength $model] != [llength $temperatures] || [llength $reference] != [llength $temperatures]} {
        error "fit: [llength $temperatures] temperatures against [llength $model] model and [llength $reference] reference values"
    }
    set worst ""
    foreach temperature $temperatures value $model expected $reference {
        foreach number [list $temperature $value $expected] {
            number $number
        }
        set difference [expr {abs($value - $expected)}]
        if {$worst eq "" || $difference > [lindex $worst 1]} {
            set worst [list $temperature $difference]
        }
    }
    return $worst
}

# errors 100 ns after each kick against the value settled before the first
proc fit::kick_errors {times values edges {delay 100e-9}} {
    if {[llength $edges] == 0} {
        error "fit: no kicks"
    }
    set before [measure::at $times $values [expr {[lindex $edges 0] - 2e-9}]]
    set errors {}
    foreach edge $edges {
        lappend errors [expr {abs([measure::at $times $values [expr {$edge + $delay}]] - $before)}]
    }
    return $errors
}

# parameter overrides for gelref_model, one per line, for the instance's parameter list
proc fit::write_overrides {path parameters} {
    set lines {}
    dict for {name value} $parameters {
        if {![string is double -strict $value]} {
            error "fit: parameter $name is '$value', not a number"
        }
        lappend lines [format "    .%s(%.10g)" $name $value]
    }
    set handle [open $path w]
    puts $handle "// generated by model/bench.tcl from the block simulations of one corner"
    puts $handle [join $lines ",\n"]
    close $handle
}
