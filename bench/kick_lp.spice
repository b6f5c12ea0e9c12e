gelref kick_lp: power-up, then one 1 pF kick at 50 us, low-power mode
.include $ROOT/bench/harness.spice
.include $ROOT/bench/kick.spice

* a 10 us supply ramp reaches the running state as the product does, where .op alone does not
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vfast fast_drive 0 0

* hold released at 49.998 us, kick connected at 50 us, both with 1 ns edges
vhold hold_drive 0 pwl(0 {vdd} 49.998u {vdd} 49.999u 0)
vconn conn_drive 0 pwl(0 0 50u 0 50.001u {vdd})

.save v(vref) v(conn) i(vsup) i(vlogic) v(ib_probe)
* KLU: at slow_cold the default sparse solver spends most of the run factoring
.options klu
.control
set num_threads=1
tran 0.1n 54u 48u 10n
if length(time) < 100
  echo "kick_lp: transient did not run"
  quit 1
end
let ib = v(ib_probe)
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"

* idle current from both supplies, before the kick
meas tran isup avg i(vsup) from=49u to=49.9u
meas tran ilogic avg i(vlogic) from=49u to=49.9u
let idd = -1e6*(isup+ilogic)
echo "idd_ua = $&idd"
wrdata kick.txt v(vref) v(conn)
.endc
.end
