pm_gain: loop gains of the two gain cells, each broken at its amplifier output
.include $ROOT/netlist/core.spice
.param ac_bias=0 ac_cell1=1 ac_cell2=0
.include $ROOT/bench/open_core.spice

.control
set num_threads=1
save v(v1a) v(v1) v(vbga) v(vbg) v(ib_probe)
op
let ib_ua = v(ib_probe)
echo "ib_ua = $&ib_ua"

* cell 1
ac dec 40 10 100meg
let loop1 = -v(v1a)/v(v1)
let mag1 = db(loop1)
let phase1 = 180*cph(loop1)/pi
meas ac ugf1_hz when mag1=0 fall=1
meas ac phase1_ugf find phase1 at=ugf1_hz
let pm1_deg = 180 + phase1_ugf
echo "pm1_deg = $&pm1_deg"
set pm1 = "$&pm1_deg"

* cell 2
alter vprobe_cell1 acmag=0
alter vprobe_cell2 acmag=1
ac dec 40 10 100meg
let loop2 = -v(vbga)/v(vbg)
let mag2 = db(loop2)
let phase2 = 180*cph(loop2)/pi
meas ac ugf2_hz when mag2=0 fall=1
meas ac phase2_ugf find phase2 at=ugf2_hz
let pm2_deg = 180 + phase2_ugf
echo "pm2_deg = $&pm2_deg"

* the second ac is a new plot, so the first margin is carried in a variable
let pm_deg = $pm1
if pm2_deg < pm_deg
  let pm_deg = pm2_deg
end
echo "pm_deg = $&pm_deg"
.endc
.end
