npn array at 1 uA per side
i1 vdd vd1 1u
i2 vdd vd2 1u
vdd vdd 0 {vdd}
x1 vd1 vd2 0 npn_array

* the run's temperature as a voltage, for VT
btemperature temperature 0 v=temper

.control
set num_threads=1
op
let vd2 = v(vd2)
let dvd = 1000*(v(vd2)-v(vd1))
let vt = 8.617333e-5*(v(temperature)+273.15)
let dvd_ratio = (v(vd2)-v(vd1))/(vt*ln(8))
echo "vd2_v = $&vd2"
echo "dvd_mv = $&dvd"
echo "dvd_ratio = $&dvd_ratio"
.endc
.end
