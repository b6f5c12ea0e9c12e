npn array mismatch
* 1 uA into each side, as the PTAT loop gives at 27 C
i1 vdd vd1 1u
i2 vdd vd2 1u
vdd vdd 0 {vdd}
x1 vd1 vd2 0 npn_array
.control
set num_threads=1
op
let vd2 = v(vd2)
let dvd = 1000*(v(vd2)-v(vd1))
echo "vd2_v = $&vd2"
echo "dvd_mv = $&dvd"
.endc
.end
