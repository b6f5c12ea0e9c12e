gelref psrr: supply rejection at 1 MHz, fast mode, from a transient
.include $ROOT/bench/harness.spice

* power-up, then 10 mV at 1 MHz on the supply from 30 us; .op alone does not find the
* running state at every corner, so the rejection is read from a transient
vsup supply 0 pwl(0 0 10u {vdd})
vripple vdd supply sin(0 10m 1meg 30u 0 0)
vfast fast_drive 0 {vddd}

.save v(vref) v(vdd) v(ib_probe)
* KLU: at slow_cold the default sparse solver spends most of the run factoring
.options klu
.control
set num_threads=1
tran 2n 40u 35u 20n
if length(time) < 100
  echo "psrr: transient did not run"
  quit 1
end
let ib = v(ib_probe)
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"

* the 1 MHz parts of vref and of the supply over the last five periods, by correlation
linearize
let w = 2*pi*1e6*time
let r = v(vref) - mean(v(vref))
let s = v(vdd) - mean(v(vdd))
let ref_amp = 2*sqrt(mean(r*sin(w))^2 + mean(r*cos(w))^2)
let sup_amp = 2*sqrt(mean(s*sin(w))^2 + mean(s*cos(w))^2)
let psrr = 20*log10(sup_amp/ref_amp)
echo "psrr_db = $&psrr"
.endc
.end
