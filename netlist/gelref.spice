* gelref: voltage reference for a 10-bit SAR ADC, with two buffer speeds

.include core.spice

.subckt gelref vdd vss vddd fast good vref
xcore vdd vss vfilt ibuf good_hv core
xbuf vdd vss vfilt vref vref ibuf fast_hv fast_hvb buffer
xshift vdd vss vddd fast fast_hv fast_hvb good_hv good level_shifter
xcdec vref vss c_dec

* wire loads, estimated
cw_ibuf ibuf vss 40f
cw_vfilt vfilt vss 40f
cw_fast fast_hv vss 20f
cw_fastb fast_hvb vss 20f
.ends gelref
