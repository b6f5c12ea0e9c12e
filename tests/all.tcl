package require tcltest
namespace import ::tcltest::*

# test names that fail today and stay in, each with its reason in tests/misses
set misses {}
set missFile [file join [file dirname [info script]] misses]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} {
            lappend misses $name
        }
    }
    close $handle
}

close [file tempfile log tcltest.log]
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -outfile $log
runAllTests

set handle [open $log]
set text [read $handle]
close $handle
file delete $log
puts -nonewline $text

set failures [regexp -all -inline -line {^==== (\S+) FAILED} $text]
set names {}
foreach {line name} $failures {
    lappend names $name
}
set unlisted {}
foreach name $names {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
if {[regexp {Test files exiting with errors} $text]} {
    lappend unlisted "(a test file that did not run)"
}
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "no tcltest summary was found"
    exit 1
}
puts "$passed passed, $failed failed"

exit [expr {[llength $unlisted] > 0}]
