* the core with its loops brought out, loaded by the buffer and c_dec in fast mode;
* each loop-gain bench drives one break at a time, first with its voltage probe and then
* with its current injector into the load side, and leaves the others closed
vdd vdd 0 {vdd}
xcore vdd 0 vfilt ibuf good_hv ao ag v1a v1 vbga vbg core_loops
xbuf vdd 0 vfilt vref vref ibuf vdd 0 buffer
xcdec vref 0 cap_cmim w=81.6u l=81.6u

* breaks, driver side first
vprobe_bias ao ag dc 0 ac 0
vprobe_cell1 v1a v1 dc 0 ac 0
vprobe_cell2 vbga vbg dc 0 ac 0
iinject_bias 0 ag dc 0 ac 0
iinject_cell1 0 v1 dc 0 ac 0
iinject_cell2 0 vbg dc 0 ac 0

* no leaks and the default gmin: 5 GOhm from every node to ground with gmin = 1e-10 put vbg
* 23 mV above its running value at tt
.include $ROOT/bench/core_nodesets.spice
.nodeset v(ao)=1.27 v(ag)=1.27 v(v1a)=0.75 v(v1)=0.75 v(vbga)=1.02 v(vref)=1.02

* Ib in uA: the 16 units of Q2 carry 1 uA at the lone unit's density
.include $ROOT/bench/ib_probe.spice
bib ib_probe 0 v=exp((v(xcore.vd2)-v(vunit))/(8.617333e-5*(temper+273.15)))
