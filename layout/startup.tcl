source layout/placement.tcl
place::begin startup {byp good_hv release delay delay_b delay_buf vss vdd}

set y [place::row startup 0.0 {mrd mkn mdn msn msk mon mos mdr1 mdr2 mi1n mi2n mi3n mi4n mrln mkp mip msp ms1 ms2}]
set y [place::row startup $y {mr1 mr2 mr3 mr4}]
set y [place::row startup $y {mdm mop md mi1p mi2p mi3p mi4p mrlp cd}]
set y [place::row startup $y {mhs mhf mhip mhk mhin mdr3}]

place::finish
place::write startup
