v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/level_shifter.tcl, edit that file} 0 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vddd}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=fast}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=fast_hv}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=fast_hvb}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=good_hv}
C {devices/iopin.sym} -300 -60 0 0 {name=p8 lab=good}
T {fast inverse on vddd} 0 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=Minv_p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l9 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} -20 140 0 0 {name=l11 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 20 140 0 1 {name=l12 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 140 0 0 {name=Minv_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 110 0 1 {name=l13 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 300 170 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 140 0 0 {name=l15 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 300 140 0 1 {name=l16 sig_type=std_logic lab=vss}
T {latch} 0 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=Mpull_set l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l17 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 20 410 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 380 0 0 {name=l19 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 20 380 0 1 {name=l20 sig_type=std_logic lab=vss}
T {outpulls the latch at 1.08 V, slow_cold} -20 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 380 0 0 {name=Mpull_reset l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 350 0 1 {name=l21 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 300 410 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 380 0 0 {name=l23 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 300 380 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 380 0 0 {name=Mlatchb l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 350 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 410 0 1 {name=l26 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 540 380 0 0 {name=l27 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 580 380 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {weak on purpose} 540 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 380 0 0 {name=Mlatch l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 350 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 410 0 1 {name=l30 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 820 380 0 0 {name=l31 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 860 380 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {drivers on vdd} 0 530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 620 0 0 {name=Mdrive_p l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l34 sig_type=std_logic lab=fast_hv}
C {devices/lab_pin.sym} -20 620 0 0 {name=l35 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 20 620 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 620 0 0 {name=Mdrive_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 590 0 1 {name=l37 sig_type=std_logic lab=fast_hv}
C {devices/lab_pin.sym} 300 650 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 620 0 0 {name=l39 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 300 620 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 620 0 0 {name=Mdriveb_p l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 590 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 650 0 1 {name=l42 sig_type=std_logic lab=fast_hvb}
C {devices/lab_pin.sym} 540 620 0 0 {name=l43 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 580 620 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 620 0 0 {name=Mdriveb_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 590 0 1 {name=l45 sig_type=std_logic lab=fast_hvb}
C {devices/lab_pin.sym} 860 650 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 620 0 0 {name=l47 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 860 620 0 1 {name=l48 sig_type=std_logic lab=vss}
T {good down to vddd} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 860 0 0 {name=Mgoodb_p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l49 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 890 0 1 {name=l50 sig_type=std_logic lab=goodb}
C {devices/lab_pin.sym} -20 860 0 0 {name=l51 sig_type=std_logic lab=good_hv}
C {devices/lab_pin.sym} 20 860 0 1 {name=l52 sig_type=std_logic lab=vddd}
T {gate may sit at vdd, hv oxide} -20 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 860 0 0 {name=Mgoodb_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 830 0 1 {name=l53 sig_type=std_logic lab=goodb}
C {devices/lab_pin.sym} 300 890 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 860 0 0 {name=l55 sig_type=std_logic lab=good_hv}
C {devices/lab_pin.sym} 300 860 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 860 0 0 {name=Mgood_p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 830 0 1 {name=l57 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 580 890 0 1 {name=l58 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 540 860 0 0 {name=l59 sig_type=std_logic lab=goodb}
C {devices/lab_pin.sym} 580 860 0 1 {name=l60 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 860 0 0 {name=Mgood_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 830 0 1 {name=l61 sig_type=std_logic lab=good}
C {devices/lab_pin.sym} 860 890 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 860 0 0 {name=l63 sig_type=std_logic lab=goodb}
C {devices/lab_pin.sym} 860 860 0 1 {name=l64 sig_type=std_logic lab=vss}
