gelref dip: vdd down to 1.5 V for 10 us after power-up, low-power mode
.include $ROOT/bench/harness.spice

* the record starts at 45 us, so the post script's arrival time is vref's return within 1%
* after the dip, and its error while good is high covers the return
vsup supply 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u 1.5 60u 1.5 60.1u {vdd})
rsup supply vdd 1
vfast fast_drive 0 0

.save v(vref) v(good) v(ib_probe)
* KLU: at slow_cold the default sparse solver spends most of the run factoring
.options klu
.control
set num_threads=1
tran 10n 100u 45u 50n
let ib = v(ib_probe)
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"

* a meas window past the end of the record reads 0 without an error, and a failed meas keeps its
* old value, so the record must reach 100 us and each figure starts at -1
if time[length(time)-1] < 99.9e-6
  echo "dip: the record ends before 100 us"
  quit 1
end

* the highest level of good over the whole time at 1.5 V
let good_dip = -1
meas tran good_dip max v(good) from=50.1u to=60u
if good_dip < -0.5
  echo "dip: no level of good at 1.5 V"
  quit 1
end
echo "good_in_dip_v = $&good_dip"

let vref_back = -1
let vref_end = -1
meas tran vref_back find v(vref) at=80u
meas tran vref_end avg v(vref) from=98u to=100u
if vref_back < 0
  echo "dip: no vref 20 us after the dip"
  quit 1
end
if vref_end < 0
  echo "dip: no settled vref at the end"
  quit 1
end
let back_pct = 100 * abs(vref_back - vref_end) / vref_end
echo "error_20us_after_pct = $&back_pct"
wrdata startup.txt v(vref) v(good)
.endc
.end
