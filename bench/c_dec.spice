c_dec: capacitance of the decoupling plates at 1 MHz, driven through 1 kOhm
vdrive drive 0 dc 1.0 ac 1
rdrive drive vref 1k
x1 vref 0 c_dec

.control
set num_threads=1
ac lin 1 1meg 1meg
let admittance = (v(drive) - v(vref)) / 1k / v(vref)
let c_pf = imag(admittance) / (2*pi*1e6) * 1e12
echo "c_pf = $&c_pf"
.endc
.end
