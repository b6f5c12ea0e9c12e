model kicks: power-up in fast mode, then the ten kicks of a conversion, as in the main bench
.include $ROOT/bench/harness.spice
.include $ROOT/bench/kick.spice
.include $ROOT/bench/conversion.spice

.save v(vref) v(conn) v(ib_probe)
* KLU instead of the default sparse solver: at ss, 3.0 V and 125 C the default solver spent 140 of
* 160 s factoring the core's matrix, which KLU does in under a second with the same iterations
.options klu

.control
set num_threads=1
tran 1n 41.5u 39.9u 10n
if length(time) < 100
  echo "reference_kicks: transient did not run"
  quit 1
end
let ib = v(ib_probe)
let ib_end = ib[length(ib)-1]
echo "ib_end $&ib_end"
wrdata reference_kicks.txt v(vref) v(conn)
.endc
.end
