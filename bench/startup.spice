gelref startup: 10 us supply ramp in low-power mode
.include $ROOT/bench/harness.spice

vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vfast fast_drive 0 0

.save v(vref) v(good) @q.xdut.xcore.xloops.xnpn.xq2_1.qnpn13g2[ic]
.control
set num_threads=1
tran 10n 40u
let ib = 16e6*@q.xdut.xcore.xloops.xnpn.xq2_1.qnpn13g2[ic]
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"
wrdata startup.txt v(vref) v(good)
.endc
.end
