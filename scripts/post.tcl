#!/usr/bin/env tclsh
# Figures from the waveforms that a bench wrote into $SIGNOFF_DIR (or the folder given last).
# Usage: post.tcl kick|main|startup|mode|tc|loop ?folder?

source [file join [file dirname [info script]] measure.tcl]

proc folder {} {
    global argv env
    if {[llength $argv] > 1} {
        return [lindex $argv 1]
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "post: no folder given and SIGNOFF_DIR is not set"
    }
    return $env(SIGNOFF_DIR)
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# time, vref, gate drive of the connecting kick switch
proc kick {} {
    lassign [measure::read_columns [file join [folder] kick.txt]] times vref - drive
    set edges [measure::rising_edges $times $drive [expr {[tcl::mathfunc::max {*}$drive] / 2.0}]]
    if {[llength $edges] != 1} {
        error "post: expected one kick, found [llength $edges]"
    }
    figure settle_ns [expr {[measure::settle_time $times $vref [lindex $edges 0] 0.5e-3] * 1e9}]
}

# ten kicks of a conversion; the error is taken 100 ns after each kick against the value
# settled before the first
proc main {} {
    lassign [measure::read_columns [file join [folder] main.txt]] times vref - drive
    set edges [measure::rising_edges $times $drive [expr {[tcl::mathfunc::max {*}$drive] / 2.0}]]
    if {[llength $edges] != 10} {
        error "post: expected ten kicks, found [llength $edges]"
    }
    set before [measure::at $times $vref [expr {[lindex $edges 0] - 2e-9}]]
    figure vref_v [lindex $vref end]
    figure bit_error_mv [expr {[measure::worst_error $times $vref $edges 100e-9 $before] * 1e3}]
}

# supply ramp: arrival within 1%, the error while good is high, and the first rise of good,
# which is also the release of the filter bypass
proc startup {} {
    lassign [measure::read_columns [file join [folder] startup.txt]] times vref - good
    figure t_start_us [expr {[measure::arrival_time $times $vref 0.01] * 1e6}]
    set threshold [expr {[tcl::mathfunc::max {*}$good] / 2.0}]
    figure good_error_pct [expr {[measure::error_while_high $times $vref $good $threshold] * 100}]
    set rises [measure::rising_edges $times $good $threshold]
    figure release_us [expr {[lindex $rises 0] * 1e6}]

    # the wait that the controller's POWERUP_CYCLES must cover after good rises
    set final [lindex $vref end]
    set settled [measure::arrival_time $times $vref [expr {0.5e-3 / abs($final)}]]
    figure settle_after_good_us [expr {max(0.0, ($settled - [lindex $rises 0]) * 1e6)}]
}

# integral of values over [from, to] by trapezoids
proc integral {times values from to} {
    lassign [measure::window $times $values $from $to] windowTimes windowValues
    set sum 0.0
    foreach t0 [lrange $windowTimes 0 end-1] t1 [lrange $windowTimes 1 end] \
        v0 [lrange $windowValues 0 end-1] v1 [lrange $windowValues 1 end] {
        set sum [expr {$sum + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
    }
    return $sum
}

# charge that the buffer drew from c_filt over [edge - 10 ns, edge + span]: what c_filt lost
# plus what the filter resistance brought in meanwhile, with the offset of vfilt from vbg
proc edge_charge {times offsets edge capacitance tau span} {
    set from [expr {$edge - 10e-9}]
    set to [expr {$edge + $span}]
    set lost [expr {[measure::at $times $offsets $from] - [measure::at $times $offsets $to]}]
    set brought [expr {-[integral $times $offsets $from $to] / $tau}]
    return [expr {$capacitance * ($lost + $brought)}]
}

# fast raised at the end of a long low-power dwell, lowered after 10 us, a kick in low-power
# mode, then toggles 1 us apart, and last a known charge into the filter node
proc mode {} {
    lassign [measure::read_columns [file join [folder] mode.txt]] \
        times vref - drive - connect - vfilt - vbg - calibration - ready
    set threshold [expr {[tcl::mathfunc::max {*}$drive] / 2.0}]
    set raised [measure::rising_edges $times $drive $threshold]
    set lowered [measure::falling_edges $times $drive $threshold]
    set kicks [measure::rising_edges $times $connect [expr {[tcl::mathfunc::max {*}$connect] / 2.0}]]
    set calibrations [measure::rising_edges $times $calibration 0.5]
    if {[llength $raised] < 2 || [llength $raised] != [llength $lowered] || [llength $kicks] != 1
        || [llength $calibrations] != 1} {
        error "post: expected rises and falls of fast in pairs, at least two of each, one kick and one calibration"
    }
    set toggles [lsort -real [concat $raised $lowered]]
    set events [list [lindex $raised 0] [lindex $lowered 0] [lindex $kicks 0] \
        {*}[lrange $toggles 2 end] [lindex $calibrations 0] [lindex $times end]]
    if {[lsort -real $events] ne $events} {
        error "post: the toggles of fast, the kick and the calibration are out of order"
    }

    set switch 0.0
    # a window stops 10 ns before the next event, whose switch starts to conduct before
    # its drive crosses half swing
    foreach from [lrange $events 0 1] to [lrange $events 1 2] {
        lassign [measure::window $times $vref $from [expr {$to - 10e-9}]] windowTimes windowValues
        set switch [expr {max($switch, [measure::settle_time $windowTimes $windowValues $from 0.5e-3 0.0])}]
    }
    figure switch_ns [expr {$switch * 1e9}]
    lassign [measure::window $times $vref [lindex $events 2] [expr {[lindex $events 3] - 10e-9}]] \
        windowTimes windowValues
    figure kick_settle_ns [expr {[measure::settle_time $windowTimes $windowValues [lindex $events 2] 0.5e-3] * 1e9}]

    # vref while the controller's ready is high, against the settled value of each window between
    # events; the kick's and the calibration's windows are left out, because both move vref on purpose
    if {[llength $ready] != [llength $times]} {
        error "post: the record has no ready column"
    }
    set readyThreshold [expr {[tcl::mathfunc::max {*}$ready] / 2.0}]
    if {$readyThreshold < 0.25} {
        error "post: ready never rises"
    }
    set windows [list [lindex $times 0] [lindex $events 0] [lindex $events 0] [lindex $events 1] \
        [lindex $events 1] [lindex $events 2]]
    foreach from [lrange $events 3 end-2] to [lrange $events 4 end-1] {
        lappend windows $from $to
    }
    set readyError 0.0
    set readySeen 0
    foreach {from to} $windows {
        lassign [measure::window $times $vref $from [expr {$to - 10e-9}]] windowTimes windowValues
        lassign [measure::window $times $ready $from [expr {$to - 10e-9}]] - windowReady
        set count [llength $windowValues]
        set final [measure::mean [lrange $windowValues [expr {$count - max(1, $count / 10)}] end]]
        foreach value $windowValues level $windowReady {
            if {$level > $readyThreshold} {
                set readyError [expr {max($readyError, abs($value - $final))}]
                set readySeen 1
            }
        }
    }
    if {!$readySeen} {
        error "post: ready is never high outside the kick and the calibration"
    }
    figure ready_error_mv [expr {$readyError * 1e3}]

    # the calibration charge against the step of vfilt 30 ns after it, and the decay of vfilt from
    # 0.3 to 1.6 us against its level before; vbg answers the charge through the filter and moves by
    # a third of the step, so neither the step nor the decay is taken against vbg
    set pulse [lindex $calibrations 0]
    if {$pulse + 1.6e-6 > [lindex $times end]} {
        error "post: the record ends less than 1.6 us after the calibration"
    }
    set charge [expr {1e-6 * [integral $times $calibration [expr {$pulse - 10e-9}] [expr {$pulse + 30e-9}]]}]
    set offsets {}
    foreach filtered $vfilt reference $vbg {
        lappend offsets [expr {$filtered - $reference}]
    }
    set base [measure::at $times $vfilt [expr {$pulse - 10e-9}]]
    set jump [expr {[measure::at $times $vfilt [expr {$pulse + 30e-9}]] - $base}]
    set early [expr {[measure::at $times $vfilt [expr {$pulse + 0.3e-6}]] - $base}]
    set late [expr {[measure::at $times $vfilt [expr {$pulse + 1.6e-6}]] - $base}]
    if {$jump <= 0 || $late <= 0 || $early <= $late} {
        error "post: vfilt does not step up and decay after the calibration"
    }
    set capacitance [expr {$charge / $jump}]
    set tau [expr {1.3e-6 / log($early / $late)}]
    figure c_filt_pf [expr {$capacitance * 1e12}]
    figure tau_filter_us [expr {$tau * 1e6}]

    # each span ends 100 ns before the next toggle; the first rise and fall follow long
    # dwells, the last ones dwells of 1 us
    set largest 0.0
    foreach {name edge} [list rise [lindex $raised 0] fall [lindex $lowered 0] \
        rise_short [lindex $raised end] fall_short [lindex $lowered end]] {
        set charge [edge_charge $times $offsets $edge $capacitance $tau 0.9e-6]
        figure charge_${name}_fc [expr {$charge * 1e15}]
        set largest [expr {max($largest, abs($charge))}]
    }
    figure charge_fc [expr {$largest * 1e15}]
}

# temperature sweep of vref
# the box coefficient over the eleven temperatures from -25 to 125 C, and no fewer
proc tc {} {
    lassign [measure::read_columns [file join [folder] tc.txt]] temperatures vref
    set expected {}
    for {set temperature -25} {$temperature <= 125} {incr temperature 15} {
        lappend expected $temperature
    }
    if {[lmap value $temperatures {expr {round($value)}}] ne $expected} {
        error "tc: temperatures $temperatures, expected $expected"
    }
    figure tc_ppm [measure::box_tc $temperatures $vref]
}

# loop gains at the break points of a bench, one pair of records for each break:
# loop_NAME.v.txt holds Tv = -v(driver)/v(load) of the voltage run, and loop_NAME.i.txt
# Ti = -i(driver)/i(load) of the current run. NAME gives the figure NAME_deg and may carry
# a case after a dot, and each figure takes the least margin of its cases. pm_deg is the least
# margin of every break, and NAME_probe_deg the margin that Tv alone would give.
proc complex_column {path} {
    set columns [measure::read_columns $path]
    if {[llength $columns] != 3} {
        error "post: $path has [llength $columns] columns, expected frequency, real and imaginary"
    }
    lassign $columns frequencies reals imaginaries
    return [list $frequencies [lmap re $reals im $imaginaries {list $re $im}]]
}

proc loop {} {
    set records [lsort [glob -nocomplain -directory [folder] loop_*.v.txt]]
    if {[llength $records] == 0} {
        error "post: no loop records in [folder]"
    }
    foreach record $records {
        set case [string range [file tail $record] 5 end-6]
        set name [lindex [split $case .] 0]
        lassign [complex_column $record] frequencies voltageGains
        lassign [complex_column [file join [folder] loop_$case.i.txt]] currentFrequencies currentGains
        if {$frequencies ne $currentFrequencies} {
            error "post: the voltage and current runs of $case have different frequencies"
        }
        set gains [measure::double_injection $voltageGains $currentGains]
        lassign [measure::phase_margin $frequencies $gains] crossing margin
        lassign [measure::phase_margin $frequencies $voltageGains] - probe
        if {![info exists margins($name)] || $margin < $margins($name)} {
            set margins($name) $margin
            set crossings($name) $crossing
        }
        if {![info exists probes($name)] || $probe < $probes($name)} {
            set probes($name) $probe
        }
    }

    set names [lsort [array names margins]]
    if {"pm" in $names && [llength $names] > 1} {
        error "post: a break named pm stands beside others"
    }
    set least ""
    foreach name $names {
        if {$name ne "pm"} {
            figure ${name}_deg $margins($name)
        }
        figure ${name}_probe_deg $probes($name)
        figure ${name}_ugf_khz [expr {$crossings($name) / 1e3}]
        if {$least eq "" || $margins($name) < $least} {
            set least $margins($name)
        }
    }
    figure pm_deg $least
}

set kind [lindex $argv 0]
if {$kind ni {kick main startup mode tc loop}} {
    puts stderr "usage: post.tcl kick|main|startup|mode|tc|loop ?folder?"
    exit 2
}
if {[catch {$kind} message]} {
    puts stderr $message
    exit 1
}
