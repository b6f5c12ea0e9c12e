gain cells over temperature, in the core

.include $ROOT/netlist/core.spice

vdd vdd 0 {vdd}
xcore vdd 0 vfilt ibuf good_hv core
* the buffer's bias diode
xbias ibuf ibuf vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1

* Ib in uA: the 16 units of Q2 carry 1 uA at the lone unit's density
.include $ROOT/bench/ib_probe.spice
bib ib_probe 0 v=exp((v(xcore.xloops.vd2)-v(vunit))/(8.617333e-5*(temper+273.15)))

.control
set num_threads=1
save v(xcore.xloops.vd1) v(xcore.xloops.vd2) v(xcore.v1) v(xcore.vbg) v(xcore.xloops.xgain.s1) v(xcore.xloops.xgain.s2i) v(xcore.xloops.xgain.s2o)
+ v(ib_probe)
+ @n.xcore.xloops.xgain.xm1a1.nsg13_hv_pmos[vth] @n.xcore.xloops.xgain.xm1b1.nsg13_hv_pmos[vth]
+ @n.xcore.xloops.xgain.xm2a1.nsg13_hv_pmos[vth] @n.xcore.xloops.xgain.xm2b1.nsg13_hv_pmos[vth]
+ @n.xcore.xloops.xgain.xm2c1.nsg13_hv_pmos[vth] @n.xcore.xloops.xgain.xm2d1.nsg13_hv_pmos[vth]
+ @n.xcore.xloops.xptat.xm1.nsg13_hv_pmos[vds] @n.xcore.xloops.xptat.xm1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xptat.xm2.nsg13_hv_pmos[vds] @n.xcore.xloops.xptat.xm2.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xptat.xmt1.nsg13_hv_pmos[vds] @n.xcore.xloops.xptat.xmt1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xptat.xma1.nsg13_hv_pmos[vds] @n.xcore.xloops.xptat.xma1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xptat.xma2.nsg13_hv_pmos[vds] @n.xcore.xloops.xptat.xma2.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xm1a1.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xm1a1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xm1b1.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xm1b1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xmp1t1.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xmp1t1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xmp1x.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xmp1x.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xmp1y.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xmp1y.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xm2a1.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xm2a1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xm2b1.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xm2b1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xm2c1.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xm2c1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xm2d1.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xm2d1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xmp2i1.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xmp2i1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xmp2o1.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xmp2o1.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xmp2x.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xmp2x.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xgain.xmp2y.nsg13_hv_pmos[vds] @n.xcore.xloops.xgain.xmp2y.nsg13_hv_pmos[vdss]
+ @n.xcore.xloops.xptat.xmn2.nsg13_hv_nmos[vds] @n.xcore.xloops.xptat.xmn2.nsg13_hv_nmos[vdss]
+ @n.xcore.xloops.xgain.xmn1s1.nsg13_hv_nmos[vds] @n.xcore.xloops.xgain.xmn1s1.nsg13_hv_nmos[vdss]
+ @n.xcore.xloops.xgain.xmn2s1.nsg13_hv_nmos[vds] @n.xcore.xloops.xgain.xmn2s1.nsg13_hv_nmos[vdss]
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
  let ib = v(ib_probe)
  let ib_ua = vecmin(ib)
  let g1_ppm = 1e6 * (vecmax(g1) - vecmin(g1)) / (g1_27 * 150)
  let g2_ppm = 1e6 * (vecmax(g2) - vecmin(g2)) / (g2_27 * 150)
  let tc_vbg_ppm = 1e6 * (vecmax(v(xcore.vbg)) - vecmin(v(xcore.vbg))) / (vbg_27 * 150)

  let ov1a = v(xcore.xloops.xgain.s1) - v(xcore.xloops.vd2) - @n.xcore.xloops.xgain.xm1a1.nsg13_hv_pmos[vth]
  let ov1b = v(xcore.xloops.xgain.s1) - v(xcore.v1) - @n.xcore.xloops.xgain.xm1b1.nsg13_hv_pmos[vth]
  let ov2a = v(xcore.xloops.xgain.s2i) - v(xcore.xloops.vd2) - @n.xcore.xloops.xgain.xm2a1.nsg13_hv_pmos[vth]
  let ov2b = v(xcore.xloops.xgain.s2i) - v(xcore.v1) - @n.xcore.xloops.xgain.xm2b1.nsg13_hv_pmos[vth]
  let ov2c = v(xcore.xloops.xgain.s2o) - v(xcore.xloops.vd2) - @n.xcore.xloops.xgain.xm2c1.nsg13_hv_pmos[vth]
  let ov2d = v(xcore.xloops.xgain.s2o) - v(xcore.vbg) - @n.xcore.xloops.xgain.xm2d1.nsg13_hv_pmos[vth]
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

  * saturation margin |vds| - |vdsat| of the pairs, sinks, tails and amplifier inputs
  echo "saturation margins at -25, 25 and 125 C, V:"
  let sat_margin_min_v = 10
  let margin = abs(@n.xcore.xloops.xptat.xm1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xptat.xm1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xptat.xm1 $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xptat.xm2.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xptat.xm2.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xptat.xm2 $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xptat.xmt1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xptat.xmt1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xptat.xmt1 $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xptat.xma1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xptat.xma1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xptat.xma1 $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xptat.xma2.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xptat.xma2.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xptat.xma2 $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xm1a1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xm1a1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xm1a $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xm1b1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xm1b1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xm1b $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xmp1t1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xmp1t1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xmp1t1 $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xmp1x.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xmp1x.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xmp1x $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xmp1y.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xmp1y.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xmp1y $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xm2a1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xm2a1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xm2a $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xm2b1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xm2b1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xm2b $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xm2c1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xm2c1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xm2c $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xm2d1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xm2d1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xm2d $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xmp2i1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xmp2i1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xmp2i1 $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xmp2o1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xmp2o1.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xmp2o1 $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xmp2x.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xmp2x.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xmp2x $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xmp2y.nsg13_hv_pmos[vds]) - abs(@n.xcore.xloops.xgain.xmp2y.nsg13_hv_pmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xmp2y $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xptat.xmn2.nsg13_hv_nmos[vds]) - abs(@n.xcore.xloops.xptat.xmn2.nsg13_hv_nmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xptat.xmn2 $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xmn1s1.nsg13_hv_nmos[vds]) - abs(@n.xcore.xloops.xgain.xmn1s1.nsg13_hv_nmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xmn1s1 $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  let margin = abs(@n.xcore.xloops.xgain.xmn2s1.nsg13_hv_nmos[vds]) - abs(@n.xcore.xloops.xgain.xmn2s1.nsg13_hv_nmos[vdss])
  let at_cold = margin[0]
  let at25 = margin[10]
  let at_hot = margin[30]
  echo "  xgain.xmn2s1 $&at_cold $&at25 $&at_hot"
  let sat_margin_min_v = min(sat_margin_min_v, vecmin(margin))
  echo "sat_margin_min_v = $&sat_margin_min_v"
end
.endc
.end
