#!/usr/bin/env tclsh
source [file join [file dirname [info script]] schematic.tcl]
namespace import schematic::*

# Every npn13G2 instance draws its own 10% area mismatch whatever its Nx, so both sides use
# 16 units to bring the sigma of VD2 and of the difference below 1 mV.
schematic::begin npn_array {vd1 vd2 vss} "Q1 is 16 units of Nx=8, Q2 is 16 units of Nx=1"

group "Q1, 16 x Nx=8"
for {set unit 1} {$unit <= 16} {incr unit} {
    diode Q1_$unit vd1 vss 8
}

group "Q2, 16 x Nx=1"
for {set unit 1} {$unit <= 16} {incr unit} {
    diode Q2_$unit vd2 vss 1
}

schematic::end
