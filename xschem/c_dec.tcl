#!/usr/bin/env tclsh
source [file join [file dirname [info script]] schematic.tcl]
namespace import schematic::*

schematic::begin c_dec {vref vss}

group "decoupling, four plates of 2.5 pF"
mim C1 vref vss 40.8e-6 40.8e-6 "top plate on vref"
mim C2 vref vss 40.8e-6 40.8e-6
mim C3 vref vss 40.8e-6 40.8e-6
mim C4 vref vss 40.8e-6 40.8e-6

schematic::end
