pm_bias: ptat loop gain, broken between its amplifier output and the nmos legs
.include $ROOT/netlist/core.spice
.param ac_bias=1 ac_cell1=0 ac_cell2=0
.include $ROOT/bench/open_core.spice

.control
set num_threads=1
save v(ao) v(ag) v(ib_probe)
op
let ib_ua = v(ib_probe)
echo "ib_ua = $&ib_ua"

ac dec 40 10 100meg
let loop = -v(ao)/v(ag)
let mag = db(loop)
let phase = 180*cph(loop)/pi
meas ac ugf_hz when mag=0 fall=1
meas ac phase_ugf find phase at=ugf_hz
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"

* gain margin: the loop gain where its phase first reaches -180 degrees
meas ac f180_hz when phase=-180 fall=1
meas ac mag180 find mag at=f180_hz
let gm_db = -mag180
echo "gm_db = $&gm_db"
.endc
.end
