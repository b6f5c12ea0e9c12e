cells: loop gains of the two gain cells alone, 1 uA on pb, each broken at its amplifier output
.param ac_cell1=1 ac_cell2=0
vdd vdd 0 {vdd}
x1 vdd 0 vd2 pb v1a v1 vbga vbg gain_cells

* bias as the PTAT loop gives it at 27 C
xpb pb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
ipb pb 0 1u
vd2 vd2 0 0.6

vprobe_cell1 v1a v1 dc 0 ac {ac_cell1}
vprobe_cell2 vbga vbg dc 0 ac {ac_cell2}
.nodeset v(v1)=0.75 v(vbg)=1.0

.control
set num_threads=1
save v(v1a) v(v1) v(vbga) v(vbg)
op
let vbg_v = v(vbg)
echo "vbg_v = $&vbg_v"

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
