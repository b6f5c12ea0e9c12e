# rows of the results tables in the README and the datasheet, from a sign-off run's values.csv
#   tclsh scripts/results.tcl build/signoff/gelref/spec/values.csv ...

package require csv

namespace eval results {
    variable corners {tt slow_cold fast_hot}
}

# row -> list of {where value unit netlist}, in the file's order
proc results::read_values {path} {
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        error "results: $path has no header row, where, value, unit, netlist"
    }
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "results: garbled line in $path: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "results: $row at $where has no number: $value"
        }
        dict lappend rows $row [list $where $value $unit $netlist]
    }
    if {[dict size $rows] == 0} {
        error "results: $path holds no figures"
    }
    return $rows
}

proc results::number {value unit} {
    return [string trim "[format %.4g $value] $unit"]
}

# one table line for each row: the figure at each corner, an at-variant after its corner
proc results::table {rows} {
    variable corners
    set lines {}
    dict for {row figures} $rows {
        set cells {}
        set views {}
        foreach corner $corners {
            set parts {}
            foreach figure $figures {
                lassign $figure where value unit netlist
                regexp {^(\w+)[ ,]*(.*)$} $where -> first rest
                if {$first ne $corner} {
                    continue
                }
                set text [number $value $unit]
                if {$rest ne ""} {
                    append text " ($rest)"
                }
                lappend parts $text
                if {$netlist ni $views} {
                    lappend views $netlist
                }
            }
            lappend cells [join $parts "; "]
        }
        lappend lines "| $row | [join $cells { | }] | [join $views {, }] |"
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "results.tcl"} {
    if {$argc == 0} {
        puts stderr "usage: tclsh scripts/results.tcl VALUES.csv ..."
        exit 2
    }
    foreach path $argv {
        puts [join [results::table [results::read_values $path]] \n]
    }
}
