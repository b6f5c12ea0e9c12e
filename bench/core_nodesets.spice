* running state of the core's own nodes, for the loop-gain benches' operating point;
* .op alone does not find it on the high-impedance nodes
* KLU and a gmin step of 3 in place of 10: with the default solver the buffer's four points
* at tt went through every gmin and source step and failed, and with KLU alone the PTAT loop's
* point at slow_cold did; with both every point converges to the power-up's vbg. The buffer's
* bench, with node sets of its own, goes back to a step of 10
.options klu gminfactor=3
.nodeset v(xcore.pb)={vdd-1.03} v(xcore.nb)=0.77
.nodeset v(vbg)=1.02 v(vfilt)=1.02
.nodeset v(xcore.xgain.nc)=0.77 v(xcore.xgain.x1)=0.77 v(xcore.xgain.x2)=0.77
.nodeset v(xcore.xptat.d2)=0.77
.nodeset v(good_hv)={vdd} v(xcore.byp)=0 v(xcore.xstart.delay)={vdd}
.nodeset v(xcore.xstart.hold)=0.02 v(xcore.xstart.running)={vdd-0.04}
.nodeset v(xcore.xstart.stopped)=0 v(xcore.xstart.delay_b)=0
.nodeset v(xcore.xstart.delay_buf)={vdd}
.nodeset v(xcore.xstart.head_low)=0 v(xcore.xgain.da_low)=0 v(xcore.xgain.nc_low)=0 v(vunit)=0.6
.nodeset v(xcore.release)=0 v(xcore.xgain.release_low)={vdd}
.nodeset v(xcore.xgain.nc_source)={vdd} v(xcore.xgain.da_source)={vdd}
