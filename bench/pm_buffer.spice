buffer loop gain in both modes with 10 pF and 11 pF

.param mode=1 side=81.65u

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlogic logic 0 {vddd}

* mode select through a kit cell on its own supply
vrequest request 0 {mode*vddd}
xdriver fast request logic 0 sg13g2_buf_1
xshift vdd 0 vddd fast fast_hv fast_hvb 0 good level_shifter

* core stand-in: ib sink, and vbg through the filter resistance onto c_filt
ibias ibias 0 1u
vbg vbg 0 1.07
rfilter vbg vinp 300k
xfilter vinp 0 cap_cmim w=57.74u l=57.74u

* loop broken between vout (driver) and vinn (gates)
xbuffer vdd 0 vinp vinn vout ibias fast_hv fast_hvb buffer
vprobe vinn vout dc 0 ac 1

* driver-side load: c_dec (81.65u for 10 pF, 85.63u for 11 pF) and the idle kick switch
xdecouple vout 0 cap_cmim w={side} l={side}
xkick kick 0 cap_cmim w=25.82u l=25.82u
xground kick vdd 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xconnect vout 0 kick 0 sg13_hv_nmos w=4u l=0.45u ng=1

.control
set num_threads=1
let results=vector(8)-1
let index=0
foreach mode 1 0
  foreach side 81.65u 85.63u
    alterparam mode=$mode
    alterparam side=$side
    reset
    ac dec 40 10 1g
    let loop=-v(vout)/v(vinn)
    let gain=db(loop)
    let phase=180/pi*cph(loop)
    let ugf=-1
    let phase_ugf=-999
    let dc_gain=-999
    meas ac ugf when gain=0 fall=1
    meas ac phase_ugf find phase at=ugf
    meas ac dc_gain find gain at=10
    if ugf > 0
      let results[index]=180+phase_ugf
      let results[index+1]=ugf/1e6
    end
    echo "loop gain at 10 Hz, mode $mode, side $side: $&dc_gain dB"
    let index=index+2
  end
end

let pm_fast=results[0]
let pm_lp=results[4]
if results[2] < pm_fast
  let pm_fast=results[2]
end
if results[6] < pm_lp
  let pm_lp=results[6]
end
let ugf_fast=results[1]
let ugf_lp=results[5]
let ugf_fast_11p=results[3]
let ugf_lp_11p=results[7]
if ugf_fast > 0
  if ugf_fast_11p > 0
    echo "pm_fast_deg = $&pm_fast"
    echo "ugf_fast_mhz = $&ugf_fast"
    echo "ugf_fast_11p_mhz = $&ugf_fast_11p"
  end
end
if ugf_lp > 0
  if ugf_lp_11p > 0
    echo "pm_lp_deg = $&pm_lp"
    echo "ugf_lp_mhz = $&ugf_lp"
    echo "ugf_lp_11p_mhz = $&ugf_lp_11p"
  end
end
.endc
.end
