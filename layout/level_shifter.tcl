source layout/placement.tcl
place::begin level_shifter {fast fastb vddd good goodb vss good_hv vdd latch latchb fast_hv fast_hvb}

set y [place::row level_shifter 0.0 {minv_n mpull_set mpull_reset mdrive_n mdriveb_n mgoodb_n mgood_n}]
place::row level_shifter $y {minv_p mlatchb mlatch mdrive_p mdriveb_p mgoodb_p mgood_p}

place::finish
place::write level_shifter
