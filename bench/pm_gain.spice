pm_gain: loop gains of the two gain cells by double injection, each broken at its amplifier output
.include $ROOT/netlist/core.spice
.include $ROOT/bench/open_core.spice

.control
set num_threads=1
save v(v1a) v(v1) v(vbga) v(vbg) v(ib_probe) i(vprobe_cell1) i(vprobe_cell2) v(xcore.vd1) v(xcore.vd2)
op
* ngspice's last resort, a short transient, can leave a point that is not the running one
* (at slow_cold Ib read 285 uA, because the lone probe unit had not charged, and pm_bias
* 74 deg); the run stops unless Ib and the cells' gain are those of the running state
let cell_gain = (v(vbg) - v(xcore.vd2)) / (v(xcore.vd2) - v(xcore.vd1))
let op_ib = v(ib_probe)
echo "op_cell_gain = $&cell_gain"
if (op_ib gt 3) + (cell_gain lt 6.5) + (cell_gain gt 8.7)
  echo "pm_gain: the operating point is not the running state (Ib $&op_ib uA, cell gain $&cell_gain)"
  quit 1
end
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
