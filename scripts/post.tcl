#!/usr/bin/env tclsh
# Figures from the waveforms that a bench wrote into $SIGNOFF_DIR (or the folder given last).
# Usage: post.tcl kick|main|startup|mode|tc ?folder?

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
}

# fast raised, then lowered, then a kick in low-power mode; each window ends at the next event
proc mode {} {
    lassign [measure::read_columns [file join [folder] mode.txt]] times vref - drive - connect
    set threshold [expr {[tcl::mathfunc::max {*}$drive] / 2.0}]
    set raised [measure::rising_edges $times $drive $threshold]
    set lowered [measure::falling_edges $times $drive $threshold]
    set kicks [measure::rising_edges $times $connect [expr {[tcl::mathfunc::max {*}$connect] / 2.0}]]
    if {[llength $raised] != 1 || [llength $lowered] != 1 || [llength $kicks] != 1} {
        error "post: expected one rise and one fall of fast and one kick"
    }
    set events [list [lindex $raised 0] [lindex $lowered 0] [lindex $kicks 0] [lindex $times end]]
    if {[lsort -real $events] ne $events} {
        error "post: the rise of fast, its fall and the kick are out of order"
    }

    set switch 0.0
    # a window stops 10 ns before the next event, whose switch starts to conduct before
    # its drive crosses half swing
    foreach from [lrange $events 0 1] to [lrange $events 1 2] {
        lassign [measure::window $times $vref $from [expr {$to - 10e-9}]] windowTimes windowValues
        set switch [expr {max($switch, [measure::settle_time $windowTimes $windowValues $from 0.5e-3 0.0])}]
    }
    figure switch_ns [expr {$switch * 1e9}]
    lassign [measure::window $times $vref [lindex $events 2] [lindex $events 3]] windowTimes windowValues
    figure kick_settle_ns [expr {[measure::settle_time $windowTimes $windowValues [lindex $events 2] 0.5e-3] * 1e9}]
}

# temperature sweep of vref
proc tc {} {
    lassign [measure::read_columns [file join [folder] tc.txt]] temperatures vref
    figure tc_ppm [measure::box_tc $temperatures $vref]
}

set kind [lindex $argv 0]
if {$kind ni {kick main startup mode tc}} {
    puts stderr "usage: post.tcl kick|main|startup|mode|tc ?folder?"
    exit 2
}
if {[catch {$kind} message]} {
    puts stderr $message
    exit 1
}
