gelref line: reference against supply from 3.0 to 3.6 V, fast mode
.include $ROOT/bench/harness.spice

vsup vdd 0 {vdd}
vfast fast_drive 0 {vddd}

.control
set num_threads=1
dc vsup 3.0 3.6 0.02
let ib = 16e6*@q.xdut.xcore.xnpn.xq2_1.qnpn13g2[ic]
let ib_min = vecmin(ib)
echo "ib_ua = $&ib_min"
let line = 1000*(vecmax(v(vref)) - vecmin(v(vref)))
echo "line_mv = $&line"
.endc
.end
