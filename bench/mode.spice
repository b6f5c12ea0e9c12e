gelref mode: the controller in Icarus raises fast at 50 us and lowers it at 60 us, a kick at 70 us in low-power mode, then toggles 1 us apart
.include $ROOT/bench/harness.spice
.include $ROOT/bench/kick.spice

* a 10 us supply ramp in low-power mode; the start-up and the filter's release settle by 50 us
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vhold hold_drive 0 pwl(0 {vdd} 69.998u {vdd} 69.999u 0)
vconn conn_drive 0 pwl(0 0 70u 0 70.001u {vdd})

* mode_control through d_cosim; fast_drive feeds the harness's kit buffer
* the clock starts at 36 us, after good, so the power-up wait ends at 48 us and the cosimulation
* spans 43 us rather than the whole run
* the 50 MHz clock is a digital source rather than an analog pulse through a bridge: each edge of
* the pulse was a breakpoint that cut the analog step, 4300 of them, and took most of the run
aclock [clk] clock_source
.model clock_source d_source(input_file="clock.txt")
vreset reset_drive 0 pwl(0 0 36.5u 0 36.501u {vddd})
vrequest request_drive 0 pwl(0 0 50u 0 50.001u {vddd} 60u {vddd} 60.001u 0
+ 73u 0 73.001u {vddd} 74u {vddd} 74.001u 0 75u 0 75.001u {vddd} 76u {vddd} 76.001u 0)
abridge_in [reset_drive request_drive good] [rst_n fast_req good_sync] logic_in
acontrol [clk rst_n fast_req good_sync] [fast_out ready_out] controller
abridge_out [fast_out ready_out] [fast_drive ready] logic_out
rready ready 0 100k

* a single threshold: a band between in_low and in_high gives 0, x, 1 on every edge,
* which Verilog counts as two rising edges
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n)
.model controller d_cosim simulation="ivlng" sim_args=["mode_control.vvp"]

* 21 fC into the filter node at 77 us, 1 uA per volt of cal_drive; its step and decay give
* c_filt and the filter's time constant, with which the post script turns vfilt - vbg at each
* toggle into the charge that the buffer drew from c_filt
vcal cal_drive 0 pwl(0 0 77u 0 77.001u 1 77.021u 1 77.022u 0)
gcal 0 xdut.vfilt cal_drive 0 1u

.save v(vref) v(fast_drive) v(conn) v(ib_probe) v(xdut.vfilt) v(xdut.vbg) v(cal_drive) v(ready)
* KLU: at slow_cold the default sparse solver spends most of the run factoring
.options klu
.control
set num_threads=1
shell iverilog -g2012 -o mode_control.vvp $ROOT/rtl/mode_control.sv
* first rising edge 1.25 ns after 36.005 us, where the earlier pulse clock reached the controller
shell tclsh $ROOT/bench/clock.tcl 36.00625e-6 20e-9 79e-6 clock.txt
tran 1n 79u 49u 10n
if length(time) < 100
  echo "mode: transient did not run"
  quit 1
end
let ib = v(ib_probe)
let ib_end = ib[length(ib)-1]
echo "ib_ua = $&ib_end"
wrdata mode.txt v(vref) v(fast_drive) v(conn) v(xdut.vfilt) v(xdut.vbg) v(cal_drive) v(ready)
.endc
.end
