package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. scripts post.tcl]

# a wrdata file of vref and the kick drive, one exponential recovery per kick
proc kick_record {path kicks tau {offsets {}}} {
    set handle [open $path w]
    set period 125e-9
    set start 1e-6
    set stop [expr {$start + $period * [llength $kicks] + 2e-6}]
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$stop * $index / 20000.0}]
        set vref 1.07
        set drive 0.0
        set kick 0
        foreach step $kicks {
            set edge [expr {$start + $kick * $period}]
            if {$time >= $edge} {
                set offset [expr {[llength $offsets] ? [lindex $offsets $kick] : 0.0}]
                set vref [expr {$vref - $step * exp(-($time - $edge) / $tau) + $offset * ($time >= $edge + 90e-9 && $time < $edge + $period)}]
                if {$time < $edge + 60e-9} {
                    set drive 3.3
                }
            }
            incr kick
        }
        puts $handle [format "%.9e %.9e %.9e %.9e" $time $vref $time $drive]
    }
    close $handle
}

proc value_of {text name} {
    if {![regexp "$name = (\\S+)" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

proc run_post {kind folder} {
    global script
    exec tclsh $script $kind $folder 2>@1
}

test post-kick-known {one kick with a 10 ns time constant settles in 52.7 ns} -setup {
    set folder [makeDirectory kick_known]
    kick_record [file join $folder kick.txt] {0.097} 10e-9
} -body {
    set settle [value_of [run_post kick $folder] settle_ns]
    expr {abs($settle - 52.68) < 0.3}
} -result 1

test post-kick-two {a record with two kicks is refused} -setup {
    set folder [makeDirectory kick_two]
    kick_record [file join $folder kick.txt] {0.097 0.097} 10e-9
} -body {
    run_post kick $folder
} -returnCodes error -match glob -result {*expected one kick, found 2*}

test post-kick-missing {a missing record is refused} -setup {
    set folder [makeDirectory kick_missing]
} -body {
    run_post kick $folder
} -returnCodes error -match glob -result {*cannot read*}

test post-main-order-a {a 2 mV error on the third kick is found} -setup {
    set folder [makeDirectory main_a]
    kick_record [file join $folder main.txt] {0.097 0.097 0.097 0.097 0.097 0.097 0.097 0.097 0.097 0.097} 10e-9 {0 0 -0.002 0 0 0 0 0 0 -0.001}
} -body {
    format %.2f [value_of [run_post main $folder] bit_error_mv]
} -result 2.00

test post-main-order-b {a 2 mV error on the last kick is found} -setup {
    set folder [makeDirectory main_b]
    kick_record [file join $folder main.txt] {0.097 0.097 0.097 0.097 0.097 0.097 0.097 0.097 0.097 0.097} 10e-9 {0 0 -0.001 0 0 0 0 0 0 -0.002}
} -body {
    format %.2f [value_of [run_post main $folder] bit_error_mv]
} -result 2.00

test post-main-nine {a conversion with nine kicks is refused} -setup {
    set folder [makeDirectory main_nine]
    kick_record [file join $folder main.txt] {0.097 0.097 0.097 0.097 0.097 0.097 0.097 0.097 0.097} 10e-9
} -body {
    run_post main $folder
} -returnCodes error -match glob -result {*expected ten kicks, found 9*}

# vref disturbed by each toggle of fast and by a kick, and vfilt by the charge that each toggle
# draws from c_filt (7 pF, 2.9 us); toggles at 2, 6, 12, 13, 14 and 15 us, the kick at 10 us
# and 20 fC of calibration at 16 us; ready falls at each toggle and returns readyLag later
proc mode_record {path steps taus {kickLead 0.0} {charges {0 0 0 0 0 0}} {calibrated 1}
    {readyLag 0.5e-6} {readyLevel 1.2} {readyColumn 1}} {
    lassign $steps raiseStep lowerStep kickStep
    lassign $taus raiseTau lowerTau kickTau
    set capacitance 7e-12
    set tau 2.9e-6
    set toggles {2e-6 6e-6 12e-6 13e-6 14e-6 15e-6}
    set handle [open $path w]
    for {set index 0} {$index <= 18000} {incr index} {
        set time [expr {$index * 1e-9}]
        set vref 1.07
        set drive 0.0
        foreach edge $toggles {
            if {$time >= $edge} {
                set drive [expr {1.2 - $drive}]
            }
        }
        set connect [expr {$time >= 10e-6 ? 3.3 : 0.0}]
        if {$time >= 2e-6 && $time < 6e-6} {
            set vref [expr {$vref + $raiseStep * exp(-($time - 2e-6) / $raiseTau)}]
        } elseif {$time >= 6e-6 && $time < 10e-6 - $kickLead} {
            set vref [expr {$vref + $lowerStep * exp(-($time - 6e-6) / $lowerTau)}]
        } elseif {$time >= 10e-6 - $kickLead} {
            set vref [expr {$vref - $kickStep * exp(-($time - 10e-6 + $kickLead) / $kickTau)}]
        }
        set vbg 1.07
        set vfilt $vbg
        foreach edge $toggles charge $charges {
            if {$time >= $edge} {
                set vfilt [expr {$vfilt - $charge / $capacitance * exp(-($time - $edge) / $tau)}]
            }
        }
        set calibration [expr {($calibrated && $time >= 16e-6 && $time < 16.02e-6) ? 1.0 : 0.0}]
        if {$calibrated && $time >= 16.02e-6} {
            set vfilt [expr {$vfilt + 20e-15 / $capacitance * exp(-($time - 16.02e-6) / $tau)}]
        }
        set ready $readyLevel
        foreach edge $toggles {
            if {$time >= $edge && $time < $edge + $readyLag} {
                set ready 0.0
            }
        }
        set line [format "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e" \
            $time $vref $time $drive $time $connect $time $vfilt $time $vbg $time $calibration]
        if {$readyColumn} {
            append line [format " %.9e %.9e" $time $ready]
        }
        puts $handle $line
    }
    close $handle
}

test post-mode-raise {a slow recovery after fast rises sets the switch time} -setup {
    set folder [makeDirectory mode_raise]
    mode_record [file join $folder mode.txt] {0.01 0.002 0.097} {100e-9 20e-9 100e-9}
} -body {
    set text [run_post mode $folder]
    list [format %.0f [value_of $text switch_ns]] [format %.0f [value_of $text kick_settle_ns]]
} -result {300 527}

test post-mode-lower {a slow recovery after fast falls sets the switch time} -setup {
    set folder [makeDirectory mode_lower]
    mode_record [file join $folder mode.txt] {0.002 -0.01 0.097} {20e-9 100e-9 100e-9}
} -body {
    format %.0f [value_of [run_post mode $folder] switch_ns]
} -result 300

test post-mode-quiet {toggles that stay within 0.5 mV take no time} -setup {
    set folder [makeDirectory mode_quiet]
    mode_record [file join $folder mode.txt] {0.0003 -0.0003 0.097} {20e-9 20e-9 100e-9}
} -body {
    format %.0f [value_of [run_post mode $folder] switch_ns]
} -result 0

test post-mode-kick-lead {a kick switch that conducts 5 ns before its drive crosses half swing stays out of the switch window} -setup {
    set folder [makeDirectory mode_lead]
    mode_record [file join $folder mode.txt] {0.002 -0.01 0.097} {20e-9 100e-9 100e-9} 5e-9
} -body {
    format %.0f [value_of [run_post mode $folder] switch_ns]
} -result 300

test post-mode-calibration {the calibration gives c_filt and the filter time constant} -setup {
    set folder [makeDirectory mode_calibration]
    mode_record [file join $folder mode.txt] {0.002 -0.002 0.097} {20e-9 20e-9 100e-9}
} -body {
    set text [run_post mode $folder]
    list [format %.1f [value_of $text c_filt_pf]] [format %.1f [value_of $text tau_filter_us]]
} -result {7.0 2.9}

test post-mode-charge {each toggle's charge is found, the short dwells despite the decay of the one before} -setup {
    set folder [makeDirectory mode_charge]
    mode_record [file join $folder mode.txt] {0.002 -0.002 0.097} {20e-9 20e-9 100e-9} 0.0 \
        {-6e-15 6e-15 -20e-15 20e-15 -3e-15 4e-15}
} -body {
    set text [run_post mode $folder]
    set charges {}
    foreach name {rise fall rise_short fall_short} {
        lappend charges [format %.1f [value_of $text charge_${name}_fc]]
    }
    lappend charges [format %.1f [value_of $text charge_fc]]
} -result {-6.0 6.0 -3.0 4.0 6.0}

test post-mode-uncalibrated {a record without the calibration charge is refused} -setup {
    set folder [makeDirectory mode_uncalibrated]
    mode_record [file join $folder mode.txt] {0.002 -0.002 0.097} {20e-9 20e-9 100e-9} 0.0 {0 0 0 0 0 0} 0
} -body {
    run_post mode $folder
} -returnCodes error -match glob -result {*one calibration*}

test post-mode-ready-rise {ready 300 ns after fast rises sees vref 10 mV e^-3 away; the kick stays out} -setup {
    set folder [makeDirectory mode_ready_rise]
    mode_record [file join $folder mode.txt] {0.01 0.002 0.097} {100e-9 20e-9 100e-9} 0.0 {0 0 0 0 0 0} 1 300e-9
} -body {
    format %.3f [value_of [run_post mode $folder] ready_error_mv]
} -result 0.498

test post-mode-ready-fall {ready 300 ns after fast falls sees the larger error of the fall} -setup {
    set folder [makeDirectory mode_ready_fall]
    mode_record [file join $folder mode.txt] {0.005 -0.01 0.097} {100e-9 100e-9 100e-9} 0.0 {0 0 0 0 0 0} 1 300e-9
} -body {
    format %.3f [value_of [run_post mode $folder] ready_error_mv]
} -result 0.498

test post-mode-ready-early {ready 150 ns after fast rises sees 10 mV e^-1.5} -setup {
    set folder [makeDirectory mode_ready_early]
    mode_record [file join $folder mode.txt] {0.01 0.002 0.097} {100e-9 20e-9 100e-9} 0.0 {0 0 0 0 0 0} 1 150e-9
} -body {
    format %.3f [value_of [run_post mode $folder] ready_error_mv]
} -result 2.231

test post-mode-ready-low {a record where ready never rises is refused} -setup {
    set folder [makeDirectory mode_ready_low]
    mode_record [file join $folder mode.txt] {0.01 0.002 0.097} {100e-9 20e-9 100e-9} 0.0 {0 0 0 0 0 0} 1 300e-9 0.0
} -body {
    run_post mode $folder
} -returnCodes error -match glob -result {*ready never rises*}

test post-mode-ready-missing {a record without the ready column is refused} -setup {
    set folder [makeDirectory mode_ready_missing]
    mode_record [file join $folder mode.txt] {0.01 0.002 0.097} {100e-9 20e-9 100e-9} 0.0 {0 0 0 0 0 0} 1 300e-9 1.2 0
} -body {
    run_post mode $folder
} -returnCodes error -match glob -result {*no ready column*}

test post-unknown {an unknown figure kind is refused} -body {
    run_post noise [temporaryDirectory]
} -returnCodes error -match glob -result {*usage*}


# a wrdata file of vref rising to 1.07 V with a 2 us time constant from 10 us, and good from rise_us
proc startup_record {path rise_us} {
    set handle [open $path w]
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {40e-6 * $index / 4000.0}]
        set vref [expr {$time < 10e-6 ? 0.0 : 1.07 * (1.0 - exp(-($time - 10e-6) / 2e-6))}]
        set good [expr {$time >= $rise_us * 1e-6 ? 1.2 : 0.0}]
        puts $handle [format "%.9e %.9e %.9e %.9e" $time $vref $time $good]
    }
    close $handle
}

test post-startup-known {arrival at 10 + 2 ln 100 us, good from 25 us} -setup {
    set folder [makeDirectory startup_known]
    startup_record [file join $folder startup.txt] 25.0
} -body {
    set text [run_post startup $folder]
    list [expr {abs([value_of $text t_start_us] - 19.21) < 0.02}] \
        [expr {abs([value_of $text release_us] - 25.0) < 0.02}] \
        [expr {abs([value_of $text good_error_pct] - 0.055) < 0.002}]
} -result {1 1 1}

test post-startup-wait {vref within 0.5 mV 15.34 us after its start, so 0.34 us after good at 25 us and 10.34 us after good at 15 us} -setup {
    set late [makeDirectory startup_wait_late]
    startup_record [file join $late startup.txt] 25.0
    set early [makeDirectory startup_wait_early]
    startup_record [file join $early startup.txt] 15.0
} -body {
    list [expr {abs([value_of [run_post startup $late] settle_after_good_us] - 0.34) < 0.02}] \
        [expr {abs([value_of [run_post startup $early] settle_after_good_us] - 10.34) < 0.02}]
} -result {1 1}

test post-startup-early {good that rises before the arrival reads a larger error} -setup {
    set folder [makeDirectory startup_early]
    startup_record [file join $folder startup.txt] 15.0
} -body {
    set text [run_post startup $folder]
    list [expr {abs([value_of $text release_us] - 15.0) < 0.02}] [expr {[value_of $text good_error_pct] > 5}]
} -result {1 1}

proc tc_record {path temperatures} {
    set handle [open $path w]
    foreach temperature $temperatures {
        puts $handle [format "%.10e %.10e" $temperature [expr {1.013 + 2e-7 * ($temperature - 50) ** 2}]]
    }
    close $handle
}

test post-tc-known {a parabola over -25 to 125 C gives its box coefficient} -setup {
    set folder [makeDirectory tc_known]
    tc_record [file join $folder tc.txt] {-25 -10 5 20 35 50 65 80 95 110 125}
} -body {
    format %.1f [value_of [run_post tc $folder] tc_ppm]
} -result [format %.1f [expr {(2e-7 * 75 ** 2) / (1.013 + 2e-7 * 75 ** 2 / 2) / 150 * 1e6}]]

test post-tc-merged {a record whose first two temperatures ran together is refused} -setup {
    set folder [makeDirectory tc_merged]
    tc_record [file join $folder tc.txt] {-35 5 20 35 50 65 80 95 110 125}
} -body {
    run_post tc $folder
} -returnCodes error -match glob -result {*expected -25 -10 5*}

test post-startup-never {a record where good never rises is refused} -setup {
    set folder [makeDirectory startup_never]
    startup_record [file join $folder startup.txt] 100.0
} -body {
    run_post startup $folder
} -returnCodes error -match glob -result {*never rose*}

cleanupTests
