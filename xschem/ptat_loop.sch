v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos unit 2u/4u at pb carries Ib} 0 -160 0 0 0.25 0.25 {}
T {two diode units fed by a 2 Ib leg, so the pb pole sits above 1 MHz} 0 -130 0 0 0.2 0.2 {}
T {2/20 leg holds ao near 1.0 V at ff/125 C, so MA2 stays saturated} 0 680 0 0 0.2 0.2 {}
T {m = 1.45 keeps M2 in strong inversion at -25 C; 28.8u/12u for 3 uA at 27 C, since the pair noise falls only with current} 400 400 0 0 0.2 0.2 {}
T {w/l 1.5 at 3 Ib keeps nb where the start-up sense expects it, and M1 saturated at 125 C} 400 680 0 0 0.2 0.2 {}
T {16u/4u pair on six units: its gm sets the gain margin where CC shorts MA2} 1200 400 0 0 0.2 0.2 {}
T {miller cap from ao to d2, 3.75 pF: the loop bandwidth near 100 kHz also limits the pair noise} 1000 380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=vd1}
C {devices/iopin.sym} -300 -40 0 0 {name=p4 lab=vd2}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=pb}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=nb}
C {devices/iopin.sym} -300 20 0 0 {name=p7 lab=ibuf}
C {devices/iopin.sym} -300 40 0 0 {name=p8 lab=ao}
C {devices/iopin.sym} -300 60 0 0 {name=p9 lab=ag}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPD1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPD2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MT1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MT2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 150 0 0 {name=MT3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 150 0 0 {name=l80 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 180 0 1 {name=l81 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 150 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 150 0 0 {name=MT4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 150 0 0 {name=l84 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l85 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MAT1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MAT2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 150 0 0 {name=MAT3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l88 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l89 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 150 0 0 {name=MAT4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l92 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l93 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=MT5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l96 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l97 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=MT6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l100 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l101 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=MAT5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l104 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l105 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -150 0 0 {name=MAT6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l108 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l109 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M1 l=12u w=28.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 420 330 0 1 {name=l35 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 300 0 1 {name=l36 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M2 l=12u w=41.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 300 0 0 {name=l38 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 620 330 0 1 {name=l39 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 300 0 1 {name=l40 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MA1 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l41 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l43 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l44 sig_type=std_logic lab=amp_tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=MA2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l45 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l46 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l47 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l48 sig_type=std_logic lab=amp_tail}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l49 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l50 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=ML1 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l51 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l52 sig_type=std_logic lab=ag}
C {devices/lab_pin.sym} 20 630 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=ML2 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l55 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 180 600 0 0 {name=l56 sig_type=std_logic lab=ag}
C {devices/lab_pin.sym} 220 630 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MN1 l=20u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l59 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l60 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 630 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MN2 l=20u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l63 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l64 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 630 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MIB l=20u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l67 sig_type=std_logic lab=ibuf}
C {devices/lab_pin.sym} 780 600 0 0 {name=l68 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 630 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l71 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l72 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l75 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l76 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l78 sig_type=std_logic lab=vss}
