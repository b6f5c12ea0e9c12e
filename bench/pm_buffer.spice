pm_buffer: buffer loop gain on the core's own bias and vfilt, both modes, 10 pF and 11 pF
.include $ROOT/netlist/core.spice

.param mode=1 side=81.65u

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlogic logic 0 {vddd}

* mode select through a kit cell on its own supply
vrequest request 0 {mode*vddd}
xdriver fast request logic 0 sg13g2_buf_1
xshift vdd 0 vddd fast fast_hv fast_hvb good_hv good level_shifter

* the core with its own loops closed; the buffer takes ibuf and vfilt from it
xcore vdd 0 vfilt ibuf good_hv pamp pamp v1 v1 vbg vbg core_loops
cw_ibuf ibuf 0 40f
cw_vfilt vfilt 0 40f

* loop broken between vout (driver) and vinn (gates)
xbuffer vdd 0 vfilt vinn vout ibuf fast_hv fast_hvb buffer
vprobe vinn vout dc 0 ac 1

* driver-side load: c_dec (81.65u for 10 pF, 85.63u for 11 pF) and the idle kick switch
xdecouple vout 0 cap_cmim w={side} l={side}
xkick kick 0 cap_cmim w=25.82u l=25.82u
xground kick vdd 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xconnect vout 0 kick 0 sg13_hv_nmos w=20u l=0.45u ng=4

* .op alone does not find the running state; node sets start it there, and gmin = 1e-10
* with 20 GOhm from every node to ground lets it converge; 5 and 10 GOhm stopped converging at tt
* once the start-up took its present form
.option gmin=1e-10 rshunt=2e10
.nodeset v(xcore.pb)={vdd-1.03} v(xcore.nb)=0.77 v(pamp)=1.27
.nodeset v(v1)=0.75 v(vbg)=1.02 v(vfilt)=1.02 v(vout)=1.02 v(vinn)=1.02
.nodeset v(xcore.xgain.nc)=0.77 v(xcore.xgain.x1)=0.77 v(xcore.xgain.x2)=0.77
.nodeset v(xcore.xptat.d2)=0.77
.nodeset v(good_hv)={vdd} v(xcore.byp)=0 v(xcore.xstart.delay)={vdd}
.nodeset v(xcore.xstart.hold)=0.02 v(xcore.xstart.running)={vdd-0.04}
.nodeset v(xcore.xstart.stopped)=0 v(xcore.xstart.delay_b)=0
.nodeset v(xcore.xstart.delay_buf)={vdd}
.nodeset v(xcore.xstart.head_low)=0 v(xcore.xgain.da_low)=0 v(xcore.xgain.nc_low)=0 v(vunit)=0.6

* the buffer's own nodes in the selected mode; without them low power does not converge at
* fast_hot, where the fast legs' nodes sit at the rails
.nodeset v(fast_hv)={mode*vdd} v(fast_hvb)={(1-mode)*vdd}
.nodeset v(xbuffer.ncas)=1.23 v(xbuffer.nb)=0.6 v(xbuffer.tail)={mode ? 1.6 : 1.36}
.nodeset v(xbuffer.folda)={mode ? 0.48 : 0.62} v(xbuffer.foldb)={mode ? 0.48 : 0.61}
.nodeset v(xbuffer.mirror)={vdd-(mode ? 1.23 : 0.83)} v(xbuffer.mgate)={vdd-(mode ? 0.62 : 0.41)}
.nodeset v(xbuffer.mdrain)={vdd-(mode ? 0.62 : 0.42)} v(xbuffer.nf)={mode ? 0.6 : 0.38}
.nodeset v(xbuffer.pf)={vdd-(mode ? 0.94 : 0.53)} v(xbuffer.rep)={vdd-(mode ? 0.59 : 0.36)}
.nodeset v(xbuffer.nf_sw)={mode ? 1.48 : vdd} v(xbuffer.tail_sw)={mode ? 1.7 : vdd}
.nodeset v(xbuffer.folda_sw)={mode*0.47} v(xbuffer.foldb_sw)={mode*0.46} v(xbuffer.rep_sw)={mode*2.51}

* Ib in uA: the 16 units of Q2 carry 1 uA at the lone unit's density
.include $ROOT/bench/ib_probe.spice
bib ib_probe 0 v=exp((v(xcore.vd2)-v(vunit))/(8.617333e-5*(temper+273.15)))

.control
set num_threads=1
let results = vector(8) - 1
let currents = vector(4)
let index = 0
foreach mode 1 0
  foreach side 81.65u 85.63u
    alterparam mode=$mode
    alterparam side=$side
    reset
    op
    let currents[index/2] = v(ib_probe)
    ac dec 40 10 1g
    let loop = -v(vout)/v(vinn)
    let gain = db(loop)
    let phase = 180/pi*cph(loop)
    let ugf = -1
    let phase_ugf = -999
    let dc_gain = -999
    meas ac ugf when gain=0 fall=1
    meas ac phase_ugf find phase at=ugf
    meas ac dc_gain find gain at=10
    if ugf > 0
      let results[index] = 180 + phase_ugf
      let results[index+1] = ugf/1e6
    end
    echo "loop gain at 10 Hz, mode $mode, side $side: $&dc_gain dB"
    let index = index + 2
  end
end

* Ib of the least running of the four operating points
let ib_ua = currents[0]
foreach slot 1 2 3
  if currents[$slot] < ib_ua
    let ib_ua = currents[$slot]
  end
end
echo "ib_ua = $&ib_ua"

let pm_fast = results[0]
let pm_lp = results[4]
if results[2] < pm_fast
  let pm_fast = results[2]
end
if results[6] < pm_lp
  let pm_lp = results[6]
end
let ugf_fast = results[1]
let ugf_lp = results[5]
let ugf_fast_11p = results[3]
let ugf_lp_11p = results[7]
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
