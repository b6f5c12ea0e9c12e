v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {triode 0.5u/25u with its gate on vdd: about 320 kOhm at tt} 0 -160 0 0 0.2 0.2 {}
T {gate on vdd costs no current, and mobility and overdrive move the pole only 42 to 57 kHz over the corners} 0 -130 0 0 0.2 0.2 {}
T {c_filt as seven 28.85u plates (8.8 pF, 57 kHz at tt), since the kit's generator draws plates up to 30 um} 400 120 0 0 0.2 0.2 {}
T {short bypass: its gate moves about 40 fC on opening, so the few ns by which bypb lags byp leave vref within 1 mV in fast mode; half-length dummies on both sides, gated by bypb, take it back} 200 70 0 0 0.2 0.2 {}
T {bypass at MR's width and a third of its length: vfilt follows vbg with a quarter of the filter time constant during the start-up} 200 100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=vbg}
C {devices/iopin.sym} -300 -40 0 0 {name=p4 lab=vfilt}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=byp}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=bypb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR l=25u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB l=8.3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C_FILT1 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l30 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 400 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C_FILT2 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l32 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 400 330 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C_FILT3 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 1 {name=l34 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 400 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C_FILT4 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 1 {name=l36 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 400 530 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C_FILT5 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l38 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 400 630 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=C_FILT6 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 1 {name=l40 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 400 730 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C_FILT7 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 1 {name=l42 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 400 830 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MBD1 l=4.15u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=bypb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 620 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MBD2 l=4.15u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l15 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=bypb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=vfilt}
C {devices/lab_pin.sym} 820 0 0 1 {name=l18 sig_type=std_logic lab=vss}
