gelref noise: output noise from 10 Hz to 10 MHz, fast mode
.include $ROOT/bench/harness.spice
.include $ROOT/bench/op_hint.spice

vsup vdd 0 {vdd} ac 1
vfast fast_drive 0 {vddd}

.control
set num_threads=1
op
let ib = 16e6*@q.xdut.xcore.xloops.xnpn.xq2_1.qnpn13g2[ic]
echo "ib_ua = $&ib"
noise v(vref) vsup dec 20 10 10meg
setplot noise2
let vn = 1e6*onoise_total
echo "vn_uv = $&vn"
.endc
.end
