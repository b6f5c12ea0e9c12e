gelref noise: output noise from 10 Hz to 10 MHz, fast mode
* the core and the buffer with c_dec, without the level shifter, which carries no signal here
.include $ROOT/netlist/core.spice
.param ac_bias=0 ac_cell1=0 ac_cell2=0
.include $ROOT/bench/open_core.spice

* the 5 GOhm leaks of the loop-gain benches would add their own noise at the
* high-impedance nodes; 30 GOhm converges at tt and slow_cold and adds none that shows
.option rshunt=3e10

* an input for the noise analysis, off the circuit; only the output noise is read
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1meg

.control
set num_threads=1
save all
op
let ib = v(ib_probe)
echo "ib_ua = $&ib"
noise v(vref) vnoise_in dec 20 10 10meg
setplot noise2
let vn = 1e6*onoise_total
echo "vn_uv = $&vn"
.endc
.end
