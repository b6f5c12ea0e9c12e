* gelref: voltage reference for a 10-bit SAR ADC, with two buffer speeds

.include core.spice

* the core's leaves sit directly in the top cell, as drawn, so that a bench probes the same
* net names (xdut.vd2, xdut.vbg) in the schematic and in the extracted assembly
.subckt gelref vdd vss vddd fast good vref
xnpn vd1 vd2 vss npn_array
xptat vdd vss vd1 vd2 pb nb ibuf pamp pamp ptat_loop
xstart vdd vss pb nb vbg byp good_hv release startup
xgain vdd vss vd2 pb v1 v1 vbg vbg release gain_cells
xfilt vdd vss vbg vfilt byp good_hv filter

xbuf vdd vss vfilt vref vref ibuf fast_hv fast_hvb buffer
xshift vdd vss vddd fast fast_hv fast_hvb good_hv good level_shifter
xcdec vref vss c_dec

* wire loads, estimated for the schematic view; the extracted assembly carries its own
cw_pb pb vss 30f
cw_nb nb vss 30f
cw_vd2 vd2 vss 20f
cw_vbg vbg vss 20f
cw_vfilt vfilt vss 60f
cw_ibuf ibuf vss 40f
cw_fast fast_hv vss 20f
cw_fastb fast_hvb vss 20f
.ends gelref
