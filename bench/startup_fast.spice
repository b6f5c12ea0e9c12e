gelref startup_fast: 10 us supply ramp in fast mode
.include $ROOT/bench/harness.spice

vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vfast fast_drive 0 {vddd}

.save v(vref) v(good) v(ib_probe)
* KLU: at slow_cold the default sparse solver spends most of the run factoring
.options klu
.control
set num_threads=1
tran 10n 40u 0 50n
let ib = v(ib_probe)
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"
wrdata startup.txt v(vref) v(good)
.endc
.end
