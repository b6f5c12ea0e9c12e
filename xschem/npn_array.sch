v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/npn_array.tcl, edit that file} 0 -320 0 0 0.3 0.3 {}
T {Q1 is 16 units of Nx=8, Q2 is 16 units of Nx=1} 0 -280 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vd1}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vd2}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vss}
T {Q1, 16 x Nx=8} 0 50 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 140 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 20 110 0 1 {name=l4 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} -20 140 0 0 {name=l5 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 140 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 300 110 0 1 {name=l8 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 260 140 0 0 {name=l9 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 300 170 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 140 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 140 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 580 110 0 1 {name=l12 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 540 140 0 0 {name=l13 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 580 170 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 140 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 140 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 860 110 0 1 {name=l16 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 820 140 0 0 {name=l17 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 860 170 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 140 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 140 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1140 110 0 1 {name=l20 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 1100 140 0 0 {name=l21 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 140 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 140 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l24 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l25 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 140 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l28 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 1660 140 0 0 {name=l29 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 140 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1980 110 0 1 {name=l32 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 1940 140 0 0 {name=l33 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 1980 170 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 140 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2240 140 0 0 {name=Q1_9 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2260 110 0 1 {name=l36 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 2220 140 0 0 {name=l37 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 140 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 140 0 0 {name=Q1_10 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2540 110 0 1 {name=l40 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 2500 140 0 0 {name=l41 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 140 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 140 0 0 {name=Q1_11 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l44 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 2780 140 0 0 {name=l45 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3080 140 0 0 {name=Q1_12 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 3100 110 0 1 {name=l48 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 3060 140 0 0 {name=l49 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 3100 170 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3100 140 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3360 140 0 0 {name=Q1_13 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 3380 110 0 1 {name=l52 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 3340 140 0 0 {name=l53 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 3380 170 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 140 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3640 140 0 0 {name=Q1_14 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 3660 110 0 1 {name=l56 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 3620 140 0 0 {name=l57 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 3660 170 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3660 140 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3920 140 0 0 {name=Q1_15 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 3940 110 0 1 {name=l60 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 3900 140 0 0 {name=l61 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 3940 170 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3940 140 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 140 0 0 {name=Q1_16 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 4220 110 0 1 {name=l64 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 4180 140 0 0 {name=l65 sig_type=std_logic lab=vd1}
C {devices/lab_pin.sym} 4220 170 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 140 0 1 {name=l67 sig_type=std_logic lab=vss}
T {Q2, 16 x Nx=1} 0 290 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 380 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 20 350 0 1 {name=l68 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} -20 380 0 0 {name=l69 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 20 410 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 380 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 380 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 300 350 0 1 {name=l72 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 260 380 0 0 {name=l73 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 300 410 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 380 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 380 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 580 350 0 1 {name=l76 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 540 380 0 0 {name=l77 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 580 410 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 380 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 380 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 860 350 0 1 {name=l80 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 820 380 0 0 {name=l81 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 860 410 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 380 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 380 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l84 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l85 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1140 410 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 380 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 380 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l88 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l89 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 380 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l92 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1660 380 0 0 {name=l93 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 380 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 380 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1980 350 0 1 {name=l96 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1940 380 0 0 {name=l97 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 1980 410 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 380 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2240 380 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2260 350 0 1 {name=l100 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 2220 380 0 0 {name=l101 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 2260 410 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 380 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 380 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2540 350 0 1 {name=l104 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 2500 380 0 0 {name=l105 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 2540 410 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 380 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 380 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l108 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 2780 380 0 0 {name=l109 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 380 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3080 380 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 3100 350 0 1 {name=l112 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 3060 380 0 0 {name=l113 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 3100 410 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3100 380 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3360 380 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 3380 350 0 1 {name=l116 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 3340 380 0 0 {name=l117 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 3380 410 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 380 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3640 380 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 3660 350 0 1 {name=l120 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 3620 380 0 0 {name=l121 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 3660 410 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3660 380 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3920 380 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 3940 350 0 1 {name=l124 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 3900 380 0 0 {name=l125 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 3940 410 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3940 380 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 380 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 4220 350 0 1 {name=l128 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 4180 380 0 0 {name=l129 sig_type=std_logic lab=vd2}
C {devices/lab_pin.sym} 4220 410 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 380 0 1 {name=l131 sig_type=std_logic lab=vss}
