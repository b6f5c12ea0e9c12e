set results $::env(WORK_HOME)/results/ihp-sg13g2/mode_control/base
set reports $::env(WORK_HOME)/reports/ihp-sg13g2/mode_control/base
set libraries /opt/orfs/flow/platforms/ihp-sg13g2/lib

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach file [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt] {
    if {![file readable $file]} {
        stop "missing $file"
    }
}

# routed block at both corners, with the project's own constraints and derate
define_corners slow fast
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(PROJECT_HOME)/flow/mode_control.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

foreach corner {slow fast} {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts [format "setup_%s_ns = %.3f" $corner $setup]
    puts [format "hold_%s_ns = %.3f" $corner $hold]
    puts [format "slack_%s_ns = %.3f" $corner [expr {min($setup, $hold)}]]
}

# router's markers, then the antenna check on the final routing
set handle [open $reports/5_route_drc.rpt]
set markers [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
set antennas [check_antennas]
puts "route_violations = [expr {$markers + $antennas}]"

set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![string match "sg13g2_fill*" [[$instance getMaster] getName]]} {
        incr cells
    }
}
puts "cells = $cells"
