model kicks: power-up in fast mode, then the ten kicks of a conversion, as in the main bench
.include $ROOT/bench/harness.spice
.include $ROOT/bench/kick.spice

vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vfast fast_drive 0 {vddd}

* kicks every 125 ns from 40 us: hold released, connected 2 ns later for 110 ns, held again
vhold hold_drive 0 pulse({vdd} 0 39.998u 1n 1n 120n 125n 10)
vconn conn_drive 0 pulse(0 {vdd} 40u 1n 1n 110n 125n 10)

.save v(vref) v(conn) v(ib_probe)
* KLU instead of the default sparse solver: at ss, 3.0 V and 125 C the default solver spent 140 of
* 160 s factoring the core's matrix, which KLU does in under a second with the same iterations
.options klu

.control
set num_threads=1

* the main bench's 1 ns limit holds over the whole power-up and takes two and a half minutes;
* 5 ns gives the same errors within 2 uV at tt in a quarter of the time
tran 1n 41.5u 39.9u 5n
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
