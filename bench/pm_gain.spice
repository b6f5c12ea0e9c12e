pm_gain: loop gains of the two gain cells by double injection, each broken at its amplifier output
.include $ROOT/netlist/core.spice
.include $ROOT/bench/open_core.spice

.control
set num_threads=1
* where Newton, gmin and source stepping all fail, the operating point is taken from a 60 us
* power-up with a 10 us supply ramp, as in the transient benches
optran 1 1 1 10n 60u 10u
save v(v1a) v(v1) v(vbga) v(vbg) v(ib_probe) i(vprobe_cell1) i(vprobe_cell2)
op
let ib_ua = v(ib_probe)
let vbg_v = v(vbg)
echo "ib_ua = $&ib_ua"
echo "vbg_v = $&vbg_v"

* cell 1
alter vprobe_cell1 acmag=1
ac dec 40 10 100meg
let tv = -v(v1a)/v(v1)
wrdata loop_pm1.v.txt tv
alter vprobe_cell1 acmag=0
alter iinject_cell1 acmag=1
ac dec 40 10 100meg
let ti = -i(vprobe_cell1)/(i(vprobe_cell1) + 1)
wrdata loop_pm1.i.txt ti
alter iinject_cell1 acmag=0

* cell 2
alter vprobe_cell2 acmag=1
ac dec 40 10 100meg
let tv = -v(vbga)/v(vbg)
wrdata loop_pm2.v.txt tv
alter vprobe_cell2 acmag=0
alter iinject_cell2 acmag=1
ac dec 40 10 100meg
let ti = -i(vprobe_cell2)/(i(vprobe_cell2) + 1)
wrdata loop_pm2.i.txt ti
.endc
.end
