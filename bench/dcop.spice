gelref dcop: operating point in fast mode at the bench temperature
.include $ROOT/bench/harness.spice

vsup vdd 0 {vdd}
vfast fast_drive 0 {vddd}

.control
set num_threads=1
save v(vref) @q.xdut.xcore.xnpn.xq2_1.qnpn13g2[ic]

* .op alone does not find the running state of the core's high-impedance nodes under
* mismatch; a sweep of temperature from -25 C to the bench temperature carries the
* solution from a point where it converges, and its last point is the operating point
let t_end = $temp
let t_step = (t_end + 25) / 10
if t_step < 0.5
  let t_step = 1
  let t_end = -24
end
dc temp -25 $&t_end $&t_step
let n = length(v(vref))
if n < 2
  echo "dcop: the temperature sweep did not complete"
  quit 1
end
let ib = 16e6*@q.xdut.xcore.xnpn.xq2_1.qnpn13g2[ic][n-1]
echo "ib_ua = $&ib"
let vref = v(vref)[n-1]
echo "vref_v = $&vref"
.endc
.end
