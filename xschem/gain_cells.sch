v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gain_cells.tcl, edit that file} 0 -320 0 0 0.3 0.3 {}
T {two square-root gain cells, G = 2 in each} 0 -280 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vd2}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=pb}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=v1a}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=v1}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vbga}
C {devices/iopin.sym} -300 -60 0 0 {name=p8 lab=vbg}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=release}
T {cell 1 tail and output pair} 0 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=MP1T1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -20 140 0 0 {name=l12 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 140 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {four units of pb at four times the area: 1% of tail error moves vbg by 15 mV} -20 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 140 0 0 {name=MP1T2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 110 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 170 0 1 {name=l15 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 260 140 0 0 {name=l16 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 300 140 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 140 0 0 {name=MP1T3 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 110 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 170 0 1 {name=l19 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 540 140 0 0 {name=l20 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 140 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 140 0 0 {name=MP1T4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 110 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 170 0 1 {name=l23 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 820 140 0 0 {name=l24 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 140 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 140 0 0 {name=M1A1 l=24u w=2.91u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 110 0 1 {name=l26 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l27 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1100 140 0 0 {name=l28 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1140 140 0 1 {name=l29 sig_type=std_logic lab=s1}
T {M1 over A1 = 3.3, at G = 2; each pair as two halves at twice the length, drawn ABBA, since narrower halves shifted the gains and their drift} 1100 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 140 0 0 {name=M1A2 l=24u w=2.91u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l30 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l31 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l32 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l33 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 140 0 0 {name=M1B1 l=24u w=4.55u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l34 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l35 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1660 140 0 0 {name=l36 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l37 sig_type=std_logic lab=s1}
T {sets g1 = 2.73 with M1A; 0.04u wider gives about 0.05 more} 1660 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 140 0 0 {name=M1B2 l=24u w=4.55u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 110 0 1 {name=l38 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1980 170 0 1 {name=l39 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1940 140 0 0 {name=l40 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1980 140 0 1 {name=l41 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 140 0 0 {name=MP1C1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 110 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l43 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 2220 140 0 0 {name=l44 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2260 140 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {the sinks get their own diode: 400 um2 of gate on nb put a zero in the ptat loop} 2220 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 140 0 0 {name=MP1C2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 110 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l47 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 2500 140 0 0 {name=l48 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2540 140 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {2 Ib through two units halves the relative noise of a single one} 2500 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 140 0 0 {name=MN1C1 l=50u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l50 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 140 0 0 {name=l52 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 140 0 0 {name=MN1C2 l=50u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3100 110 0 1 {name=l54 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3100 170 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 140 0 0 {name=l56 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3100 140 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 140 0 0 {name=MN1S1 l=50u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 110 0 1 {name=l58 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 3380 170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3340 140 0 0 {name=l60 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3380 140 0 1 {name=l61 sig_type=std_logic lab=vss}
T {w/l 0.1 for 0.4 V of overdrive: 1% of sink error moves vbg by 18 mV, so their noise counts} 3340 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 140 0 0 {name=MN1S2 l=50u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 110 0 1 {name=l62 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 3660 170 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 140 0 0 {name=l64 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3660 140 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 140 0 0 {name=MN1D l=20u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3940 110 0 1 {name=l66 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 3940 170 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3900 140 0 0 {name=l68 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 3940 140 0 1 {name=l69 sig_type=std_logic lab=vss}
T {w/l 1 holds y1 near 0.77 V, so M1A stays saturated at 125 C} 3900 185 0 0 0.15 0.15 {}
T {nc precharge} 0 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=MP1K l=5.1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 410 0 1 {name=l71 sig_type=std_logic lab=nc_source}
C {devices/lab_pin.sym} -20 380 0 0 {name=l72 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 380 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {0.78 of a unit, so nc follows Ib just below its running level while Ib rises. At 4.85u vref sagged 1.4 % after the release at ff, -25 C and 3.6 V, and at 5.3u the start-up at fast_hot and 3.0 V took 19.7 us} -20 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 380 0 0 {name=MP1R l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 350 0 1 {name=l74 sig_type=std_logic lab=nc_source}
C {devices/lab_pin.sym} 300 410 0 1 {name=l75 sig_type=std_logic lab=nc_low}
C {devices/lab_pin.sym} 260 380 0 0 {name=l76 sig_type=std_logic lab=release_low}
C {devices/lab_pin.sym} 300 380 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {below the source so that the node between them sits at vdd once released; above it, that node floated} 260 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 380 0 0 {name=MN1K l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 350 0 1 {name=l78 sig_type=std_logic lab=nc_low}
C {devices/lab_pin.sym} 580 410 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 380 0 0 {name=l80 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 580 380 0 1 {name=l81 sig_type=std_logic lab=vss}
T {same w/l as MN1C. A full 5u/50u copy, once released, pulled nc down 17 mV and vref 3.8 % low at fast_hot and 3.0 V} 540 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 380 0 0 {name=MP1H1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 350 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 410 0 1 {name=l83 sig_type=std_logic lab=nc_feed}
C {devices/lab_pin.sym} 820 380 0 0 {name=l84 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 380 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {1000 um2 on nc would lag the tails by 2 us after the loop takes over, and v1 would fall below vd2} 820 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 380 0 0 {name=MP1H2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 410 0 1 {name=l87 sig_type=std_logic lab=nc_feed}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l88 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1140 380 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 380 0 0 {name=MP1H3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l91 sig_type=std_logic lab=nc_feed}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l92 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 380 0 0 {name=MP1H4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l95 sig_type=std_logic lab=nc_feed}
C {devices/lab_pin.sym} 1660 380 0 0 {name=l96 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1700 380 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 380 0 0 {name=MN1H l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 350 0 1 {name=l98 sig_type=std_logic lab=nc_feed}
C {devices/lab_pin.sym} 1980 410 0 1 {name=l99 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1940 380 0 0 {name=l100 sig_type=std_logic lab=nc_low}
C {devices/lab_pin.sym} 1980 380 0 1 {name=l101 sig_type=std_logic lab=vss}
T {cell 1 amplifier} 0 530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 620 0 0 {name=MP1A1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l103 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -20 620 0 0 {name=l104 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 620 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {four pb units: the amplifier slews its load faster than the pair slews x1, else a kick leaves a limit cycle} -20 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 620 0 0 {name=MP1A2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 590 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 650 0 1 {name=l107 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 260 620 0 0 {name=l108 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 300 620 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 620 0 0 {name=MP1A3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 590 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 650 0 1 {name=l111 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 540 620 0 0 {name=l112 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 620 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 620 0 0 {name=MP1A4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 590 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 650 0 1 {name=l115 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 820 620 0 0 {name=l116 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 620 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 620 0 0 {name=MP1X l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 590 0 1 {name=l118 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1140 650 0 1 {name=l119 sig_type=std_logic lab=v1a}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l120 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1140 620 0 1 {name=l121 sig_type=std_logic lab=t1}
T {x1 drives the inverting side} 1100 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 620 0 0 {name=MP1Y l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l122 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l123 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l124 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l125 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 620 0 0 {name=MN1O l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 590 0 1 {name=l126 sig_type=std_logic lab=v1a}
C {devices/lab_pin.sym} 1700 650 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 620 0 0 {name=l128 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1700 620 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 620 0 0 {name=MN1M l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 590 0 1 {name=l130 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1980 650 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 620 0 0 {name=l132 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1980 620 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2240 620 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 590 0 0 {name=l134 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2240 650 0 0 {name=l135 sig_type=std_logic lab=v1a}
T {2.4 pF across the amplifier splits the poles and keeps the crossover below the loop's phase drop near 300 kHz, where v1 carries 1000 um2 of gate. 1.35 pF left 37 degrees at fast_hot} 2220 665 0 0 0.15 0.15 {}
T {cell 2 input pair} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 860 0 0 {name=MP2I1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 890 0 1 {name=l137 sig_type=std_logic lab=s2i}
C {devices/lab_pin.sym} -20 860 0 0 {name=l138 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 860 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 860 0 0 {name=MP2I2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 830 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 890 0 1 {name=l141 sig_type=std_logic lab=s2i}
C {devices/lab_pin.sym} 260 860 0 0 {name=l142 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 300 860 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 860 0 0 {name=M2A1 l=24u w=6.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 830 0 1 {name=l144 sig_type=std_logic lab=s2i}
C {devices/lab_pin.sym} 580 890 0 1 {name=l145 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 540 860 0 0 {name=l146 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 580 860 0 1 {name=l147 sig_type=std_logic lab=s2i}
T {0.3 V overdrive at 27 C} 540 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 860 0 0 {name=M2A2 l=24u w=6.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 830 0 1 {name=l148 sig_type=std_logic lab=s2i}
C {devices/lab_pin.sym} 860 890 0 1 {name=l149 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 820 860 0 0 {name=l150 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 860 860 0 1 {name=l151 sig_type=std_logic lab=s2i}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 860 0 0 {name=M2B1 l=24u w=16.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 830 0 1 {name=l152 sig_type=std_logic lab=s2i}
C {devices/lab_pin.sym} 1140 890 0 1 {name=l153 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1100 860 0 0 {name=l154 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1140 860 0 1 {name=l155 sig_type=std_logic lab=s2i}
T {wide enough to split the tail evenly, 0.16 V at -25 C} 1100 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 860 0 0 {name=M2B2 l=24u w=16.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l156 sig_type=std_logic lab=s2i}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l157 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l158 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l159 sig_type=std_logic lab=s2i}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 860 0 0 {name=MN2A l=28u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l160 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1700 890 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 860 0 0 {name=l162 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1700 860 0 1 {name=l163 sig_type=std_logic lab=vss}
T {w/l 0.25 lowers the mirror gm and keeps da below 0.9 V at 125 C. At 14u/56u the mirror added noise and lagged Ib by 1.5 us} 1660 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 860 0 0 {name=MN2B l=28u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 830 0 1 {name=l164 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1980 890 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 860 0 0 {name=l166 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1980 860 0 1 {name=l167 sig_type=std_logic lab=vss}
T {da precharge} 0 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MP2K l=4.85u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l169 sig_type=std_logic lab=da_source}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l170 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {0.82 of a unit, below M2A's share of the tail} -20 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1100 0 0 {name=MP2R l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l172 sig_type=std_logic lab=da_source}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l173 sig_type=std_logic lab=da_low}
C {devices/lab_pin.sym} 260 1100 0 0 {name=l174 sig_type=std_logic lab=release_low}
C {devices/lab_pin.sym} 300 1100 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1100 0 0 {name=MN2K l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1070 0 1 {name=l176 sig_type=std_logic lab=da_low}
C {devices/lab_pin.sym} 580 1130 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l178 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 580 1100 0 1 {name=l179 sig_type=std_logic lab=vss}
T {same w/l as MN2A} 540 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1100 0 0 {name=MP2H1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l181 sig_type=std_logic lab=da_feed}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l182 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {da charges on M2A's share alone only once v1 is above vd2} 820 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1100 0 0 {name=MP2H2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1070 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1130 0 1 {name=l185 sig_type=std_logic lab=da_feed}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l186 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1140 1100 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1100 0 0 {name=MN2H l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l188 sig_type=std_logic lab=da_feed}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l189 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l190 sig_type=std_logic lab=da_low}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l191 sig_type=std_logic lab=vss}
T {precharge release} 0 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1340 0 0 {name=MPRL l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l193 sig_type=std_logic lab=release_low}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l194 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1340 0 0 {name=MNRL l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1310 0 1 {name=l196 sig_type=std_logic lab=release_low}
C {devices/lab_pin.sym} 300 1370 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 1340 0 0 {name=l198 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 300 1340 0 1 {name=l199 sig_type=std_logic lab=vss}
T {cell 2 output pair} 0 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1580 0 0 {name=MP2O1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l201 sig_type=std_logic lab=s2o}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l202 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {four pb units feed 4 Ib} -20 1625 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1580 0 0 {name=MP2O2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1550 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1610 0 1 {name=l205 sig_type=std_logic lab=s2o}
C {devices/lab_pin.sym} 260 1580 0 0 {name=l206 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 300 1580 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1580 0 0 {name=MP2O3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1550 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1610 0 1 {name=l209 sig_type=std_logic lab=s2o}
C {devices/lab_pin.sym} 540 1580 0 0 {name=l210 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 1580 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1580 0 0 {name=MP2O4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1550 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1610 0 1 {name=l213 sig_type=std_logic lab=s2o}
C {devices/lab_pin.sym} 820 1580 0 0 {name=l214 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 1580 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1580 0 0 {name=M2C1 l=24u w=1.82u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1550 0 1 {name=l216 sig_type=std_logic lab=s2o}
C {devices/lab_pin.sym} 1140 1610 0 1 {name=l217 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1100 1580 0 0 {name=l218 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1140 1580 0 1 {name=l219 sig_type=std_logic lab=s2o}
T {gain knob: M2C and M2D 2% narrower give 1% more total gain} 1100 1625 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1580 0 0 {name=M2C2 l=24u w=1.82u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1550 0 1 {name=l220 sig_type=std_logic lab=s2o}
C {devices/lab_pin.sym} 1420 1610 0 1 {name=l221 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1380 1580 0 0 {name=l222 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1420 1580 0 1 {name=l223 sig_type=std_logic lab=s2o}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1580 0 0 {name=M2D1 l=24u w=5.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1550 0 1 {name=l224 sig_type=std_logic lab=s2o}
C {devices/lab_pin.sym} 1700 1610 0 1 {name=l225 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1660 1580 0 0 {name=l226 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1700 1580 0 1 {name=l227 sig_type=std_logic lab=s2o}
T {sets g2 = 2.78, which puts vbg near 1.01 V at tt} 1660 1625 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1580 0 0 {name=M2D2 l=24u w=5.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1550 0 1 {name=l228 sig_type=std_logic lab=s2o}
C {devices/lab_pin.sym} 1980 1610 0 1 {name=l229 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1940 1580 0 0 {name=l230 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1980 1580 0 1 {name=l231 sig_type=std_logic lab=s2o}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1580 0 0 {name=MN2S1 l=28u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1550 0 1 {name=l232 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2260 1610 0 1 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 1580 0 0 {name=l234 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 2260 1580 0 1 {name=l235 sig_type=std_logic lab=vss}
T {two copies of MN2A set G = 2} 2220 1625 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1580 0 0 {name=MN2S2 l=28u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1550 0 1 {name=l236 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2540 1610 0 1 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 1580 0 0 {name=l238 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 2540 1580 0 1 {name=l239 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1580 0 0 {name=MN2D1 l=28u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1550 0 1 {name=l240 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 2820 1610 0 1 {name=l241 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 1580 0 0 {name=l242 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 2820 1580 0 1 {name=l243 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 1580 0 0 {name=MN2D2 l=28u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3100 1550 0 1 {name=l244 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 3100 1610 0 1 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 1580 0 0 {name=l246 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 3100 1580 0 1 {name=l247 sig_type=std_logic lab=vss}
T {cell 2 amplifier} 0 1730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MP2A1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l249 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l250 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l251 sig_type=std_logic lab=vdd}
T {four pb units: the amplifier slews its load faster than the pair slews x2, else a kick leaves a limit cycle} -20 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1820 0 0 {name=MP2A2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1790 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1850 0 1 {name=l253 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 260 1820 0 0 {name=l254 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 300 1820 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1820 0 0 {name=MP2A3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1790 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1850 0 1 {name=l257 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 540 1820 0 0 {name=l258 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 1820 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1820 0 0 {name=MP2A4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1790 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1850 0 1 {name=l261 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l262 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 1820 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1820 0 0 {name=MP2X l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1790 0 1 {name=l264 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1140 1850 0 1 {name=l265 sig_type=std_logic lab=vbga}
C {devices/lab_pin.sym} 1100 1820 0 0 {name=l266 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1140 1820 0 1 {name=l267 sig_type=std_logic lab=t2}
T {x2 drives the inverting side} 1100 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1820 0 0 {name=MP2Y l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1790 0 1 {name=l268 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1420 1850 0 1 {name=l269 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1380 1820 0 0 {name=l270 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1420 1820 0 1 {name=l271 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1820 0 0 {name=MN2O l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1790 0 1 {name=l272 sig_type=std_logic lab=vbga}
C {devices/lab_pin.sym} 1700 1850 0 1 {name=l273 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 1820 0 0 {name=l274 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1700 1820 0 1 {name=l275 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1820 0 0 {name=MN2M l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1790 0 1 {name=l276 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1980 1850 0 1 {name=l277 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 1820 0 0 {name=l278 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1980 1820 0 1 {name=l279 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2240 1820 0 0 {name=C2 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1790 0 0 {name=l280 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2240 1850 0 0 {name=l281 sig_type=std_logic lab=vbga}
T {864 fF, the filter on vbga adds its own zero. 600 fF left 55 degrees at fast_hot without the filter} 2220 1865 0 0 0.15 0.15 {}
