#!/usr/bin/env tclsh
source [file join [file dirname [info script]] schematic.tcl]
namespace import schematic::*

schematic::begin buffer {vdd vss vinp vinn vout ibias fast_hv fast_hvb}

group "bias from ib"
pmos Mbias ibias ibias vdd vdd 2u 4u 1 "ib is sunk here by the core"
pmos Mcas_feed ncas ibias vdd vdd 2u 4u 1
nmos Mcas_bias ncas ncas nb vss 10u 1u 1 "wide so fold sits near 0.6 V"
nmos Msink_bias nb nb vss vss 2u 2u 1 "1 uA unit of every sink"

group "input pair and low-power legs"
pmos Mtail tail ibias vdd vdd 20u 4u 10 "10 uA sets 100 ns in low power"
pmos Minp folda vinp tail tail 80u 0.4u 10 "W/L of 200/1 for gm at a sixth of its gate charge"
pmos Minn foldb vinn tail tail 80u 0.4u 10
nmos Msinka folda nb vss vss 16u 2u 8 "half tail plus 3 uA"
nmos Msinkb foldb nb vss vss 16u 2u 8

group "cascodes and mirror"
nmos Mcasa mirror ncas folda vss 40u 1u 4
nmos Mcasb vout ncas foldb vss 40u 1u 4
pmos Mloada mgate mgate vdd vdd 100u 1u 10 "wide for headroom at 45 uA"
pmos Mloadb mdrain mgate vdd vdd 100u 1u 10
pmos Mloadcasa mirror mirror mgate mgate 100u 1u 10 "own wells keep vout headroom"
pmos Mloadcasb vout mirror mdrain mdrain 100u 1u 10

group "fast bias stage"
pmos Mfeed_keep nf ibias vdd vdd 1u 4u 1 "0.5 uA keeps nf and pf alive in low power"
pmos Mfeed nf_sw ibias vdd vdd 19u 4u 19
pmos Mswitch_feed nf fast_hvb nf_sw vdd 2u 0.4u 1
nmos Mfast_n nf nf vss vss 20u 2u 10 "10 uA in fast mode"
nmos Mpf pf nf vss vss 20u 2u 10
pmos Mfast_p pf pf vdd vdd 20u 4u 10 "10 uA in fast mode"

group "fast legs, switched at the drains"
pmos Mtail_fast tail_sw pf vdd vdd 340u 4u 170 "170 uA"
pmos Mswitch_tail tail fast_hvb tail_sw vdd 40u 0.4u 4
nmos Msinka_fast folda_sw nf vss vss 254u 2u 127 "127 uA"
nmos Mswitch_sinka folda fast_hv folda_sw vss 20u 0.45u 2
nmos Msinkb_fast foldb_sw nf vss vss 254u 2u 127
nmos Mswitch_sinkb foldb fast_hv foldb_sw vss 20u 0.45u 2

group "gate charge replica"
pmos Mreplica rep rep vdd vdd 16u 0.4u 2 "a fifth of Minp at a tenth of the tail, so at its density in both modes"
nmos Mrep_sink rep nb vss vss 2u 2u 1 "1 uA, a tenth of Mtail"
nmos Mrep_sink_fast rep_sw nf vss vss 34u 2u 17 "17 uA, a tenth of Mtail_fast"
nmos Mswitch_rep rep fast_hv rep_sw vss 4u 0.45u 1 "switched at the drain like the fast sinks"
mim CREP vinp rep 7.3e-6 7.3e-6 "80 fF: rep falls as the tail rises, which returns the charge of Minp's gate and overlaps"

schematic::end
