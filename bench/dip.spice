gelref dip: vdd down to 1.5 V for 10 us after power-up, low-power mode
.include $ROOT/bench/harness.spice

* the record starts at 45 us, so the post script's arrival time is vref's return within 1%
* after the dip, and its error while good is high covers the return
vsup supply 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u 1.5 60u 1.5 60.1u {vdd})
rsup supply vdd 1
vfast fast_drive 0 0

.save v(vref) v(good) v(ib_probe)
.control
set num_threads=1
tran 10n 100u 45u
let ib = v(ib_probe)
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"
let good_dip = -1
meas tran good_dip min v(good) from=52u to=60u
echo "good_in_dip_v = $&good_dip"
let vref_back = -1
meas tran vref_back find v(vref) at=80u
meas tran vref_end avg v(vref) from=98u to=100u
let back_pct = 100 * abs(vref_back - vref_end) / vref_end
echo "error_20us_after_pct = $&back_pct"
wrdata startup.txt v(vref) v(good)
.endc
.end
