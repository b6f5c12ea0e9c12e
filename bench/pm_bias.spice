pm_bias: ptat loop gain by double injection, broken between its amplifier output and the nmos legs
.include $ROOT/netlist/core.spice
.include $ROOT/bench/open_core.spice

.control
set num_threads=1
save v(ao) v(ag) v(vbg) v(ib_probe) i(vprobe_bias) v(xcore.vd1) v(xcore.vd2)
op
* ngspice's last resort, a short transient, can leave a point that is not the running one
* (at slow_cold Ib read 285 uA, because the lone probe unit had not charged, and pm_bias
* 74 deg); the run stops unless Ib and the cells' gain are those of the running state
let cell_gain = (v(vbg) - v(xcore.vd2)) / (v(xcore.vd2) - v(xcore.vd1))
let op_ib = v(ib_probe)
echo "op_cell_gain = $&cell_gain"
if (op_ib gt 3) + (cell_gain lt 6.5) + (cell_gain gt 8.7)
  echo "pm_bias: the operating point is not the running state (Ib $&op_ib uA, cell gain $&cell_gain)"
  quit 1
end
let ib_ua = v(ib_probe)
let vbg_v = v(vbg)
echo "ib_ua = $&ib_ua"
echo "vbg_v = $&vbg_v"

alter vprobe_bias acmag=1
ac dec 40 10 100meg
let tv = -v(ao)/v(ag)
wrdata loop_pm.v.txt tv
alter vprobe_bias acmag=0
alter iinject_bias acmag=1
ac dec 40 10 100meg
let ti = -i(vprobe_bias)/(i(vprobe_bias) + 1)
wrdata loop_pm.i.txt ti
.endc
.end
