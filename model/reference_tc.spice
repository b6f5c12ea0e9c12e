model reference: the whole reference powered up at the eleven temperatures of the tc bench, fast mode
.include $ROOT/bench/harness.spice

* the tc bench's stimulus: a 10 us supply ramp at each temperature
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vfast fast_drive 0 {vddd}

.save v(vref) v(ib_probe)
* KLU instead of the default sparse solver: at ss, 3.0 V and 125 C the default solver spent 140 of
* 160 s factoring the core's matrix, which KLU does in under a second with the same iterations
.options klu

.control
set num_threads=1
foreach t -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  tran 20n 40u 0 200n
  if length(time) < 100
    echo "reference_tc: transient at $t C did not run"
    quit 1
  end
  let ib = v(ib_probe)
  wrdata reference_{$t}.txt v(vref) ib
end
.endc
.end
