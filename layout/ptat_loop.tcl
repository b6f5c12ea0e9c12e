source layout/placement.tcl
place::begin ptat_loop

# mirror and amplifier inputs in halves, ABBA; the pair with a dummy at each end
set y [place::row ptat_loop 0.0 {mn1/2 mn2/2 mn2/2 mn1/2 mib ma3 ma4 ml1 ml2}]
set y [place::row ptat_loop $y {dummy:sg13_hv_pmos:14.4:12:vdd m1/2 m2/2 m2/2 m1/2 dummy:sg13_hv_pmos:14.4:12:vdd ma1/2 ma2/2 ma2/2 ma1/2}]
set y [place::row ptat_loop $y {mpd1 mp1 mt1 mt3 mt5 mat1 mat3 mat5 mat6 mat4 mat2 mt6 mt4 mt2 mp2 mpd2}]
set y [place::row ptat_loop $y {cc}]

place::finish
place::write ptat_loop
