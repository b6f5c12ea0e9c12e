pm_bias: ptat loop gain by double injection, broken between its amplifier output and the nmos legs
.include $ROOT/netlist/core.spice
.include $ROOT/bench/open_core.spice

.control
set num_threads=1
* where Newton, gmin and source stepping all fail, the operating point is taken from a 60 us
* power-up with a 10 us supply ramp, as in the transient benches
optran 1 1 1 10n 60u 10u
save v(ao) v(ag) v(vbg) v(ib_probe) i(vprobe_bias)
op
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
