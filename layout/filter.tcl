source layout/placement.tcl
place::begin filter {byp bypb vss vdd vbg vfilt}

# the filter and bypass devices side by side, a charge dummy at each end; c_filt above
set y [place::row filter 0.0 {mbd1 mr mb mbd2}]
place::row filter $y {c_filt1 c_filt2 c_filt3 c_filt4 c_filt5 c_filt6 c_filt7}

place::finish
place::write filter
