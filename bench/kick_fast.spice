gelref kick_fast: one 1 pF kick at 2 us from the operating point, fast mode
.include $ROOT/bench/harness.spice
.include $ROOT/bench/kick.spice
.include $ROOT/bench/op_hint.spice

vsup vdd 0 {vdd}
vfast fast_drive 0 {vddd}

* hold released at 1.998 us, kick connected at 2 us, both with 1 ns edges
vhold hold_drive 0 pwl(0 {vdd} 1.998u {vdd} 1.999u 0)
vconn conn_drive 0 pwl(0 0 2u 0 2.001u {vdd})

.save v(vref) v(conn) i(vsup) i(vlogic) @q.xdut.xcore.xnpn.xq2_1.qnpn13g2[ic]
.control
set num_threads=1
tran 0.1n 3.5u
if length(time) < 100
  echo "kick_fast: transient did not run"
  quit 1
end
let ib = 16e6*@q.xdut.xcore.xnpn.xq2_1.qnpn13g2[ic]
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"

* idle current from both supplies, before the kick
meas tran isup avg i(vsup) from=1u to=1.9u
meas tran ilogic avg i(vlogic) from=1u to=1.9u
let idd = -1e6*(isup+ilogic)
echo "idd_ua = $&idd"
wrdata kick.txt v(vref) v(conn)
.endc
.end
