* gelref core: diodes, PTAT self-bias loop, start-up, square-root gain cells and noise filter

.subckt core vdd vss vfilt ibuf good_hv
xnpn vd1 vd2 vss npn_array
xptat vdd vss vd1 vd2 pb nb ibuf pamp pamp ptat_loop
xstart vdd vss pb nb vbg byp good_hv startup
xgain vdd vss vd2 pb nb v1 v1 vbg vbg gain_cells
xfilt vdd vss vbg vfilt byp filter

* wire loads, estimated for a core of about 150 um by 150 um
cw_pb pb vss 30f
cw_nb nb vss 30f
cw_vd2 vd2 vss 20f
cw_vbg vbg vss 20f
cw_vfilt vfilt vss 20f
.ends core
