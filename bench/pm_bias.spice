pm_bias ptat loop gain broken at ao/ag
* pb and nb carry bench capacitors for the gain cells, and a kit pmos diode
* stands in for the buffer's bias diode on ibuf
vdd vdd 0 {vdd}
vbg vbg 0 1.07
x1 vd1 vd2 0 npn_array
xptat vdd 0 vd1 vd2 pb nb ibuf ao ag ptat_loop
xstart vdd 0 pb nb vbg byp good_hv startup
vprobe ao ag dc 0 ac 1
cpb pb 0 200f
cnb nb 0 400f
xbias ibuf ibuf vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1

* the zero-current state also solves the operating point
.nodeset v(pb)={vdd-0.95} v(nb)=0.9 v(ao)=1.15 v(ag)=1.15 v(xptat.d2)=0.9 v(xstart.running)={vdd-0.1}

.control
set num_threads=1
save all @q.x1.xq2_1.qnpn13g2[ic]
op
let ib_ua = 16e6*@q.x1.xq2_1.qnpn13g2[ic]
echo "ib_ua = $&ib_ua"

ac dec 40 10 100meg
let loop = -v(ao)/v(ag)
let mag = db(loop)
let phase = 180*cph(loop)/pi
let ugf_hz = -1
meas ac ugf_hz when mag=0 fall=1
if ugf_hz > 0
  let phase_ugf = -360
  meas ac phase_ugf find phase at=$&ugf_hz
  if phase_ugf > -360
    let pm_deg = 180+phase_ugf
    echo "pm_deg = $&pm_deg"
    echo "ugf_hz = $&ugf_hz"
  end
end
.endc
.end
