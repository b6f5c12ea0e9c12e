v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/buffer.tcl, edit that file} 0 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vinp}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vinn}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=vout}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=fast_hv}
C {devices/iopin.sym} -300 -60 0 0 {name=p8 lab=fast_hvb}
T {bias from ib} 0 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=Mbias l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 140 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 140 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {ib is sunk here by the core} -20 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 140 0 0 {name=Mcas_feed l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 110 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 170 0 1 {name=l14 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 260 140 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 300 140 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 140 0 0 {name=Mcas_bias l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 110 0 1 {name=l17 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 580 170 0 1 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 540 140 0 0 {name=l19 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 580 140 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wide so fold sits near 0.6 V} 540 185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 140 0 0 {name=Msink_bias l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 110 0 1 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 860 170 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 140 0 0 {name=l23 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 860 140 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1 uA unit of every sink} 820 185 0 0 0.15 0.15 {}
T {input pair and low-power legs} 0 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=Mtail l=4u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 410 0 1 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 380 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 380 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {10 uA sets 100 ns in low power} -20 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 380 0 0 {name=Minp l=0.4u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 350 0 1 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 410 0 1 {name=l30 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 260 380 0 0 {name=l31 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 300 380 0 1 {name=l32 sig_type=std_logic lab=tail}
T {W/L of 200/1 for gm at a sixth of its gate charge} 260 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 380 0 0 {name=Minn l=0.4u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 350 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 410 0 1 {name=l34 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 540 380 0 0 {name=l35 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 580 380 0 1 {name=l36 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 380 0 0 {name=Msinka l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 350 0 1 {name=l37 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 860 410 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 380 0 0 {name=l39 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 860 380 0 1 {name=l40 sig_type=std_logic lab=vss}
T {half tail plus 3 uA} 820 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 380 0 0 {name=Msinkb l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l41 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 1140 410 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l43 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1140 380 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cascodes and mirror} 0 530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=Mcasa l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 1 {name=l45 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 650 0 1 {name=l46 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} -20 620 0 0 {name=l47 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 620 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 620 0 0 {name=Mcasb l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 590 0 1 {name=l49 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 300 650 0 1 {name=l50 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 260 620 0 0 {name=l51 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 300 620 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 620 0 0 {name=Mloada l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 590 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 650 0 1 {name=l54 sig_type=std_logic lab=mgate}
C {devices/lab_pin.sym} 540 620 0 0 {name=l55 sig_type=std_logic lab=mgate}
C {devices/lab_pin.sym} 580 620 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {wide for headroom at 45 uA} 540 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 620 0 0 {name=Mloadb l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 590 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 650 0 1 {name=l58 sig_type=std_logic lab=mdrain}
C {devices/lab_pin.sym} 820 620 0 0 {name=l59 sig_type=std_logic lab=mgate}
C {devices/lab_pin.sym} 860 620 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 620 0 0 {name=Mloadcasa l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 590 0 1 {name=l61 sig_type=std_logic lab=mgate}
C {devices/lab_pin.sym} 1140 650 0 1 {name=l62 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l63 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1140 620 0 1 {name=l64 sig_type=std_logic lab=mgate}
T {own wells keep vout headroom} 1100 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 620 0 0 {name=Mloadcasb l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l65 sig_type=std_logic lab=mdrain}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l66 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l67 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l68 sig_type=std_logic lab=mdrain}
T {fast bias stage} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 860 0 0 {name=Mfeed_keep l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 890 0 1 {name=l70 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} -20 860 0 0 {name=l71 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 860 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {0.5 uA keeps nf and pf alive in low power} -20 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 860 0 0 {name=Mfeed l=4u w=19u ng=19 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 830 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 890 0 1 {name=l74 sig_type=std_logic lab=nf_sw}
C {devices/lab_pin.sym} 260 860 0 0 {name=l75 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 300 860 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 860 0 0 {name=Mswitch_feed l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 830 0 1 {name=l77 sig_type=std_logic lab=nf_sw}
C {devices/lab_pin.sym} 580 890 0 1 {name=l78 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 540 860 0 0 {name=l79 sig_type=std_logic lab=fast_hvb}
C {devices/lab_pin.sym} 580 860 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 860 0 0 {name=Mfast_n l=2u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 830 0 1 {name=l81 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 860 890 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 860 0 0 {name=l83 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 860 860 0 1 {name=l84 sig_type=std_logic lab=vss}
T {10 uA in fast mode} 820 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 860 0 0 {name=Mpf l=2u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 830 0 1 {name=l85 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 1140 890 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 860 0 0 {name=l87 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 1140 860 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 860 0 0 {name=Mfast_p l=4u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l90 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l91 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {10 uA in fast mode} 1380 905 0 0 0.15 0.15 {}
T {fast legs, switched at the drains} 0 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=Mtail_fast l=4u w=340u ng=170 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l94 sig_type=std_logic lab=tail_sw}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l95 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {170 uA} -20 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1100 0 0 {name=Mswitch_tail l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l97 sig_type=std_logic lab=tail_sw}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l98 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 1100 0 0 {name=l99 sig_type=std_logic lab=fast_hvb}
C {devices/lab_pin.sym} 300 1100 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1100 0 0 {name=Msinka_fast l=2u w=254u ng=127 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1070 0 1 {name=l101 sig_type=std_logic lab=folda_sw}
C {devices/lab_pin.sym} 580 1130 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l103 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 580 1100 0 1 {name=l104 sig_type=std_logic lab=vss}
T {127 uA} 540 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1100 0 0 {name=Mswitch_sinka l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l105 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l106 sig_type=std_logic lab=folda_sw}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l107 sig_type=std_logic lab=fast_hv}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1100 0 0 {name=Msinkb_fast l=2u w=254u ng=127 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1070 0 1 {name=l109 sig_type=std_logic lab=foldb_sw}
C {devices/lab_pin.sym} 1140 1130 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l111 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 1140 1100 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1100 0 0 {name=Mswitch_sinkb l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l113 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l114 sig_type=std_logic lab=foldb_sw}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l115 sig_type=std_logic lab=fast_hv}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l116 sig_type=std_logic lab=vss}
T {gate charge replica} 0 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1340 0 0 {name=Mreplica l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l118 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l119 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {a fifth of Minp at a tenth of the tail, so at its density in both modes} -20 1385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1340 0 0 {name=Mrep_sink l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1310 0 1 {name=l121 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 300 1370 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 1340 0 0 {name=l123 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 300 1340 0 1 {name=l124 sig_type=std_logic lab=vss}
T {1 uA, a tenth of Mtail} 260 1385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1340 0 0 {name=Mrep_sink_fast l=2u w=34u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1310 0 1 {name=l125 sig_type=std_logic lab=rep_sw}
C {devices/lab_pin.sym} 580 1370 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1340 0 0 {name=l127 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 580 1340 0 1 {name=l128 sig_type=std_logic lab=vss}
T {17 uA, a tenth of Mtail_fast} 540 1385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1340 0 0 {name=Mswitch_rep l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l129 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l130 sig_type=std_logic lab=rep_sw}
C {devices/lab_pin.sym} 820 1340 0 0 {name=l131 sig_type=std_logic lab=fast_hv}
C {devices/lab_pin.sym} 860 1340 0 1 {name=l132 sig_type=std_logic lab=vss}
T {switched at the drain like the fast sinks} 820 1385 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1120 1340 0 0 {name=CREP model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l133 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 1120 1370 0 0 {name=l134 sig_type=std_logic lab=rep}
T {80 fF: rep falls as the tail rises, which returns the charge of Minp's gate and overlaps} 1100 1385 0 0 0.15 0.15 {}
