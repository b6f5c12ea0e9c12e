#!/usr/bin/env tclsh
# Usage: tclsh tb/run.tcl ?folder?, from the project root

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

proc folder {} {
    global argv env
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        return $env(SIGNOFF_DIR)
    }
    return build/logic
}

# compile and run one bench; its log must end with the marker
proc simulate {name sources marker} {
    set work [folder]
    foreach source $sources {
        if {![file readable $source]} {
            stop "missing $source"
        }
    }
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
        stop "$name does not compile:\n$message"
    }
    if {[catch {exec timeout 600 vvp -n $image 2>@1} log]} {
        stop "$name did not finish:\n$log"
    }
    set handle [open [file join $work $name.log] w]
    puts $handle $log
    close $handle
    if {![regexp -line "^$marker\$" $log]} {
        stop "$name ended before its last line:\n[string range $log end-2000 end]"
    }
    return $log
}

proc value {log name} {
    if {![regexp -line "^$name = (\\d+)\$" $log -> count]} {
        stop "no count of $name in the log"
    }
    return $count
}

foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not installed"
    }
}
file mkdir [folder]

set reset [simulate reset {rtl/mode_control.sv tb/mode_control_reset_tb.sv} "reset test done"]
set logic [simulate logic {rtl/mode_control.sv model/gelref_model.sv tb/mode_control_tb.sv} "logic bench done"]

# failing lines first, so the run log says what went wrong
foreach line [split $reset\n$logic \n] {
    if {[string match "FAIL *" $line] || [string match "unknown output *" $line]} {
        puts $line
    }
}
puts "failures = [value $logic failures]"
puts "x_outputs = [value $reset x_outputs]"
puts "dip_lag_edges = [value $logic lag_edges]"
