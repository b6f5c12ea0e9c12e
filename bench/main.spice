gelref main: power-up in fast mode, then a conversion of ten kicks
.include $ROOT/bench/harness.spice
.include $ROOT/bench/kick.spice
.include $ROOT/bench/conversion.spice

.save v(vref) v(conn) v(ib_probe)
* KLU: at slow_cold the default sparse solver spends most of the run factoring
.options klu
.control
set num_threads=1
* without TMAX the step is capped at TSTEP, 1 ns, over the whole power-up: 41,500 steps
tran 1n 41.5u 39.9u 10n
if length(time) < 100
  echo "main: transient did not run"
  quit 1
end
let ib = v(ib_probe)
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"
wrdata main.txt v(vref) v(conn)
.endc
.end
