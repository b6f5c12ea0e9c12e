package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. bench clock.tcl]
source $script

proc vectors {args} {
    split [clock_vectors {*}$args] \n
}

test clock-known {a 20 ns clock from 1 us starts low, rises at 1 us and falls 10 ns later} -body {
    lrange [vectors 1e-6 20e-9 1.1e-6] 0 3
} -result {{0 0s} {1.000000000e-06 1s} {1.010000000e-06 0s} {1.020000000e-06 1s}}

test clock-count {a 20 ns clock over 1 us has 101 edges after the first line} -body {
    llength [vectors 1e-6 20e-9 2e-6]
} -result 102

test clock-late {the edges keep their times after 4300 of them} -body {
    lindex [vectors 36.00625e-6 20e-9 79e-6] end
} -result {7.899625000e-05 0s}

test clock-file {the script writes the vectors to the file it is given} -setup {
    set path [makeFile {} clock_file.txt]
} -body {
    exec tclsh $script 1e-6 20e-9 1.04e-6 $path
    set handle [open $path]
    set text [read -nonewline $handle]
    close $handle
    llength [split $text \n]
} -result 6

test clock-garbled {a garbled period is refused} -body {
    clock_vectors 1e-6 20x 2e-6
} -returnCodes error -result {clock: '20x' is not a number}

test clock-order {a stop before the first edge is refused} -body {
    clock_vectors 2e-6 20e-9 1e-6
} -returnCodes error -match glob -result {clock: needs*}

test clock-missing {the script without its file argument fails} -body {
    exec tclsh $script 1e-6 20e-9 2e-6
} -returnCodes error -match glob -result {*usage*}

cleanupTests
