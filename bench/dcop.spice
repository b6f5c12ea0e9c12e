gelref dcop: operating point in fast mode
.include $ROOT/bench/harness.spice

vsup vdd 0 {vdd}
vfast fast_drive 0 {vddd}

.control
set num_threads=1
op
let ib = 16e6*@q.xdut.xcore.xnpn.xq2_1.qnpn13g2[ic]
echo "ib_ua = $&ib"
let vref = v(vref)
echo "vref_v = $&vref"
.endc
.end
