source layout/placement.tcl

# the kit's generator stops cap_cmim at 30 um, below the deck's own bound of 5625 um2 a plate (MIM.g)
set defaults [sg13g2::cap_cmim_defaults]
dict set defaults lmax 75.0
dict set defaults wmax 75.0
proc sg13g2::cap_cmim_defaults {} [list return $defaults]

place::begin c_dec {vref vss}

set y [place::row c_dec 0.0 {c1 c2}]
place::row c_dec $y {c3 c4}

place::finish
place::write c_dec
