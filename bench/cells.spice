cells: loop gains of the two gain cells by double injection on the drawn diodes and PTAT loop, each broken at its amplifier output
vdd vdd 0 {vdd}
* release low, as after the start-up, so the precharges draw no current
x1 vdd 0 vd2 pb v1a v1 vbga vbg 0 gain_cells

* vd2 and pb from the drawn diodes and PTAT loop, without the start-up, so that vbg sits at
* its running value; a fixed 0.6 V and 1 uA put it 24 mV low at slow_cold and 92 mV high
* at fast_hot
xnpn vd1 vd2 0 npn_array
xptat vdd 0 vd1 vd2 pb nb ibuf amp amp ptat_loop
xload ibuf ibuf vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1

vprobe_cell1 v1a v1 dc 0 ac 0
vprobe_cell2 vbga vbg dc 0 ac 0
iinject_cell1 0 v1 dc 0 ac 0
iinject_cell2 0 vbg dc 0 ac 0
.nodeset v(pb)={vdd-1.03} v(nb)=0.77 v(amp)=1.27 v(xptat.d2)=0.77
.nodeset v(v1)=0.75 v(v1a)=0.75 v(vbg)=1.02 v(vbga)=1.02
.nodeset v(x1.nc)=0.77 v(x1.x1)=0.77 v(x1.x2)=0.77 v(x1.da_low)=0 v(x1.nc_low)=0

* Ib in uA: the 16 units of Q2 carry 1 uA at the lone unit's density
.include $ROOT/bench/ib_probe.spice
bib ib_probe 0 v=exp((v(vd2)-v(vunit))/(8.617333e-5*(temper+273.15)))

.control
set num_threads=1
save v(v1a) v(v1) v(vbga) v(vbg) v(ib_probe) i(vprobe_cell1) i(vprobe_cell2)
op
let ib_ua = v(ib_probe)
let vbg_v = v(vbg)
echo "ib_ua = $&ib_ua"
echo "vbg_v = $&vbg_v"

* cell 1
alter vprobe_cell1 acmag=1
ac dec 40 10 100meg
let tv = -v(v1a)/v(v1)
wrdata loop_pm1.v.txt tv
alter vprobe_cell1 acmag=0
alter iinject_cell1 acmag=1
ac dec 40 10 100meg
let ti = -i(vprobe_cell1)/(i(vprobe_cell1) + 1)
wrdata loop_pm1.i.txt ti
alter iinject_cell1 acmag=0

* cell 2
alter vprobe_cell2 acmag=1
ac dec 40 10 100meg
let tv = -v(vbga)/v(vbg)
wrdata loop_pm2.v.txt tv
alter vprobe_cell2 acmag=0
alter iinject_cell2 acmag=1
ac dec 40 10 100meg
let ti = -i(vprobe_cell2)/(i(vprobe_cell2) + 1)
wrdata loop_pm2.i.txt ti
.endc
.end
