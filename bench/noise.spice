gelref noise: output noise from 10 Hz to 10 MHz, fast mode, every loop closed
.include $ROOT/bench/harness.spice

vsup supply 0 {vdd}
rsup supply vdd 1
vfast fast_drive 0 {vddd}

* .op alone does not find the running state of the high-impedance nodes; these node sets
* start it there, and the 30 GOhm leaks let it converge without adding noise that shows
.option gmin=1e-10 rshunt=3e10
.nodeset v(xdut.pb)={vdd-1.03} v(xdut.nb)=0.77 v(xdut.pamp)=1.27 v(xdut.vd1)=0.55 v(xdut.vd2)=0.6
.nodeset v(xdut.v1)=0.75 v(xdut.vbg)=1.02 v(xdut.vfilt)=1.02 v(vref)=1.02
.nodeset v(xdut.good_hv)={vdd} v(xdut.byp)=0 v(good)={vddd} v(xdut.fast_hv)={vdd} v(xdut.fast_hvb)=0

* an input for the noise analysis, off the circuit; only the output noise is read
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1meg

.control
set num_threads=1
save all
op
let ib = v(ib_probe)
echo "ib_ua = $&ib"
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"

* a converged .op can still be a wrong state (a cell at its rail, the start-up not released),
* which would read low; the run stops unless the operating point is the running one
let cell_gain = (v(xdut.vbg) - v(xdut.vd2)) / (v(xdut.vd2) - v(xdut.vd1))
let filter_offset = abs(v(xdut.vfilt) - v(xdut.vbg))
let buffer_offset = abs(v(vref) - v(xdut.vfilt))
echo "op_cell_gain = $&cell_gain"
if cell_gain < 6.5
  echo "noise: the operating point is not the running state (cell gain $&cell_gain)"
  quit 1
end
if cell_gain > 8.7
  echo "noise: the operating point is not the running state (cell gain $&cell_gain)"
  quit 1
end
if filter_offset > 1e-3
  echo "noise: vfilt is $&filter_offset V from vbg"
  quit 1
end
if buffer_offset > 5e-3
  echo "noise: vref is $&buffer_offset V from vfilt"
  quit 1
end
if v(xdut.good_hv) < v(vdd)/2
  echo "noise: good_hv is low at the operating point"
  quit 1
end
if v(xdut.byp) > v(vdd)/2
  echo "noise: the filter bypass is on at the operating point"
  quit 1
end
noise v(vref) vnoise_in dec 20 10 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let vn = 1e6*onoise_total
echo "vn_uv = $&vn"
.endc
.end
