* gelref: voltage reference for a 10-bit SAR ADC, with two buffer speeds

.include core.spice

.subckt gelref vdd vss vddd fast good vref
xcore vdd vss vfilt ibuf good_hv core
xbuf vdd vss vfilt vref vref ibuf fast_hv fast_hvb buffer
xshift vdd vss vddd fast fast_hv fast_hvb good_hv good level_shifter

* c_dec, 10 pF in four plates of 2.5 pF
xcdec1 vref vss cap_cmim w=40.8u l=40.8u
xcdec2 vref vss cap_cmim w=40.8u l=40.8u
xcdec3 vref vss cap_cmim w=40.8u l=40.8u
xcdec4 vref vss cap_cmim w=40.8u l=40.8u

* wire loads, estimated
cw_ibuf ibuf vss 40f
cw_vfilt vfilt vss 40f
cw_fast fast_hv vss 20f
cw_fastb fast_hvb vss 20f
.ends gelref
