package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc exponential {tau step delay {stop 1e-6} {points 2001}} {
    set times {}
    set values {}
    for {set index 0} {$index < $points} {incr index} {
        set time [expr {$stop * $index / ($points - 1)}]
        lappend times $time
        if {$time < $delay} {
            lappend values 1.0
        } else {
            lappend values [expr {1.0 - $step * exp(-($time - $delay) / $tau)}]
        }
    }
    return [list $times $values]
}

proc write_file {name text} {
    set path [makeFile $text $name]
    return $path
}

test settle-known {a 97 mV step with a 10 ns time constant settles to 0.5 mV in 52.7 ns} -body {
    lassign [exponential 10e-9 0.097 100e-9] times values
    format %.1f [expr {[measure::settle_time $times $values 100e-9 0.5e-3] * 1e9}]
} -result 52.7

test settle-factor {doubling the time constant doubles the settling time} -body {
    lassign [exponential 20e-9 0.097 100e-9] times values
    format %.1f [expr {[measure::settle_time $times $values 100e-9 0.5e-3] * 1e9}]
} -result 105.4

test settle-sign {a step upwards settles as a step downwards} -body {
    lassign [exponential 10e-9 -0.097 100e-9] times values
    format %.1f [expr {[measure::settle_time $times $values 100e-9 0.5e-3] * 1e9}]
} -result 52.7

test settle-no-step {a record without a kick is refused} -body {
    measure::settle_time {0 1 2 3 4 5 6 7 8 9 10} {1 1 1 1 1 1 1 1 1 1 1} 2 0.5e-3
} -returnCodes error -match glob -result {*no step*}

test settle-unsettled {a record that ends while still moving is refused} -body {
    lassign [exponential 1e-6 0.097 100e-9] times values
    measure::settle_time $times $values 100e-9 0.5e-3
} -returnCodes error -match glob -result {*not settled*}

test box-linear {1 mV/C about 1 V over 150 C is 1000 ppm/C} -body {
    set temperatures {}
    set values {}
    for {set t -25} {$t <= 125} {incr t 5} {
        lappend temperatures $t
        lappend values [expr {1.0 + 1e-3 * ($t - 50)}]
    }
    format %.1f [measure::box_tc $temperatures $values]
} -result 1000.0

test box-bow {a bow of 1.5 mV about 1.07 V over 150 C is 9.3 ppm/C} -body {
    set temperatures {}
    set values {}
    for {set t -25} {$t <= 125} {incr t 5} {
        lappend temperatures $t
        lappend values [expr {1.07 - 1.5e-3 * (($t - 50) / 75.0) ** 2}]
    }
    format %.2f [measure::box_tc $temperatures $values]
} -result 9.35

test box-empty {one point gives no coefficient} -body {
    measure::box_tc {27} {1.07}
} -returnCodes error -match glob -result {*fewer than two*}

test worst-order-a {the worst error is found whether it comes first} -body {
    format %.4f [measure::worst_error {0 1 2 3 4} {1.003 1.0 1.001 1.0 1.0} {0 2} 0 1.0]
} -result 0.0030

test worst-order-b {the worst error is found whether it comes last} -body {
    format %.4f [measure::worst_error {0 1 2 3 4} {1.001 1.0 1.003 1.0 1.0} {0 2} 0 1.0]
} -result 0.0030

test worst-sign {an error below the reference counts as much as one above} -body {
    format %.4f [measure::worst_error {0 1 2} {0.996 1.0 1.002} {0 2} 0 1.0]
} -result 0.0040

test arrival-known {a ramp to 1.07 V over 10 us arrives within 1% at 9.9 us} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend times $time
        lappend values [expr {1.07 * min(1.0, $time / 10e-6)}]
    }
    format %.2f [expr {[measure::arrival_time $times $values 0.01] * 1e6}]
} -result 9.91

test good-early {an output flagged good while 5% low is reported} -body {
    format %.3f [measure::error_while_high {0 1 2 3} {0.5 1.0165 1.07 1.07} {0 1.2 1.2 1.2} 0.6]
} -result 0.050

test good-order {the larger error is reported in either order} -body {
    list [format %.2f [measure::error_while_high {0 1 2 3} {1.0 1.06 1.07 1.07} {1 1 1 1} 0.5]] \
        [format %.2f [measure::error_while_high {0 1 2 3} {1.06 1.0 1.07 1.07} {1 1 1 1} 0.5]]
} -result {0.07 0.07}

test good-never {a flag that never rises is refused} -body {
    measure::error_while_high {0 1 2} {0 1 1.07} {0 0 0} 0.6
} -returnCodes error -match glob -result {*never rose*}

test read-known {wrdata columns are read back} -body {
    set path [write_file known.txt " 0.000000e+00  1.000000e+00\n 1.000000e-09  1.070000e+00\n"]
    measure::read_columns $path
} -result {{0.000000e+00 1.000000e-09} {1.000000e+00 1.070000e+00}}

test read-missing {a missing file is refused} -body {
    measure::read_columns /nonexistent/kick.txt
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a garbled line is refused} -body {
    set path [write_file garbled.txt " 0.0 1.0\n 1e-9 1.07x\n"]
    measure::read_columns $path
} -returnCodes error -match glob -result {*not a number*}

test read-short {a line with a missing field is refused} -body {
    set path [write_file short.txt " 0.0 1.0\n 1e-9\n"]
    measure::read_columns $path
} -returnCodes error -match glob -result {*fields*}

test read-empty {an empty file is refused} -body {
    set path [write_file empty.txt ""]
    measure::read_columns $path
} -returnCodes error -match glob -result {*no data*}

cleanupTests
