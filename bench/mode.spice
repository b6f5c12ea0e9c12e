gelref mode: fast raised at 50 us and lowered at 60 us, a kick at 70 us in low-power mode, then toggles 1 us apart
.include $ROOT/bench/harness.spice
.include $ROOT/bench/kick.spice

* a 10 us supply ramp in low-power mode; the start-up and the filter's release settle by 50 us
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vfast fast_drive 0 pwl(0 0 50u 0 50.001u {vddd} 60u {vddd} 60.001u 0
+ 73u 0 73.001u {vddd} 74u {vddd} 74.001u 0 75u 0 75.001u {vddd} 76u {vddd} 76.001u 0)
vhold hold_drive 0 pwl(0 {vdd} 69.998u {vdd} 69.999u 0)
vconn conn_drive 0 pwl(0 0 70u 0 70.001u {vdd})

* 21 fC into the filter node at 77 us, 1 uA per volt of cal_drive; its step and decay give
* c_filt and the filter's time constant, with which the post script turns vfilt - vbg at each
* toggle into the charge that the buffer drew from c_filt
vcal cal_drive 0 pwl(0 0 77u 0 77.001u 1 77.021u 1 77.022u 0)
gcal 0 xdut.vfilt cal_drive 0 1u

.save v(vref) v(fast_drive) v(conn) v(ib_probe) v(xdut.vfilt) v(xdut.vbg) v(cal_drive)
.control
set num_threads=1
tran 1n 79u 49u
if length(time) < 100
  echo "mode: transient did not run"
  quit 1
end
let ib = v(ib_probe)
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"
wrdata mode.txt v(vref) v(fast_drive) v(conn) v(xdut.vfilt) v(xdut.vbg) v(cal_drive)
.endc
.end
