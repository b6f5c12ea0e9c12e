#!/usr/bin/env tclsh
# each block's shortest bench at the crossings of the ranges, once; the log keeps every
# row line that signoff sim printed, failures included
# every run has a folder of its own, since make crossings runs several lists at once

set benches {npn filter pm_bias cells pm_buffer startup kick_fast kick_lp dcop}
set corners {ff_hot_low ss_hot_low ff_cold_high ff_passives_worst ss_passives_best}
if {$argc > 0} {
    set benches [lindex $argv 0]
}
if {$argc > 1} {
    set corners [lindex $argv 1]
}

file mkdir build/crossings
set log [open build/crossings/[lindex $benches 0].txt w]
foreach corner $corners {
    foreach bench $benches {
        set command [list signoff sim crossings/gelref.toml $bench --corner $corner --samples 0 -j 1 \
            --out build/crossings/runs/${bench}_$corner]
        puts $log "\$ $command"
        if {[catch {exec {*}$command 2>@1} output]} {
            puts $log "error: [lindex [split $output \n] end]"
        }
        foreach line [split $output \n] {
            if {[string match "$bench $corner*" $line] || [string match "row *" $line]} {
                puts $log $line
            }
        }
        flush $log
    }
}
close $log
