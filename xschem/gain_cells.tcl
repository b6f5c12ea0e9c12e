#!/usr/bin/env tclsh
source [file join [file dirname [info script]] schematic.tcl]
namespace import schematic::*

schematic::begin gain_cells {vdd vss vd2 pb v1a v1 vbga vbg release} "two square-root gain cells, G = 2 in each"

group "cell 1 tail and output pair"
pmos MP1T1 s1 pb vdd vdd 4u 8u 1 "four units of pb at four times the area: 1% of tail error moves vbg by 15 mV"
pmos MP1T2 s1 pb vdd vdd 4u 8u 1
pmos MP1T3 s1 pb vdd vdd 4u 8u 1
pmos MP1T4 s1 pb vdd vdd 4u 8u 1
pmos M1A1 x1 vd2 s1 s1 2.91u 24u 1 "M1 over A1 = 3.3, at G = 2; each pair as two halves at twice the length, drawn ABBA, since narrower halves shifted the gains and their drift"
pmos M1A2 x1 vd2 s1 s1 2.91u 24u 1
pmos M1B1 y1 v1 s1 s1 4.55u 24u 1 "sets g1 = 2.73 with M1A; 0.04u wider gives about 0.05 more"
pmos M1B2 y1 v1 s1 s1 4.55u 24u 1
pmos MP1C1 nc pb vdd vdd 4u 8u 1 "the sinks get their own diode: 400 um2 of gate on nb put a zero in the ptat loop"
pmos MP1C2 nc pb vdd vdd 4u 8u 1 "2 Ib through two units halves the relative noise of a single one"
nmos MN1C1 nc nc vss vss 5u 50u 1
nmos MN1C2 nc nc vss vss 5u 50u 1
nmos MN1S1 x1 nc vss vss 5u 50u 1 "w/l 0.1 for 0.4 V of overdrive: 1% of sink error moves vbg by 18 mV, so their noise counts"
nmos MN1S2 x1 nc vss vss 5u 50u 1
nmos MN1D y1 y1 vss vss 20u 20u 1 "w/l 1 holds y1 near 0.77 V, so M1A stays saturated at 125 C"

group "nc precharge"
pmos MP1K nc_source pb vdd vdd 2u 5.1u 1 "0.78 of a unit, so nc follows Ib just below its running level while Ib rises. At 4.85u vref sagged 1.4 % after the release at ff, -25 C and 3.6 V, and at 5.3u the start-up at fast_hot and 3.0 V took 19.7 us"
pmos MP1R nc_low release_low nc_source vdd 1u 1u 1 "below the source so that the node between them sits at vdd once released; above it, that node floated"
nmos MN1K nc_low nc vss vss 1u 10u 1 "same w/l as MN1C. A full 5u/50u copy, once released, pulled nc down 17 mV and vref 3.8 % low at fast_hot and 3.0 V"
pmos MP1H1 nc_feed pb vdd vdd 2u 4u 1 "1000 um2 on nc would lag the tails by 2 us after the loop takes over, and v1 would fall below vd2"
pmos MP1H2 nc_feed pb vdd vdd 2u 4u 1
pmos MP1H3 nc_feed pb vdd vdd 2u 4u 1
pmos MP1H4 nc_feed pb vdd vdd 2u 4u 1
nmos MN1H nc_feed nc_low nc vss 1u 1u 1

group "cell 1 amplifier"
pmos MP1A1 t1 pb vdd vdd 2u 4u 1 "four pb units: the amplifier slews its load faster than the pair slews x1, else a kick leaves a limit cycle"
pmos MP1A2 t1 pb vdd vdd 2u 4u 1
pmos MP1A3 t1 pb vdd vdd 2u 4u 1
pmos MP1A4 t1 pb vdd vdd 2u 4u 1
pmos MP1X v1a x1 t1 t1 4u 4u 1 "x1 drives the inverting side"
pmos MP1Y m1 y1 t1 t1 4u 4u 1
nmos MN1O v1a m1 vss vss 4u 8u 1
nmos MN1M m1 m1 vss vss 4u 8u 1
mim C1 x1 v1a 40e-6 40e-6 "2.4 pF across the amplifier splits the poles and keeps the crossover below the loop's phase drop near 300 kHz, where v1 carries 1000 um2 of gate. 1.35 pF left 37 degrees at fast_hot"

group "cell 2 input pair"
pmos MP2I1 s2i pb vdd vdd 2u 4u 1
pmos MP2I2 s2i pb vdd vdd 2u 4u 1
pmos M2A1 da vd2 s2i s2i 6.2u 24u 1 "0.3 V overdrive at 27 C"
pmos M2A2 da vd2 s2i s2i 6.2u 24u 1
pmos M2B1 db v1 s2i s2i 16.0u 24u 1 "wide enough to split the tail evenly, 0.16 V at -25 C"
pmos M2B2 db v1 s2i s2i 16.0u 24u 1
nmos MN2A da da vss vss 7u 28u 1 "w/l 0.25 lowers the mirror gm and keeps da below 0.9 V at 125 C. At 14u/56u the mirror added noise and lagged Ib by 1.5 us"
nmos MN2B db db vss vss 7u 28u 1

group "da precharge"
pmos MP2K da_source pb vdd vdd 2u 4.85u 1 "0.82 of a unit, below M2A's share of the tail"
pmos MP2R da_low release_low da_source vdd 1u 1u 1
nmos MN2K da_low da vss vss 2u 8u 1 "same w/l as MN2A"
pmos MP2H1 da_feed pb vdd vdd 2u 4u 1 "da charges on M2A's share alone only once v1 is above vd2"
pmos MP2H2 da_feed pb vdd vdd 2u 4u 1
nmos MN2H da_feed da_low da vss 1u 1u 1

group "precharge release"
pmos MPRL release_low release vdd vdd 1u 1u 1
nmos MNRL release_low release vss vss 1u 1u 1

group "cell 2 output pair"
pmos MP2O1 s2o pb vdd vdd 2u 4u 1 "four pb units feed 4 Ib"
pmos MP2O2 s2o pb vdd vdd 2u 4u 1
pmos MP2O3 s2o pb vdd vdd 2u 4u 1
pmos MP2O4 s2o pb vdd vdd 2u 4u 1
pmos M2C1 x2 vd2 s2o s2o 1.82u 24u 1 "gain knob: M2C and M2D 2% narrower give 1% more total gain"
pmos M2C2 x2 vd2 s2o s2o 1.82u 24u 1
pmos M2D1 y2 vbg s2o s2o 5.6u 24u 1 "sets g2 = 2.78, which puts vbg near 1.01 V at tt"
pmos M2D2 y2 vbg s2o s2o 5.6u 24u 1
nmos MN2S1 x2 da vss vss 7u 28u 1 "two copies of MN2A set G = 2"
nmos MN2S2 x2 da vss vss 7u 28u 1
nmos MN2D1 y2 y2 vss vss 7u 28u 1
nmos MN2D2 y2 y2 vss vss 7u 28u 1

group "cell 2 amplifier"
pmos MP2A1 t2 pb vdd vdd 2u 4u 1 "four pb units: the amplifier slews its load faster than the pair slews x2, else a kick leaves a limit cycle"
pmos MP2A2 t2 pb vdd vdd 2u 4u 1
pmos MP2A3 t2 pb vdd vdd 2u 4u 1
pmos MP2A4 t2 pb vdd vdd 2u 4u 1
pmos MP2X vbga x2 t2 t2 4u 4u 1 "x2 drives the inverting side"
pmos MP2Y m2 y2 t2 t2 4u 4u 1
nmos MN2O vbga m2 vss vss 4u 8u 1
nmos MN2M m2 m2 vss vss 4u 8u 1
mim C2 x2 vbga 24e-6 24e-6 "864 fF, the filter on vbga adds its own zero. 600 fF left 55 degrees at fast_hot without the filter"

schematic::end
