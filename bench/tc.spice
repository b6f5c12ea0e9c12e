gelref tc: reference from -25 to 125 C, fast mode
.include $ROOT/bench/harness.spice

vsup vdd 0 {vdd}
vfast fast_drive 0 {vddd}

.control
set num_threads=1
dc temp -25 125 5
let ib = 16e6*@q.xdut.xcore.xloops.xnpn.xq2_1.qnpn13g2[ic]
let ib_min = vecmin(ib)
echo "ib_ua = $&ib_min"
let vref_27 = v(vref)[10]
echo "vref_v = $&vref_27"
wrdata tc.txt v(vref)
.endc
.end
