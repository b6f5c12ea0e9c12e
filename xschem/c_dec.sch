v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/c_dec.tcl, edit that file} 0 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
T {decoupling, four plates of 2.5 pF} 0 50 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=C1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 110 0 0 {name=l3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 sig_type=std_logic lab=vss}
T {top plate on vref} -20 185 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 280 140 0 0 {name=C2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 110 0 0 {name=l5 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 280 170 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 140 0 0 {name=C3 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 110 0 0 {name=l7 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 560 170 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 140 0 0 {name=C4 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 110 0 0 {name=l9 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 840 170 0 0 {name=l10 sig_type=std_logic lab=vss}
