gelref mode: fast raised at 30 us and lowered at 40 us, a kick at 50 us in low-power mode, then toggles 1 us apart
.include $ROOT/bench/harness.spice
.include $ROOT/bench/kick.spice

* a 10 us supply ramp in low-power mode reaches the running state
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vfast fast_drive 0 pwl(0 0 30u 0 30.001u {vddd} 40u {vddd} 40.001u 0
+ 53u 0 53.001u {vddd} 54u {vddd} 54.001u 0 55u 0 55.001u {vddd} 56u {vddd} 56.001u 0)
vhold hold_drive 0 pwl(0 {vdd} 49.998u {vdd} 49.999u 0)
vconn conn_drive 0 pwl(0 0 50u 0 50.001u {vdd})

* 21 fC into the filter node at 57 us, 1 uA per volt of cal_drive; its step and decay give
* c_filt and the filter's time constant, with which the post script turns vfilt - vbg at each
* toggle into the charge that the buffer drew from c_filt
vcal cal_drive 0 pwl(0 0 57u 0 57.001u 1 57.021u 1 57.022u 0)
gcal 0 xdut.vfilt cal_drive 0 1u

.save v(vref) v(fast_drive) v(conn) v(ib_probe) v(xdut.vfilt) v(xdut.xcore.vbg) v(cal_drive)
.control
set num_threads=1
tran 1n 59u 29u
if length(time) < 100
  echo "mode: transient did not run"
  quit 1
end
let ib = v(ib_probe)
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"
wrdata mode.txt v(vref) v(fast_drive) v(conn) v(xdut.vfilt) v(xdut.xcore.vbg) v(cal_drive)
.endc
.end
