#!/usr/bin/env tclsh
source [file join [file dirname [info script]] schematic.tcl]
namespace import schematic::*

# Every npn13G2 instance draws its own 10% area mismatch whatever its Nx. The kit's drawn npn13G2
# cell has one emitter, so Q1 is 128 single-emitter units beside the 16 of Q2 (area ratio exactly 8).
# The ring of dummy units in the layout has every terminal on vss and is left out here.
schematic::begin npn_array {vd1 vd2 vss} "Q1 is 128 units of Nx=1, Q2 is 16 units of Nx=1, in one 12 by 12 common centroid"

group "Q1, 128 x Nx=1"
for {set unit 1} {$unit <= 128} {incr unit} {
    diode Q1_$unit vd1 vss 1
}

group "Q2, 16 x Nx=1"
for {set unit 1} {$unit <= 16} {incr unit} {
    diode Q2_$unit vd2 vss 1
}

schematic::end
