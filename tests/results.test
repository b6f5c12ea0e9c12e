package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts results.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc write_case {text} {
    set path [makeFile {} values_case.csv]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test results-1 {corners in their columns, an at-variant under its corner} {
    results::table [results::read_values [file join $cases values_small.csv]]
} [list {| tc | 26.8 ppm/C | 45.9 ppm/C | 20.6 ppm/C | layout |} \
    {| startup_hot_low |  |  | 20.4 us (vdd=3.0) | layout |} \
    {| vref_sigma | 0.016 V (sigma of 40 samples) |  |  | layout |}]

test results-2 {a figure in the wrong column is seen} {
    set path [write_case "row,where,value,unit,netlist\ntc,fast_hot,26.8,ppm/C,layout\n"]
    results::table [results::read_values $path]
} {{| tc |  |  | 26.8 ppm/C | layout |}}

test results-3 {a missing file is refused} -body {
    results::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {couldn't open*}

test results-4 {a garbled line is refused} -body {
    results::read_values [write_case "row,where,value,unit,netlist\ntc,tt,26.8\n"]
} -returnCodes error -match glob -result {results: garbled line*}

test results-5 {a value that is no number is refused} -body {
    results::read_values [write_case "row,where,value,unit,netlist\ntc,tt,nan?,ppm/C,layout\n"]
} -returnCodes error -match glob -result {results: tc at tt has no number*}

test results-6 {an empty file is refused} -body {
    results::read_values [write_case "row,where,value,unit,netlist\n"]
} -returnCodes error -match glob -result {results: * holds no figures}

cleanupTests
