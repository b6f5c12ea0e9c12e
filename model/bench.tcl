#!/usr/bin/env tclsh
# command of the model bench; run by signoff at each corner

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here fit.tcl]

namespace eval bench {
    variable fit_temperatures {-25 35 95 125}
    variable tc_temperatures {-25 -10 5 20 35 50 65 80 95 110 125}
    variable temp_center 27.0
    variable started [clock milliseconds]
}

proc bench::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        error "bench: SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

proc bench::note {text} {
    variable started
    puts [format "\[%6.1f s\] %s" [expr {([clock milliseconds] - $started) / 1000.0}] $text]
    flush stdout
}

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc bench::simulate {source name {parameters {}}} {
    deck::assemble $source [file join [setting DIR] $name.sp] [setting HEADER] [setting NETLIST] $parameters
    deck::run [setting DIR] $name
    note "$name done"
}

proc bench::icarus {testbench parameters} {
    variable ::here
    set folder [setting DIR]
    set options {}
    dict for {name value} $parameters {
        lappend options -P$testbench.$name=$value
    }
    set image [file join $folder $testbench.vvp]
    exec iverilog -g2012 -I $folder {*}$options -s $testbench -o $image \
        [file join $here gelref_model.sv] [file join $here $testbench.sv]
    exec sh -c "cd '$folder' && vvp -n '$image' > '$testbench.log' 2>&1"
    note "$testbench done"
}

# coefficients of a fitted cubic as deck parameters, name_0 to name_3
proc bench::coefficients {name coefficients {scale 1.0}} {
    set result {}
    set index 0
    foreach coefficient [concat $coefficients [lrepeat [expr {4 - [llength $coefficients]}] 0.0]] {
        dict set result ${name}_$index [format %.10g [expr {$scale * $coefficient}]]
        incr index
    }
    return $result
}

proc bench::main {} {
    variable fit_temperatures
    variable tc_temperatures
    variable temp_center
    set folder [setting DIR]
    set vdd [setting VDD]
    set corner_temp [setting TEMP]
    deck::spiceinit $folder

    # core from its power-ups
    simulate model/core_powerup.spice core_powerup
    set points {}
    set refused {}
    foreach temperature $fit_temperatures {
        if {[catch {fit::core_point [file join $folder core_$temperature.txt] $temperature} point]} {
            lappend refused $point
            continue
        }
        note [format "core at %4g C: VD2 %.5f V, Delta VD %.3f mV (%.4f of VT ln 8), g %.4f, vbg %.5f V, Ib %.3f uA" \
            $temperature [dict get $point vd2] [expr {[dict get $point dvd] * 1e3}] [dict get $point ideal_ratio] \
            [dict get $point gain] [dict get $point vbg] [dict get $point ib]]
        lappend points $point
    }
    if {[llength $refused] > 0} {
        error [join $refused \n]
    }
    set core [fit::core $points $temp_center]
    set vbg_values [lmap point $points {dict get $point vbg}]
    set vbg [fit::polyfit $fit_temperatures $vbg_values [expr {min(3, [llength $points] - 1)}] $temp_center]

    # start-up from the power-up nearest the corner's temperature
    set nearest [lindex [lsort -real -index 1 [lmap temperature $fit_temperatures \
        {list $temperature [expr {abs($temperature - $corner_temp)}]}]] 0 0]
    lassign [fit::startup [file join $folder core_$nearest.txt]] vdd_run good_delay

    # buffer on the filter, driven by the fitted core
    set parameters [dict merge [dict create temp_center $temp_center corner_temp $corner_temp] \
        [coefficients vbg $vbg] [coefficients ibuf [dict get $core ibuf] -1.0]]
    simulate model/buffer_block.spice buffer_block $parameters
    set offsets {}
    foreach temperature $fit_temperatures {
        lassign [measure::read_columns [file join $folder buffer_offset_$temperature.txt]] - offset
        if {[llength $offset] != 1} {
            error "bench: buffer_offset_$temperature.txt holds [llength $offset] values, expected one"
        }
        lappend offsets [lindex $offset 0]
    }
    set offset [fit::polyfit $fit_temperatures $offsets [expr {min(3, [llength $offsets] - 1)}] $temp_center]

    lassign [measure::read_columns [file join $folder buffer_steps.txt]] times vref - vfilt - vbg_block - fast - connect
    set kicks [measure::rising_edges $times $connect [expr {$vdd / 2.0}]]
    set falls [measure::falling_edges $times $fast [expr {[tcl::mathfunc::max {*}$fast] / 2.0}]]
    set rises [measure::rising_edges $times $fast [expr {[tcl::mathfunc::max {*}$fast] / 2.0}]]
    if {[llength $kicks] != 2 || [llength $falls] != 1 || [llength $rises] != 1} {
        error "bench: the buffer block holds [llength $kicks] kicks, [llength $falls] falls and [llength $rises] rises of fast, expected 2, 1 and 1"
    }
    lassign [fit::kick_response $times $vref [lindex $kicks 0] 105e-9 5e-3 0.3e-3] slew_fast tau_fast
    lassign [fit::kick_response $times $vref [lindex $kicks 1] 2e-6 5e-3 0.3e-3] slew_lp tau_lp

    set filter_offsets [lmap filtered $vfilt input $vbg_block {expr {$filtered - $input}}]
    set filter_tau [fit::decay $times $filter_offsets 14.1e-6 16e-6]
    # read 600 ns after the edge, once the buffer's own recovery is over; at 150 ns the rise of
    # fast still showed -0.76 mV, of which -0.16 mV stayed on c_filt
    set filter_fall [fit::mode_step $times $filter_offsets [lindex $falls 0] $filter_tau 600e-9]
    set filter_rise [fit::mode_step $times $filter_offsets [lindex $rises 0] $filter_tau 600e-9]

    # steps of vref against vfilt at the changes of fast, and the low-power offset
    set buffer_offsets [lmap output $vref filtered $vfilt {expr {$output - $filtered}}]
    set fast_offset [measure::mean [lindex [measure::window $times $buffer_offsets 2.5e-6 2.99e-6] 1]]
    set lp_offset [measure::mean [lindex [measure::window $times $buffer_offsets 6.5e-6 6.99e-6] 1]]
    set steps {}
    foreach edge [list [lindex $falls 0] [lindex $rises 0]] before [list $fast_offset $lp_offset] {
        set peak 0.0
        foreach value [lindex [measure::window $times $buffer_offsets $edge [expr {$edge + 100e-9}]] 1] {
            if {abs($value - $before) > abs($peak)} {
                set peak [expr {$value - $before}]
            }
        }
        lappend steps $peak
    }

    # time constants and slew rates are taken with the kick connected, the model's with c_dec alone
    set load [expr {11.0 / 10.0}]
    set model [dict merge [dict create temp_center $temp_center] \
        [coefficients vd2 [dict get $core vd2]] [coefficients dvd [dict get $core dvd]] \
        [coefficients gain [dict get $core gain]] [coefficients offset $offset] \
        [dict create \
            lp_offset [expr {$lp_offset - $fast_offset}] \
            filter_tau [expr {$filter_tau * 1e9}] \
            vdd_run $vdd_run \
            good_delay [expr {$good_delay * 1e9}] \
            slew_fast [expr {$slew_fast * $load * 1e-9}] \
            tau_fast [expr {$tau_fast / $load * 1e9}] \
            slew_lp [expr {$slew_lp * $load * 1e-9}] \
            tau_lp [expr {$tau_lp / $load * 1e9}] \
            fall_step [lindex $steps 0] \
            rise_step [lindex $steps 1] \
            filter_fall_step $filter_fall \
            filter_rise_step $filter_rise]]
    fit::write_overrides [file join $folder gelref_fit.svh] $model
    dict for {name value} $model {
        note [format "fitted %-16s %.6g" $name $value]
    }

    # the whole reference at the temperatures of the tc bench
    simulate model/reference_tc.spice reference_tc
    set reference {}
    foreach temperature $tc_temperatures {
        set average [fit::averages [file join $folder reference_$temperature.txt] {vref ib} 38e-6 40e-6]
        if {[dict get $average ib] < $fit::running_ib_ua} {
            error [format "bench: the reference at %g C is not running (Ib %.3f uA)" $temperature [dict get $average ib]]
        }
        lappend reference [dict get $average vref]
    }

    # the model at the same temperatures
    icarus tc_tb [dict create vdd_level $vdd]
    set columns [measure::read_columns [file join $folder model_tc.txt]]
    if {[llength $columns] != [llength $tc_temperatures] + 1} {
        error "bench: model_tc.txt has [llength $columns] columns, expected [expr {[llength $tc_temperatures] + 1}]"
    }
    set modelled {}
    foreach column [lrange $columns 1 end] {
        lappend modelled [measure::mean $column]
    }
    set handle [open [file join $folder tc_compare.txt] w]
    foreach temperature $tc_temperatures value $modelled expected $reference {
        note [format "%4g C: model %.5f V, transistors %.5f V, difference %+.3f mV" \
            $temperature $value $expected [expr {($value - $expected) * 1e3}]]
        puts $handle "$temperature $value $expected"
    }
    close $handle
    lassign [fit::worst_difference $tc_temperatures $modelled $reference] worst_temperature worst
    figure vref_error_mv [expr {$worst * 1e3}]
    figure vref_error_temp_c $worst_temperature

    # ten kicks, transistors against the model
    simulate model/reference_kicks.spice reference_kicks
    lassign [measure::read_columns [file join $folder reference_kicks.txt]] times vref - connect
    set edges [measure::rising_edges $times $connect [expr {$vdd / 2.0}]]
    if {[llength $edges] != 10} {
        error "bench: the transistors' record holds [llength $edges] kicks, expected ten"
    }
    set transistor_errors [fit::kick_errors $times $vref $edges]

    icarus kicks_tb [dict create vdd_level $vdd temperature $corner_temp]
    lassign [measure::read_columns [file join $folder model_kicks.txt]] times vref kick
    set edges [measure::rising_edges $times $kick 0.5]
    if {[llength $edges] != 10} {
        error "bench: the model's record holds [llength $edges] kicks, expected ten"
    }
    set model_errors [fit::kick_errors $times $vref $edges]
    set index 0
    foreach model_error $model_errors transistor_error $transistor_errors {
        incr index
        note [format "kick %2d: model %.4f mV, transistors %.4f mV" $index \
            [expr {$model_error * 1e3}] [expr {$transistor_error * 1e3}]]
    }
    figure kick_error_mv [expr {[tcl::mathfunc::max {*}$model_errors] * 1e3}]
    figure kick_error_transistors_mv [expr {[tcl::mathfunc::max {*}$transistor_errors] * 1e3}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch bench::main message]} {
        puts stderr $message
        exit 1
    }
    bench::note "model bench done"
}
