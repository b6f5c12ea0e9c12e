filter: pole from vbg to vfilt with the bypass open
vdd vdd 0 {vdd}
vbg vbg 0 dc 1.0 ac 1
x1 vdd 0 vbg vfilt 0 vdd filter

* the buffer's input pair, about 0.1 pF, is left out beside c_filt

.control
set num_threads=1
ac dec 50 1k 10meg
meas ac pole_hz when vdb(vfilt)=-3 fall=1
let pole_khz = pole_hz / 1000
echo "pole_khz = $&pole_khz"
.endc
.end
