gelref mode: fast raised at 2 us and lowered at 6 us, then a kick at 10 us in low-power mode
.include $ROOT/bench/harness.spice
.include $ROOT/bench/op_hint.spice
.include $ROOT/bench/kick.spice

vsup vdd 0 {vdd}
vfast fast_drive 0 pwl(0 0 2u 0 2.001u {vddd} 6u {vddd} 6.001u 0)
vhold hold_drive 0 pwl(0 {vdd} 9.998u {vdd} 9.999u 0)
vconn conn_drive 0 pwl(0 0 10u 0 10.001u {vdd})

.save v(vref) v(fast_drive) v(conn) @q.xdut.xcore.xnpn.xq2_1.qnpn13g2[ic]
.control
set num_threads=1
tran 1n 14u
let ib = 16e6*@q.xdut.xcore.xnpn.xq2_1.qnpn13g2[ic]
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"
wrdata mode.txt v(vref) v(fast_drive) v(conn)
.endc
.end
