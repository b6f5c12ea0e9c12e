gelref tc: reference from -25 to 125 C in steps of 15 C, fast mode
.include $ROOT/bench/harness.spice

* a DC sweep of temperature followed a branch about 40 mV low at slow_cold, which a
* power-up never reaches; each temperature therefore gets its own 10 us supply ramp
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vfast fast_drive 0 {vddd}

.save v(vref) v(ib_probe)
* KLU: at slow_cold the default sparse solver spends most of the run factoring
.options klu
.control
set num_threads=1
set vref_list = ( )
set ib_list = ( )
foreach t -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  tran 20n 40u 0 200n
  if length(time) < 100
    echo "tc: transient at $t C did not run"
    quit 1
  end
  let ib = v(ib_probe)

  * a failed meas keeps the value of the previous temperature, so each starts at -1
  let vref_t = -1
  let ib_t = -1
  meas tran vref_t avg v(vref) from=38u to=40u
  meas tran ib_t avg ib from=38u to=40u
  if vref_t < 0
    echo "tc: no vref at $t C"
    quit 1
  end
  set vref_list = ( $vref_list $&vref_t )
  set ib_list = ( $ib_list $&ib_t )
end

setplot new
* a list starting "-25 -10" is read as one expression, -35, so the scale is composed by step
compose temperature start=-25 stop=125 step=15
compose vref values $vref_list
compose ib values $ib_list
if length(vref) < 11
  echo "tc: missing temperature points"
  quit 1
end
let ib_min = vecmin(ib)
echo "ib_ua = $&ib_min"
setscale temperature
wrdata tc.txt vref
.endc
.end
