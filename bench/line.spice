gelref line: reference as the supply moves slowly from 3.0 to 3.6 V after power-up, fast mode
.include $ROOT/bench/harness.spice

* power-up to 3.0 V, 20 us to settle, then 3.0 to 3.6 V over 20 us, held for 5 us;
* a DC sweep from .op found a non-running first point at fast_hot
vsup supply 0 pwl(0 0 10u 3.0 30u 3.0 50u 3.6 55u 3.6)
rsup supply vdd 1
vfast fast_drive 0 {vddd}

.save v(vref) v(ib_probe)
* KLU: at slow_cold the default sparse solver spends most of the run factoring
.options klu
.control
set num_threads=1
tran 10n 55u 29u 100n
if length(time) < 100
  echo "line: transient did not run"
  quit 1
end
let ib = v(ib_probe)
let ib_min = vecmin(ib)
echo "ib_ua = $&ib_min"
meas tran vref_lo avg v(vref) from=29.5u to=30u
meas tran vref_hi avg v(vref) from=54.5u to=55u
meas tran vref_max max v(vref) from=30u to=55u
meas tran vref_min min v(vref) from=30u to=55u
let line = 1000*(vref_max - vref_min)
echo "line_mv = $&line"
.endc
.end
