#!/usr/bin/env tclsh
source [file join [file dirname [info script]] schematic.tcl]
namespace import schematic::*

schematic::begin level_shifter {vdd vss vddd fast fast_hv fast_hvb good_hv good}

group "fast inverse on vddd"
pmos Minv_p fastb fast vddd vddd 2u 0.4u 1
nmos Minv_n fastb fast vss vss 1u 0.45u 1

group "latch"
nmos Mpull_set latchb fast vss vss 8u 0.45u 2 "outpulls the latch at 1.08 V, slow_cold"
nmos Mpull_reset latch fastb vss vss 8u 0.45u 2
pmos Mlatchb latchb latch vdd vdd 0.5u 1u 1 "weak on purpose"
pmos Mlatch latch latchb vdd vdd 0.5u 1u 1

group "drivers on vdd"
pmos Mdrive_p fast_hv latchb vdd vdd 4u 0.4u 1
nmos Mdrive_n fast_hv latchb vss vss 2u 0.45u 1
pmos Mdriveb_p fast_hvb latch vdd vdd 4u 0.4u 1
nmos Mdriveb_n fast_hvb latch vss vss 2u 0.45u 1

group "good down to vddd"
pmos Mgoodb_p goodb good_hv vddd vddd 2u 0.4u 1 "gate may sit at vdd, hv oxide"
nmos Mgoodb_n goodb good_hv vss vss 1u 0.45u 1
pmos Mgood_p good goodb vddd vddd 2u 0.4u 1
nmos Mgood_n good goodb vss vss 1u 0.45u 1

schematic::end
