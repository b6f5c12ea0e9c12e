source layout/placement.tcl
place::begin buffer {fast_hv fast_hvb vss vdd}

# trunks follow the order in which nets first appear, so the rows with switched nets come first
# and the pair last: with vinp's trunk beside fast_hvb's, each mode change drew 35 fC from c_filt

# fast tail in unit fingers round its diode, the switch at the left end
set y [place::row buffer 0.0 [concat [lrepeat 2 mswitch_tail/2] [lrepeat 8 mtail_fast/17] mfast_p [lrepeat 9 mtail_fast/17] mtail]]

# the feed in nineteen units of 1 um beside its switch
set y [place::row buffer $y [concat [lrepeat 19 mfeed/19] mswitch_feed]]

# fast sinks interdigitated ABBA, each switch at its own end, then the fast bias mirror and
# the replica's fast sink
set sinks {}
foreach index {1 2 3 4 5} {
    lappend sinks msinka_fast/10 msinkb_fast/10 msinkb_fast/10 msinka_fast/10
}
set y [place::row buffer $y [concat mswitch_sinka $sinks mswitch_sinkb mfast_n mpf mrep_sink_fast/2 mrep_sink_fast/2 mswitch_rep]]

# cascodes and low-power sinks ABBA, the bias diodes, the mirror and its cascodes ABBA
set y [place::row buffer $y {mcasa/2 mcasb/2 mcasb/2 mcasa/2 msinka/2 msinkb/2 msinkb/2 msinka/2 mrep_sink msink_bias mcas_bias
    mloada/5 mloadb/5 mloadb/5 mloada/5 mloada/5 mloadb/5 mloadb/5 mloada/5 mloada/5 mloadb/5
    mloadcasa/5 mloadcasb/5 mloadcasb/5 mloadcasa/5 mloadcasa/5 mloadcasb/5 mloadcasb/5 mloadcasa/5 mloadcasa/5 mloadcasb/5}]

# input pair in quarters ABBA BAAB between dummies, the replica and CREP beside it, then the
# bias units of 1 um
place::row buffer $y {dummy:sg13_hv_pmos:20:0.4:vdd minp/4 minn/4 minn/4 minp/4 minn/4 minp/4 minp/4 minn/4
    dummy:sg13_hv_pmos:20:0.4:vdd mreplica crep mbias/2 mbias/2 mfeed_keep mcas_feed/2 mcas_feed/2}

place::finish
place::write buffer
