model core: power-ups of the core at the fit temperatures
.include $ROOT/netlist/core.spice

vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
xcore vdd 0 vfilt ibuf good_hv core

* the buffer's bias diode, with its current read through vibuf
vibuf ibuf ibias 0
xbias ibias ibias vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1

* Ib in uA: the 16 units of Q2 carry 1 uA at the lone unit's density
.include $ROOT/bench/ib_probe.spice
bib ib_probe 0 v=exp((v(xcore.xloops.vd2)-v(vunit))/(8.617333e-5*(temper+273.15)))

* the diodes' own Delta VD at 8:1, against which each fit point is checked
iunit_low 0 vunit_low 7.8125n
xunit_low vunit_low vunit_low 0 0 npn13G2 Nx=1 selft=0
blaw law 0 v=v(vunit)-v(vunit_low)

.save v(vdd) v(xcore.xloops.vd1) v(xcore.xloops.vd2) v(xcore.v1) v(xcore.vbg) v(vfilt) v(good_hv)
+ v(ib_probe) i(vibuf) v(law)
* KLU instead of the default sparse solver: at ss, 3.0 V and 125 C the default solver spent 140 of
* 160 s factoring the core's matrix, which KLU does in under a second with the same iterations
.options klu

.control
set num_threads=1
foreach t -25 35 95 125
  option temp=$t
  tran 20n 40u 0 200n
  if length(time) < 100
    echo "core_powerup: transient at $t C did not run"
    quit 1
  end
  let ib = v(ib_probe)
  let ibuf = i(vibuf)
  wrdata core_{$t}.txt v(vdd) v(xcore.xloops.vd1) v(xcore.xloops.vd2) v(xcore.v1) v(xcore.vbg) v(vfilt) v(good_hv) ib ibuf v(law)
end
.endc
.end
