gelref mode: after power-up, fast raised at 30 us and lowered at 40 us, then a kick at 50 us in low-power mode
.include $ROOT/bench/harness.spice
.include $ROOT/bench/kick.spice

* a 10 us supply ramp in low-power mode reaches the running state
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vfast fast_drive 0 pwl(0 0 30u 0 30.001u {vddd} 40u {vddd} 40.001u 0)
vhold hold_drive 0 pwl(0 {vdd} 49.998u {vdd} 49.999u 0)
vconn conn_drive 0 pwl(0 0 50u 0 50.001u {vdd})

.save v(vref) v(fast_drive) v(conn) v(ib_probe)
.control
set num_threads=1
tran 1n 54u 29u
if length(time) < 100
  echo "mode: transient did not run"
  quit 1
end
let ib = v(ib_probe)
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"
wrdata mode.txt v(vref) v(fast_drive) v(conn)
.endc
.end
