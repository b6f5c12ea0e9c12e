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
+ @n.xdut.xbuf.xmtail.nsg13_hv_pmos[ids] @n.xdut.xbuf.xmtail_fast.nsg13_hv_pmos[ids]
+ @n.xdut.xbuf.xmsinka.nsg13_hv_nmos[ids] @n.xdut.xbuf.xmsinka_fast.nsg13_hv_nmos[ids]
+ @n.xdut.xbuf.xmfeed.nsg13_hv_pmos[ids] @n.xdut.xbuf.xmfast_p.nsg13_hv_pmos[ids]
+ @n.xdut.xbuf.xmloadb.nsg13_hv_pmos[ids]
.control
set num_threads=1
tran 0.1n 54u 48u 1n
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

* branch currents of the idle low-power state, at 49.9 us
let i_tail = 1e6*abs(@n.xdut.xbuf.xmtail.nsg13_hv_pmos[ids])
let i_tail_fast = 1e6*abs(@n.xdut.xbuf.xmtail_fast.nsg13_hv_pmos[ids])
let i_sink = 1e6*abs(@n.xdut.xbuf.xmsinka.nsg13_hv_nmos[ids])
let i_sink_fast = 1e6*abs(@n.xdut.xbuf.xmsinka_fast.nsg13_hv_nmos[ids])
let i_feed = 1e6*abs(@n.xdut.xbuf.xmfeed.nsg13_hv_pmos[ids])
let i_fast_bias = 1e6*abs(@n.xdut.xbuf.xmfast_p.nsg13_hv_pmos[ids])
let i_load = 1e6*abs(@n.xdut.xbuf.xmloadb.nsg13_hv_pmos[ids])
let i_supply = -1e6*i(vsup)
let i_logic = -1e6*i(vlogic)
meas tran lp_supply find i_supply at=49.9u
meas tran lp_logic find i_logic at=49.9u
meas tran lp_buffer_tail find i_tail at=49.9u
meas tran lp_fast_tail find i_tail_fast at=49.9u
meas tran lp_buffer_sink find i_sink at=49.9u
meas tran lp_fast_sink find i_sink_fast at=49.9u
meas tran lp_fast_feed find i_feed at=49.9u
meas tran lp_fast_mirror find i_fast_bias at=49.9u
meas tran lp_output_load find i_load at=49.9u
wrdata kick.txt v(vref) v(conn)
.endc
.end
