* the core with its loops brought out, loaded by the buffer and c_dec in fast mode;
* each loop-gain bench drives one probe with ac 1 and leaves the others closed
vdd vdd 0 {vdd}
xcore vdd 0 vfilt ibuf good_hv ao ag v1a v1 vbga vbg core_loops
xbuf vdd 0 vfilt vref vref ibuf vdd 0 buffer
xcdec vref 0 cap_cmim w=81.6u l=81.6u

* probes, driver side first
vprobe_bias ao ag dc 0 ac {ac_bias}
vprobe_cell1 v1a v1 dc 0 ac {ac_cell1}
vprobe_cell2 vbga vbg dc 0 ac {ac_cell2}

* .op alone does not find the running state of the high-impedance nodes; these node sets
* start it there, and gmin = 1e-10 with 5 GOhm from every node to ground lets it converge
* at every corner; the leak lowers Ib by about 2% at tt
.option gmin=1e-10 rshunt=5e9
.nodeset v(xcore.pb)={vdd-1.03} v(xcore.nb)=0.77 v(ao)=1.27 v(ag)=1.27
.nodeset v(v1a)=0.75 v(v1)=0.75 v(vbga)=1.02 v(vbg)=1.02 v(vfilt)=1.02 v(vref)=1.02
.nodeset v(xcore.xgain.nc)=0.77 v(xcore.xgain.x1)=0.77 v(xcore.xgain.x2)=0.77 v(xcore.xptat.d2)=0.77
.nodeset v(good_hv)={vdd} v(xcore.byp)=0 v(xcore.xstart.delay)={vdd} v(xcore.xstart.hold)=0.02
.nodeset v(xcore.xstart.running)={vdd-0.04} v(xcore.xstart.stopped)=0 v(xcore.xstart.delay_b)=0 v(xcore.xstart.delay_buf)={vdd}

* Ib in uA: the 16 units of Q2 carry 1 uA at the lone unit's density
.include $ROOT/bench/ib_probe.spice
bib ib_probe 0 v=exp((v(xcore.vd2)-v(vunit))/(8.617333e-5*(temper+273.15)))
