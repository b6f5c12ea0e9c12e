* gelref core: diodes, PTAT self-bias loop, start-up, square-root gain cells and noise filter

* the three loops are brought out at their break points (amplifier output, gate side)
* so that the loop-gain benches can open one with every load in place
.subckt core_loops vdd vss vfilt ibuf good_hv ao ag v1a v1 vbga vbg
xnpn vd1 vd2 vss npn_array
xptat vdd vss vd1 vd2 pb nb ibuf ao ag ptat_loop
xstart vdd vss pb nb vbg byp good_hv release startup
xgain vdd vss vd2 pb v1a v1 vbga vbg release gain_cells
xfilt vdd vss vbga vfilt byp good_hv filter

* wire loads, estimated for a core of about 150 um by 150 um
cw_pb pb vss 30f
cw_nb nb vss 30f
cw_vd2 vd2 vss 20f
cw_vbg vbg vss 20f
cw_vfilt vfilt vss 20f
.ends core_loops

.subckt core vdd vss vfilt ibuf good_hv
xloops vdd vss vfilt ibuf good_hv pamp pamp v1 v1 vbg vbg core_loops
.ends core
