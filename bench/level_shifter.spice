level_shifter: delay of fast_hv, fast_hvb and good through their full swing, loaded with the buffer's switch gates
vdd vdd 0 {vdd}
vlogic vddd 0 {vddd}
x1 vdd 0 vddd fast fast_hv fast_hvb good_hv good level_shifter

* fast from a kit 1.2 V buffer, good_hv from the start-up's side with 1 ns edges
vrequest request 0 pwl(0 0 20n 0 21n {vddd} 70n {vddd} 71n 0)
rrequest request request_a 100
xdriver fast request_a vddd 0 sg13g2_buf_1
vgood good_drive 0 pwl(0 0 120n 0 121n {vdd} 170n {vdd} 171n 0)
rgood good_drive good_hv 1k

* the buffer's switch gates on both outputs, the controller's input on good
xsinka 0 fast_hv 0 0 sg13_hv_nmos w=20u l=0.45u ng=2 m=1
xsinkb 0 fast_hv 0 0 sg13_hv_nmos w=20u l=0.45u ng=2 m=1
xrep 0 fast_hv 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xtail vdd fast_hvb vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4 m=1
xfeed vdd fast_hvb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
cw_fast fast_hv 0 20f
cw_fastb fast_hvb 0 20f
xload sink good vddd 0 sg13g2_buf_1

.control
set num_threads=1
tran 0.01n 220n
let high = v(vdd)[0]
let logic = v(vddd)[0]
let half = logic / 2
let high_half = high / 2
let high_top = 0.9 * high
let high_bottom = 0.1 * high
let logic_top = 0.9 * logic
let logic_bottom = 0.1 * logic

meas tran fast_up when v(fast)=half rise=1
meas tran fast_down when v(fast)=half fall=1
meas tran hv_up when v(fast_hv)=high_top rise=last
meas tran hv_down when v(fast_hv)=high_bottom fall=last
meas tran hvb_down when v(fast_hvb)=high_bottom fall=last
meas tran hvb_up when v(fast_hvb)=high_top rise=last
meas tran good_hv_up when v(good_hv)=high_half rise=1
meas tran good_hv_down when v(good_hv)=high_half fall=1
meas tran good_up when v(good)=logic_top rise=last
meas tran good_down when v(good)=logic_bottom fall=last

let delays = vector(6)
let delays[0] = hv_up - fast_up
let delays[1] = hvb_down - fast_up
let delays[2] = hv_down - fast_down
let delays[3] = hvb_up - fast_down
let delays[4] = good_up - good_hv_up
let delays[5] = good_down - good_hv_down
let delay_ns = 1e9 * vecmax(delays)
let least = 1e9 * vecmin(delays)
echo "least_delay_ns = $&least"

* an output edge before its input edge is a missed swing or a glitch, so no figure then
if least > 0
  echo "delay_ns = $&delay_ns"
end
.endc
.end
