source layout/placement.tcl
place::begin gain_cells

# sinks beside their diodes, interdigitated
set y [place::row gain_cells 0.0 {mn1c1 mn1s1 mn1s2 mn1c2 mn1d mn1o mn1m}]
set y [place::row gain_cells $y {mn2a mn2b mn2o mn2m mn2k mn2h mn1k mn1h}]
set y [place::row gain_cells $y {mn2s1 mn2d1 mn2d2 mn2s2}]

# each pair in halves, ABBA, with a dummy at each end
set y [place::row gain_cells $y {dummy:sg13_hv_pmos:2.91:24:vdd m1a1 m1b1 m1b2 m1a2 dummy:sg13_hv_pmos:2.91:24:vdd
    dummy:sg13_hv_pmos:6.2:24:vdd m2a1 m2b1 m2b2 m2a2 dummy:sg13_hv_pmos:6.2:24:vdd}]
set y [place::row gain_cells $y {dummy:sg13_hv_pmos:1.82:24:vdd m2c1 m2d1 m2d2 m2c2 dummy:sg13_hv_pmos:1.82:24:vdd
    mp1x mp1y mp2x mp2y}]

# pb units, the tail of cell 1 interleaved with its nc feed
set y [place::row gain_cells $y {mp1t1 mp1c1 mp1t2 mp1t3 mp1c2 mp1t4 mp1a1 mp1a2 mp1a3 mp1a4}]
set y [place::row gain_cells $y {mp2i1 mp2i2 mp2o1 mp2o2 mp2o3 mp2o4 mp2a1 mp2a2 mp2a3 mp2a4}]
set y [place::row gain_cells $y {mp2r mp2k mp2h1 mp2h2 mp1r mp1k mp1h1 mp1h2 mp1h3 mp1h4 mprl mnrl}]
set y [place::row gain_cells $y {c1 c2}]

place::finish
place::write gain_cells
