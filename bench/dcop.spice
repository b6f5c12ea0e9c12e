gelref dcop: operating point in fast mode after a 10 us supply ramp
.include $ROOT/bench/harness.spice

* .op and a temperature sweep both found non-running states under mismatch, where a
* transient from a supply ramp runs; the operating point is taken at 29 to 30 us
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vfast fast_drive 0 {vddd}

.save v(vref) v(ib_probe)
* KLU: at slow_cold the default sparse solver spends most of the run factoring
.options klu
.control
set num_threads=1
tran 20n 30u 0 200n
if length(time) < 100
  echo "dcop: transient did not run"
  quit 1
end
let ib = v(ib_probe)
meas tran ib_ua avg ib from=29u to=30u
meas tran vref_v avg v(vref) from=29u to=30u
.endc
.end
