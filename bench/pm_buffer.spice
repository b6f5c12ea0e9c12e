pm_buffer: buffer loop gain by double injection on the core's own bias and vfilt, both modes, 10 pF and 11 pF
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
vprobe vout vinn dc 0 ac 0
iinject 0 vinn dc 0 ac 0

* driver-side load: c_dec (81.65u for 10 pF, 85.63u for 11 pF) and the idle kick switch
xdecouple vout 0 cap_cmim w={side} l={side}
xkick kick 0 cap_cmim w=25.82u l=25.82u
xground kick vdd 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xconnect vout 0 kick 0 sg13_hv_nmos w=20u l=0.45u ng=4

.include $ROOT/bench/core_nodesets.spice
* the default gmin step of 10 in place of the core benches' 3: with the node sets below, every
* point of this bench converges at the three corners and the five crossings; with a step of 3
* and the same node sets, low power at tt failed
.options gminfactor=10
.nodeset v(pamp)=1.06 v(v1)=0.75 v(vout)=1.02 v(vinn)=1.02

* the buffer's own nodes in the selected mode, at their running levels at tt; the spread over
* the corners and crossings is up to 0.2 V on the NMOS side and 0.4 V on the PMOS side. With
* the levels of an earlier sizing, which sat at ff's, ss with best-case passives found no point
* through any gmin or source step; without node sets low power does not converge at fast_hot
.nodeset v(fast_hv)={mode*vdd} v(fast_hvb)={(1-mode)*vdd}
.nodeset v(xbuffer.ncas)=1.51 v(xbuffer.nb)=0.72 v(xbuffer.tail)={mode ? 1.76 : 1.56}
.nodeset v(xbuffer.folda)={mode ? 0.615 : 0.73} v(xbuffer.foldb)={mode ? 0.61 : 0.72}
.nodeset v(xbuffer.mirror)={vdd-(mode ? 1.55 : 1.23)} v(xbuffer.mgate)={vdd-(mode ? 0.775 : 0.615)}
.nodeset v(xbuffer.mdrain)={vdd-(mode ? 0.775 : 0.615)} v(xbuffer.nf)={mode ? 0.72 : 0.545}
.nodeset v(xbuffer.pf)={vdd-(mode ? 1.045 : 0.70)} v(xbuffer.rep)={vdd-(mode ? 0.75 : 0.56)}
.nodeset v(xbuffer.nf_sw)={mode ? 1.51 : vdd} v(xbuffer.tail_sw)={mode ? 1.83 : vdd}
.nodeset v(xbuffer.folda_sw)={mode*0.605} v(xbuffer.foldb_sw)={mode*0.6} v(xbuffer.rep_sw)={mode*(vdd-1.13)}

* Ib in uA: the 16 units of Q2 carry 1 uA at the lone unit's density
.include $ROOT/bench/ib_probe.spice
bib ib_probe 0 v=exp((v(xcore.vd2)-v(vunit))/(8.617333e-5*(temper+273.15)))

.control
set num_threads=1
save v(vout) v(vinn) v(vbg) v(ib_probe) i(vprobe) v(xcore.vd1) v(xcore.vd2)
let currents = vector(4)
let levels = vector(4)
let index = 0
foreach mode 1 0
  set figure = pm_lp
  if $mode = 1
    set figure = pm_fast
  end
  foreach side 81.65u 85.63u
    alterparam mode=$mode
    alterparam side=$side
    reset
    op
    * ngspice's last resort, a short transient, can leave a point that is not the running one
    * (at slow_cold Ib read 285 uA, because the lone probe unit had not charged, and pm_bias
    * 74 deg); the run stops unless Ib and the cells' gain are those of the running state
    let cell_gain = (v(vbg) - v(xcore.vd2)) / (v(xcore.vd2) - v(xcore.vd1))
    let op_ib = v(ib_probe)
    if (op_ib gt 3) + (cell_gain lt 6.5) + (cell_gain gt 8.7)
      echo "pm_buffer: the operating point is not the running state (Ib $&op_ib uA, cell gain $&cell_gain)"
      quit 1
    end
    let currents[index] = v(ib_probe)
    let levels[index] = v(vbg)
    alter vprobe acmag=1
    alter iinject acmag=0
    ac dec 40 10 1g
    let tv = -v(vout)/v(vinn)
    wrdata loop_{$figure}.{$side}.v.txt tv
    alter vprobe acmag=0
    alter iinject acmag=1
    ac dec 40 10 1g
    let ti = -i(vprobe)/(i(vprobe) + 1)
    wrdata loop_{$figure}.{$side}.i.txt ti
    let index = index + 1
  end
end

* Ib of the least running of the four operating points, and the range of vbg
let ib_ua = currents[0]
let vbg_low = levels[0]
let vbg_high = levels[0]
foreach slot 1 2 3
  if currents[$slot] < ib_ua
    let ib_ua = currents[$slot]
  end
  if levels[$slot] < vbg_low
    let vbg_low = levels[$slot]
  end
  if levels[$slot] > vbg_high
    let vbg_high = levels[$slot]
  end
end
echo "ib_ua = $&ib_ua"
echo "vbg_v = $&vbg_low"
echo "vbg_high_v = $&vbg_high"
.endc
.end
