gain cells over temperature, in the core

.include $ROOT/netlist/core.spice

vdd vdd 0 {vdd}
xcore vdd 0 vfilt ibuf good_hv core
* the buffer's bias diode
xbias ibuf ibuf vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1

.control
set num_threads=1
save v(xcore.xloops.vd1) v(xcore.xloops.vd2) v(xcore.v1) v(xcore.vbg) v(xcore.xloops.xgain.s1) v(xcore.xloops.xgain.s2i) v(xcore.xloops.xgain.s2o)
+ @q.xcore.xloops.xnpn.xq2_1.qnpn13g2[ic]
+ @n.xcore.xloops.xgain.xm1a.nsg13_hv_pmos[vth] @n.xcore.xloops.xgain.xm1b.nsg13_hv_pmos[vth]
+ @n.xcore.xloops.xgain.xm2a.nsg13_hv_pmos[vth] @n.xcore.xloops.xgain.xm2b.nsg13_hv_pmos[vth]
+ @n.xcore.xloops.xgain.xm2c.nsg13_hv_pmos[vth] @n.xcore.xloops.xgain.xm2d.nsg13_hv_pmos[vth]
dc temp -25 125 5

* figures only from a complete sweep
if length(v(xcore.vbg)) = 31
  let dvd = v(xcore.xloops.vd2) - v(xcore.xloops.vd1)
  let g1 = (v(xcore.v1) - v(xcore.xloops.vd2)) / dvd
  let g2 = (v(xcore.vbg) - v(xcore.xloops.vd2)) / (v(xcore.v1) - v(xcore.xloops.vd2))

  * 27 C lies between the points at 25 and 30 C
  let g1_27 = g1[10] + 0.4 * (g1[11] - g1[10])
  let g2_27 = g2[10] + 0.4 * (g2[11] - g2[10])
  let vbg_27 = v(xcore.vbg)[10] + 0.4 * (v(xcore.vbg)[11] - v(xcore.vbg)[10])
  let ib = 16e6*@q.xcore.xloops.xnpn.xq2_1.qnpn13g2[ic]
  let ib_ua = vecmin(ib)
  let g1_ppm = 1e6 * (vecmax(g1) - vecmin(g1)) / (g1_27 * 150)
  let g2_ppm = 1e6 * (vecmax(g2) - vecmin(g2)) / (g2_27 * 150)
  let tc_vbg_ppm = 1e6 * (vecmax(v(xcore.vbg)) - vecmin(v(xcore.vbg))) / (vbg_27 * 150)

  let ov1a = v(xcore.xloops.xgain.s1) - v(xcore.xloops.vd2) - @n.xcore.xloops.xgain.xm1a.nsg13_hv_pmos[vth]
  let ov1b = v(xcore.xloops.xgain.s1) - v(xcore.v1) - @n.xcore.xloops.xgain.xm1b.nsg13_hv_pmos[vth]
  let ov2a = v(xcore.xloops.xgain.s2i) - v(xcore.xloops.vd2) - @n.xcore.xloops.xgain.xm2a.nsg13_hv_pmos[vth]
  let ov2b = v(xcore.xloops.xgain.s2i) - v(xcore.v1) - @n.xcore.xloops.xgain.xm2b.nsg13_hv_pmos[vth]
  let ov2c = v(xcore.xloops.xgain.s2o) - v(xcore.xloops.vd2) - @n.xcore.xloops.xgain.xm2c.nsg13_hv_pmos[vth]
  let ov2d = v(xcore.xloops.xgain.s2o) - v(xcore.vbg) - @n.xcore.xloops.xgain.xm2d.nsg13_hv_pmos[vth]
  let ov_min_v = vecmin(ov2a)
  if vecmin(ov2b) < ov_min_v
    let ov_min_v = vecmin(ov2b)
  end
  let ov_max_v = vecmax(ov1a)
  let ov_out = vecmax(ov1b)
  if ov_out > ov_max_v
    let ov_max_v = ov_out
  end
  let ov_out = vecmax(ov2c)
  if ov_out > ov_max_v
    let ov_max_v = ov_out
  end
  let ov_out = vecmax(ov2d)
  if ov_out > ov_max_v
    let ov_max_v = ov_out
  end

  echo "g1 = $&g1_27"
  echo "g2 = $&g2_27"
  echo "g1_drift_ppm = $&g1_ppm"
  echo "g2_drift_ppm = $&g2_ppm"
  echo "vbg_v = $&vbg_27"
  echo "tc_vbg_ppm = $&tc_vbg_ppm"
  echo "ov_min_v = $&ov_min_v"
  echo "ov_max_v = $&ov_max_v"
  echo "ib_ua = $&ib_ua"
end
.endc
.end
