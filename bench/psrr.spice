gelref psrr: supply rejection at 1 MHz, fast mode
.include $ROOT/bench/harness.spice
.include $ROOT/bench/op_hint.spice

vsup vdd 0 {vdd} ac 1
vfast fast_drive 0 {vddd}

.control
set num_threads=1
op
let ib = 16e6*@q.xdut.xcore.xnpn.xq2_1.qnpn13g2[ic]
echo "ib_ua = $&ib"
ac lin 1 1meg 1meg
let gain = abs(v(vref))
let psrr = -20*log10(gain)
echo "psrr_db = $&psrr"
.endc
.end
