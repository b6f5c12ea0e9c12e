gain cells over temperature

* ptat loop stand-in
* Every current follows (T/300 K)^0.9, the law that the loop's M1/M2 pair gives
* with the kit model, so the cells see the overdrives of the real core.
vdd vdd 0 {vdd}
bd1 vdd vd1 i=1u*((temper+273.15)/300.15)**0.9
bd2 vdd vd2 i=1u*((temper+273.15)/300.15)**0.9
x1 vd1 vd2 0 npn_array
xpb pb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
vib pb pbs 0
bpb pbs 0 i=1u*((temper+273.15)/300.15)**0.9
xnb nb nb 0 0 sg13_hv_nmos w=5u l=40u ng=1 m=1
bnb vdd nb i=1u*((temper+273.15)/300.15)**0.9

* loops closed for dc
xdut vdd 0 vd2 pb nb v1 v1 vbg vbg gain_cells

.control
set num_threads=1
save v(vd1) v(vd2) v(v1) v(vbg) i(vib) v(xdut.s1) v(xdut.s2i) v(xdut.s2o)
+ @n.xdut.xm1a.nsg13_hv_pmos[vth] @n.xdut.xm1b.nsg13_hv_pmos[vth]
+ @n.xdut.xm2a.nsg13_hv_pmos[vth] @n.xdut.xm2b.nsg13_hv_pmos[vth]
+ @n.xdut.xm2c.nsg13_hv_pmos[vth] @n.xdut.xm2d.nsg13_hv_pmos[vth]
dc temp -25 125 5

* figures only from a complete sweep
if length(v(vbg)) = 31
  let dvd = v(vd2) - v(vd1)
  let g1 = (v(v1) - v(vd2)) / dvd
  let g2 = (v(vbg) - v(vd2)) / (v(v1) - v(vd2))

  * 27 C lies between the points at 25 and 30 C
  let g1_27 = g1[10] + 0.4 * (g1[11] - g1[10])
  let g2_27 = g2[10] + 0.4 * (g2[11] - g2[10])
  let vbg_27 = v(vbg)[10] + 0.4 * (v(vbg)[11] - v(vbg)[10])
  let ib_ua = 1e6 * (i(vib)[10] + 0.4 * (i(vib)[11] - i(vib)[10]))
  let g1_ppm = 1e6 * (vecmax(g1) - vecmin(g1)) / (g1_27 * 150)
  let g2_ppm = 1e6 * (vecmax(g2) - vecmin(g2)) / (g2_27 * 150)
  let tc_vbg_ppm = 1e6 * (vecmax(v(vbg)) - vecmin(v(vbg))) / (vbg_27 * 150)

  let ov1a = v(xdut.s1) - v(vd2) - @n.xdut.xm1a.nsg13_hv_pmos[vth]
  let ov1b = v(xdut.s1) - v(v1) - @n.xdut.xm1b.nsg13_hv_pmos[vth]
  let ov2a = v(xdut.s2i) - v(vd2) - @n.xdut.xm2a.nsg13_hv_pmos[vth]
  let ov2b = v(xdut.s2i) - v(v1) - @n.xdut.xm2b.nsg13_hv_pmos[vth]
  let ov2c = v(xdut.s2o) - v(vd2) - @n.xdut.xm2c.nsg13_hv_pmos[vth]
  let ov2d = v(xdut.s2o) - v(vbg) - @n.xdut.xm2d.nsg13_hv_pmos[vth]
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
