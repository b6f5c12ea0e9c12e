#!/usr/bin/env tclsh
# d_source vectors of a clock, low from time 0, rising at first_edge and every period after it until stop
# Usage: clock.tcl first_edge period stop file

proc clock_vectors {first period stop} {
    foreach value [list $first $period $stop] {
        if {![string is double -strict $value]} {
            error "clock: '$value' is not a number"
        }
    }
    if {$first <= 0 || $period <= 0 || $stop <= $first} {
        error "clock: needs 0 < first_edge < stop and a positive period"
    }
    set lines [list "0 0s"]
    set half [expr {$period / 2.0}]
    for {set index 0} {1} {incr index} {
        set time [expr {$first + $index * $half}]
        if {$time > $stop} {
            break
        }
        lappend lines [format "%.9e %s" $time [expr {$index % 2 ? "0s" : "1s"}]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # ngspice's shell command takes a redirection as its own, so the file is written here
    if {[llength $argv] != 4} {
        puts stderr "usage: clock.tcl first_edge period stop file"
        exit 2
    }
    if {[catch {
        set vectors [clock_vectors {*}[lrange $argv 0 2]]
        set handle [open [lindex $argv 3] w]
        puts $handle $vectors
        close $handle
    } message]} {
        puts stderr $message
        exit 1
    }
}
