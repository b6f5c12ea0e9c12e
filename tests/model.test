package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model fit.tcl]
source [file join [file dirname [info script]] .. model deck.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# the kit's diodes at 1 uA, about as the core runs them: VD2, Delta VD and g of the cells
proc true_vd2 {t} {expr {0.5915 - 1.58e-3 * ($t - 27) - 5.5e-7 * ($t - 27) ** 2}}
proc true_dvd {t} {expr {55.0e-3 * ($t + 273.15) / 300.15}}
proc true_gain {t} {expr {7.65 + 2.9e-3 * ($t - 27) - 9.4e-6 * ($t - 27) ** 2}}

# a power-up record of the core as the model bench writes it, flat over its last 2 us
proc core_record {name t {gain_factor 1.0} {ib 1.0} {vd1_shift 0.0} {law_factor 1.0} {drift 0.0} {good 3.3}} {
    set vd2 [true_vd2 $t]
    set vd1 [expr {$vd2 - [true_dvd $t] + $vd1_shift}]
    set vbg [expr {$vd2 + $gain_factor * [true_gain $t] * [true_dvd $t]}]
    set v1 [expr {$vd2 + 2.8 * [true_dvd $t]}]
    set lines {}
    foreach time {0.0 36e-6 37e-6 38e-6 39e-6 40e-6} {
        set row {}
        set moving [expr {$vbg + $drift * ($time - 40e-6) / 4e-6}]
        foreach value [list 3.3 $vd1 $vd2 $v1 $moving $moving $good $ib -1e-6 [expr {$law_factor * [true_dvd $t]}]] {
            lappend row $time [expr {$time == 0.0 ? 0.0 : $value}]
        }
        lappend lines [join $row " "]
    }
    return [makeFile [join $lines \n] $name]
}

proc modelled {core temperatures} {
    lmap t $temperatures {
        expr {[fit::polyval [dict get $core vd2] $t 27] + [fit::polyval [dict get $core gain] $t 27] * [fit::polyval [dict get $core dvd] $t 27]}
    }
}

proc reference {temperatures} {
    lmap t $temperatures {expr {[true_vd2 $t] + [true_gain $t] * [true_dvd $t]}}
}

set fitTemperatures {-25 35 95 125}
set tcTemperatures {-25 -10 5 20 35 50 65 80 95 110 125}

# polynomials

test polyfit-quadratic {a quadratic is recovered from five points} -body {
    set xs {-25 0 25 75 125}
    set ys [lmap x $xs {expr {1.2 - 2e-3 * ($x - 27) + 5e-6 * ($x - 27) ** 2}}]
    lmap c [fit::polyfit $xs $ys 2 27] {format %.4g $c}
} -result {1.2 -0.002 5e-06}

test polyfit-cubic {a cubic through four points is exact} -body {
    set xs {-25 35 95 125}
    set ys [lmap x $xs {expr {1.0 + 1e-4 * $x - 2e-6 * $x ** 2 + 3e-8 * $x ** 3}}]
    lmap c [fit::polyfit $xs $ys 3] {format %.4g $c}
} -result {1 0.0001 -2e-06 3e-08}

test polyfit-line {a line through two points} -body {
    lmap c [fit::polyfit {0 10} {1 3} 1] {format %.6g $c}
} -result {1 0.2}

test polyfit-short {three points cannot fix a cubic} -body {
    fit::polyfit {0 1 2} {0 1 4} 3
} -returnCodes error -match glob -result {*cannot fix*}

test polyfit-garbled {a value that is not a number is refused} -body {
    fit::polyfit {0 1 2} {0 x 4} 1
} -returnCodes error -match glob -result {*not a number*}

# the core from its power-ups

test core-recovered {vbg fitted at -25, 35, 95 and 125 C agrees within 0.2 mV at all eleven temperatures} -body {
    set points [lmap t $fitTemperatures {fit::core_point [core_record core_$t.txt $t] $t}]
    set core [fit::core $points 27]
    lassign [fit::worst_difference $tcTemperatures [modelled $core $tcTemperatures] [reference $tcTemperatures]] - worst
    expr {$worst < 0.2e-3}
} -result 1

test core-gain-factor {a gain off by 2 gives an error far above 2 mV} -body {
    set saved $fit::gain_window
    set fit::gain_window {1 20}
    set points [lmap t $fitTemperatures {fit::core_point [core_record core_$t.txt $t 2.0] $t}]
    set fit::gain_window $saved
    set core [fit::core $points 27]
    lassign [fit::worst_difference $tcTemperatures [modelled $core $tcTemperatures] [reference $tcTemperatures]] - worst
    expr {$worst > 0.3}
} -result 1

test core-gain-refused {a point where the cells sit far from their gain (vbg near 30 mV) is refused} -body {
    fit::core_point [core_record core_125.txt 125 -7.0] 125
} -returnCodes error -match glob -result {*refused*gain*}

test core-ib-high {a point with Ib at 4 uA, as in the overshoot after the injection, is refused} -body {
    fit::core_point [core_record core_50.txt 50 1.0 4.0] 50
} -returnCodes error -match glob -result {*refused*above*}

test core-moving {a point where vbg still moves 5 mV in 4 us is refused} -body {
    fit::core_point [core_record core_50.txt 50 1.0 1.0 0.0 1.0 5e-3] 50
} -returnCodes error -match glob -result {*refused*moved*}

test core-good-low {a point where good_hv is low is refused} -body {
    fit::core_point [core_record core_50.txt 50 1.0 1.0 0.0 1.0 0.0 0.0] 50
} -returnCodes error -match glob -result {*refused*good_hv*}

test core-gain-recovered {the cells' gain at 27 C is recovered} -body {
    set points [lmap t $fitTemperatures {fit::core_point [core_record core_$t.txt $t] $t}]
    format %.3f [fit::polyval [dict get [fit::core $points 27] gain] 27 27]
} -result 7.650

test core-dvd-refused {a point whose Delta VD is 5 mV off the diodes' own is refused} -body {
    fit::core_point [core_record core_50.txt 50 1.0 1.0 5e-3] 50
} -returnCodes error -match glob -result {*refused*Delta VD*}

test core-dvd-law {Delta VD 4.4% above VT ln 8 is taken when the lone units give the same} -body {
    set point [fit::core_point [core_record core_125.txt 125 1.0 1.0 [expr {-0.044 * [true_dvd 125]}] 1.044] 125]
    format %.3f [expr {[dict get $point dvd] / [true_dvd 125]}]
} -result 1.044

test core-dvd-law-refused {Delta VD at VT ln 8 is refused when the lone units give 4.4% more} -body {
    fit::core_point [core_record core_125.txt 125 1.0 1.0 0.0 1.044] 125
} -returnCodes error -match glob -result {*refused*diodes*}

test core-law-missing {a record whose lone units give no Delta VD is refused} -body {
    fit::core_point [core_record core_50.txt 50 1.0 1.0 0.0 0.0] 50
} -returnCodes error -match glob -result {*lone units give no*}

test core-ib-refused {a point where Ib does not run is refused} -body {
    fit::core_point [core_record core_50.txt 50 1.0 0.2] 50
} -returnCodes error -match glob -result {*refused*not running*}

test core-missing {a missing record is an error} -body {
    fit::core_point [file join $cases no_such_record.txt] 50
} -returnCodes error -match glob -result {*cannot read*}

test core-garbled {a record with a field that is not a number is an error} -body {
    fit::core_point [file join $cases model_core_garbled.txt] 27
} -returnCodes error -match glob -result {*not a number*}

test core-truncated {a record with a short last line is an error} -body {
    fit::core_point [file join $cases model_core_truncated.txt] 27
} -returnCodes error -match glob -result {*fields*}

test core-short-record {a record that ends before the averaging window is an error} -body {
    set path [makeFile "0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\n1e-6 1 1e-6 1 1e-6 1 1e-6 1 1e-6 1 1e-6 1 1e-6 1 1e-6 1 1e-6 1 1e-6 1" short.txt]
    fit::core_point $path 27
} -returnCodes error -match glob -result {*before*}

# picking the worst

test worst-order {the larger difference is picked in either order} -body {
    set rising [fit::worst_difference {0 10} {1.0 1.0} {1.0001 1.0005}]
    set falling [fit::worst_difference {0 10} {1.0 1.0} {1.0005 1.0001}]
    lmap worst [list $rising $falling] {format "%g %.2g" {*}$worst}
} -result {{10 0.0005} {0 0.0005}}

test worst-sign {a model below the reference counts as one above it} -body {
    lindex [fit::worst_difference {0 10} {1.0 0.9990} {1.0005 1.0}] 0
} -result 10

test worst-count {a reference with a missing temperature is refused} -body {
    fit::worst_difference {0 10 20} {1 1 1} {1 1}
} -returnCodes error -match glob -result {*temperatures*}

test worst-garbled {a value that is not a number is refused, not taken as zero} -body {
    fit::worst_difference {0 10} {1 nan} {1 1}
} -returnCodes error -match glob -result {*not a number*}

test worst-empty {no temperatures is an error} -body {
    fit::worst_difference {} {} {}
} -returnCodes error -match glob -result {*no temperatures*}

# buffer settling

proc kick_record {slew tau drop {edge 100e-9} {stop 400e-9}} {
    set times {}
    set values {}
    set value 1.0
    set step 0.1e-9
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        if {$time >= $edge && $time < $edge + $step} {
            set value [expr {$value - $drop}]
        } elseif {$time > $edge} {
            set linear [expr {(1.0 - $value) * (1.0 - exp(-$step / $tau))}]
            set value [expr {$value + min($linear, $slew * $step)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test kick-known {slew rate and time constant of a known recovery} -body {
    lassign [kick_record 5e6 10e-9 0.09] times values
    lassign [fit::kick_response $times $values 100e-9 250e-9 5e-3 0.3e-3] slew tau
    list [format %.2f [expr {$slew / 1e6}]] [format %.2f [expr {$tau * 1e9}]]
} -result {5.00 10.00}

test kick-factor {a time constant twice as long is measured twice as long} -body {
    lassign [kick_record 5e6 20e-9 0.09] times values
    lassign [fit::kick_response $times $values 100e-9 290e-9 5e-3 0.3e-3] slew tau
    format %.2f [expr {$tau * 1e9}]
} -result 20.00

test kick-none {a record without a kick is refused} -body {
    lassign [kick_record 5e6 10e-9 0.0] times values
    fit::kick_response $times $values 100e-9 250e-9 5e-3 0.3e-3
} -returnCodes error -match glob -result {*no kick*}

test kick-errors-order {the errors after each kick keep their order, larger first or last} -body {
    set times {0 1e-9 2e-9 101e-9 201e-9}
    list [lmap error [fit::kick_errors $times {1 1 1 0.999 0.9998} {3e-9 103e-9} 98e-9] {format %.1e $error}] \
        [lmap error [fit::kick_errors $times {1 1 1 0.9998 1.001} {3e-9 103e-9} 98e-9] {format %.1e $error}]
} -result {{1.0e-03 2.0e-04} {2.0e-04 1.0e-03}}

test decay-known {the time constant of a decaying offset} -body {
    set times {}
    set offsets {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 50e-9}]
        lappend offsets [expr {-2e-3 * exp(-$i * 50e-9 / 1.5e-6)}]
    }
    format %.3f [expr {[fit::decay $times $offsets 0 5e-6] * 1e6}]
} -result 1.500

test decay-sign {an offset that changes sign is refused} -body {
    fit::decay {0 1 2 3 4 5} {1 0.5 0.2 -0.1 0.05 0.02} 0 5
} -returnCodes error -match glob -result {*sign*}

# the parameter file

test overrides-written {overrides are written as an instance's parameter list} -body {
    set path [file join [temporaryDirectory] fit.svh]
    fit::write_overrides $path {gain_0 7.65 tau_fast 8.2}
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete $path
    lrange [split [string trim $text] \n] 1 end
} -result {{    .gain_0(7.65),} {    .tau_fast(8.2)}}

test overrides-garbled {a parameter that is not a number is refused} -body {
    fit::write_overrides [file join [temporaryDirectory] refused.svh] {gain_0 {}}
} -returnCodes error -match glob -result {*not a number*}

# decks

test deck-without {a cell that the netlist holds is left out of the deck, others stay} -body {
    deck::without ".subckt gelref vdd vss\nx1 a b core\n.ends gelref\n.subckt core a b\nr1 a b 1k\n.ends core\nvdd vdd 0 3.3" {gelref}
} -result ".subckt core a b\nr1 a b 1k\n.ends core\nvdd vdd 0 3.3"

test deck-defined {the subcircuits of a netlist are found whatever their case} -body {
    deck::defined [makeFile ".SUBCKT Gelref vdd vss\n.ends\n* .subckt old\n.subckt c_dec vref vss\n.ends" netlist.spice]
} -result {gelref c_dec}

cleanupTests
