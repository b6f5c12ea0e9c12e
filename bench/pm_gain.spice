gain cells loop gain

* ptat loop stand-in, currents follow (T/300 K)^0.9 as in the gain bench
vdd vdd 0 {vdd}
bd1 vdd vd1 i=1u*((temper+273.15)/300.15)**0.9
bd2 vdd vd2 i=1u*((temper+273.15)/300.15)**0.9
x1 vd1 vd2 0 npn_array
xpb pb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
vib pb pbs 0
bpb pbs 0 i=1u*((temper+273.15)/300.15)**0.9
xnb nb nb 0 0 sg13_hv_nmos w=10u l=20u ng=1 m=1
bnb vdd nb i=1u*((temper+273.15)/300.15)**0.9

* filter stand-in on vbga
rfilt vbga vfilt 300k
cfilt vfilt 0 5p

* probes, driver side first
vprobe1 v1a v1 dc 0 ac 1
vprobe2 vbga vbg dc 0 ac 0

xdut vdd 0 vd2 pb nb v1a v1 vbga vbg gain_cells

.control
set num_threads=1
save v(v1a) v(v1) v(vbga) v(vbg) i(vib)
let ib_ua = -1
let ugf1_hz = -1
let ugf2_hz = -1
let pm1_deg = -999
let phase1_deg = 999
let pm2_deg = -999
let phase2_deg = 999

op
let ib_ua = 1e6 * i(vib)

ac dec 40 10 1g
let loop1 = -v(v1a) / v(v1)
let mag1 = db(loop1)
let phase1 = 180 / pi * cph(loop1)
meas ac ugf1_hz when mag1=0 fall=1
if ugf1_hz > 0
  meas ac phase1_deg find phase1 at=ugf1_hz
  if phase1_deg < 900
    let pm1_deg = 180 + phase1_deg
  end
end

alter vprobe1 acmag=0
alter vprobe2 acmag=1
ac dec 40 10 1g
let loop2 = -v(vbga) / v(vbg)
let mag2 = db(loop2)
let phase2 = 180 / pi * cph(loop2)
meas ac ugf2_hz when mag2=0 fall=1
if ugf2_hz > 0
  meas ac phase2_deg find phase2 at=ugf2_hz
  if phase2_deg < 900
    let pm2_deg = 180 + phase2_deg
  end
end

if ib_ua > 0
  echo "ib_ua = $&ib_ua"
end
if pm1_deg > -900
  echo "pm1_deg = $&pm1_deg"
  echo "ugf1_hz = $&ugf1_hz"
end
if pm2_deg > -900
  echo "pm2_deg = $&pm2_deg"
  echo "ugf2_hz = $&ugf2_hz"
end
if pm1_deg > -900
  if pm2_deg > -900
    let pm_deg = pm1_deg
    if pm2_deg < pm_deg
      let pm_deg = pm2_deg
    end
    echo "pm_deg = $&pm_deg"
  end
end
.endc
.end
