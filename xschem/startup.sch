v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four long pmos in series set the 0.27 uA reference, flat over the corners} 0 -160 0 0 0.2 0.2 {}
T {injection holds Ib near twice the reference until the leg takes over} 400 -160 0 0 0.2 0.2 {}
T {MKP is half a pb unit: a release near 0.55 uA leaves the loop a smaller step to its running value} 400 -100 0 0 0.2 0.2 {}
T {the injection flows from pb into nb, where it pulls d2 low so that the amplifier raises the leg, and both pushes end together} 400 -130 0 0 0.2 0.2 {}
T {weak nmos: stopped falls only once running is within 0.8 V of vdd} 1000 -160 0 0 0.2 0.2 {}
T {two diodes: hold rises below about 2.4 V at tt, 2.6 V at slow_cold} 0 680 0 0 0.2 0.2 {}
T {a third of the reference current charges the 0.87 pF, about 10 us at every corner. A pb copy shortened it at 125 C, where good rose 3 % short of vref after a supply dip} 1000 680 0 0 0.2 0.2 {}
T {long first inverter limits the crowbar current on the slow ramp} 1400 680 0 0 0.2 0.2 {}
T {headroom replica: a pb unit widened by 33/32 into a follower on vbg, against one Ib from nb; MHK at 32 um2 keeps the gate load on nb small} 2200 -160 0 0 0.2 0.2 {}
T {MHF at 1.6u/12u sits about 0.2 V above cell 2's output pair source, so head_ok rises once the unit carries 32/33 of its current} 2200 -130 0 0 0.2 0.2 {}
T {head_low holds the delay at zero, and pulls good down when the headroom is lost} 1000 900 0 0 0.2 0.2 {}
T {release: a weak pmos against a strong nmos trips near 0.7 V on the delay ramp, 5 us before byp falls} 2600 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=pb}
C {devices/iopin.sym} -300 -40 0 0 {name=p4 lab=nb}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=vbg}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=byp}
C {devices/iopin.sym} -300 20 0 0 {name=p7 lab=good_hv}
C {devices/iopin.sym} -300 40 0 0 {name=p8 lab=release}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MR1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ref1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MR2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=ref1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=ref2}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MR3 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=ref2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MR4 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MRD l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l17 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 180 600 0 0 {name=l18 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 220 630 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MKP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 sig_type=std_logic lab=running}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MKN l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l25 sig_type=std_logic lab=running}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MIP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=running}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MSP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l38 sig_type=std_logic lab=running}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l39 sig_type=std_logic lab=stopped}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MSN l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l41 sig_type=std_logic lab=stopped}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 sig_type=std_logic lab=running}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MS1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l46 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} 420 430 0 1 {name=l47 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} 420 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MS2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l49 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l50 sig_type=std_logic lab=vdd_sense}
C {devices/lab_pin.sym} 420 630 0 1 {name=l51 sig_type=std_logic lab=vdd_sense}
C {devices/lab_pin.sym} 420 600 0 1 {name=l52 sig_type=std_logic lab=sense1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MSK l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l53 sig_type=std_logic lab=vdd_sense}
C {devices/lab_pin.sym} 580 600 0 0 {name=l54 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MOP l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 230 0 1 {name=l59 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MON l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l61 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 780 400 0 0 {name=l62 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 820 430 0 1 {name=l63 sig_type=std_logic lab=hold_tail}
C {devices/lab_pin.sym} 820 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MOS l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l65 sig_type=std_logic lab=hold_tail}
C {devices/lab_pin.sym} 780 600 0 0 {name=l66 sig_type=std_logic lab=vdd_sense}
C {devices/lab_pin.sym} 820 630 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MD l=9u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l70 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l71 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MDR1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l73 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l74 sig_type=std_logic lab=stopped}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MDR2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l77 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CD model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l81 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MI1P l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l84 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l85 sig_type=std_logic lab=delay_b}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MI1N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l87 sig_type=std_logic lab=delay_b}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l88 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MI2P l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l92 sig_type=std_logic lab=delay_b}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l93 sig_type=std_logic lab=delay_buf}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MI2N l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l95 sig_type=std_logic lab=delay_buf}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l96 sig_type=std_logic lab=delay_b}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MI3P l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l100 sig_type=std_logic lab=delay_buf}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l101 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MI3N l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l103 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l104 sig_type=std_logic lab=delay_buf}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MI4P l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l108 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l109 sig_type=std_logic lab=good_hv}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MI4N l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l111 sig_type=std_logic lab=good_hv}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l112 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MHS l=4u w=2.0625u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=lMHSs sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=lMHSg sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2220 30 0 1 {name=lMHSd sig_type=std_logic lab=head_src}
C {devices/lab_pin.sym} 2220 0 0 1 {name=lMHSb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=MHF l=12u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=lMHFs sig_type=std_logic lab=head_src}
C {devices/lab_pin.sym} 2180 200 0 0 {name=lMHFg sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 2220 230 0 1 {name=lMHFd sig_type=std_logic lab=head_ok}
C {devices/lab_pin.sym} 2220 200 0 1 {name=lMHFb sig_type=std_logic lab=head_src}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MHK l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=lMHKd sig_type=std_logic lab=head_ok}
C {devices/lab_pin.sym} 2180 400 0 0 {name=lMHKg sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2220 430 0 1 {name=lMHKs sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 400 0 1 {name=lMHKb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MHIP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=lMHIPs sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=lMHIPg sig_type=std_logic lab=head_ok}
C {devices/lab_pin.sym} 2420 30 0 1 {name=lMHIPd sig_type=std_logic lab=head_low}
C {devices/lab_pin.sym} 2420 0 0 1 {name=lMHIPb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MHIN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=lMHINd sig_type=std_logic lab=head_low}
C {devices/lab_pin.sym} 2380 200 0 0 {name=lMHINg sig_type=std_logic lab=head_ok}
C {devices/lab_pin.sym} 2420 230 0 1 {name=lMHINs sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 200 0 1 {name=lMHINb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MDR3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=lMDR3d sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1180 800 0 0 {name=lMDR3g sig_type=std_logic lab=head_low}
C {devices/lab_pin.sym} 1220 830 0 1 {name=lMDR3s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=lMDR3b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MDM l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l116 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 820 30 0 1 {name=l117 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 820 0 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MDN l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l119 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 580 200 0 0 {name=l120 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 620 230 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MRLP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=lMRLPs sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=lMRLPg sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 2620 30 0 1 {name=lMRLPd sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 2620 0 0 1 {name=lMRLPb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 200 0 0 {name=MRLN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 1 {name=lMRLNd sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 2580 200 0 0 {name=lMRLNg sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 2620 230 0 1 {name=lMRLNs sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 200 0 1 {name=lMRLNb sig_type=std_logic lab=vss}
