buffer settling after a 1 pF kick, fast mode

.param mode=1
.param tkick=1.5u

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlogic logic 0 {vddd}

* mode select through a kit cell on its own supply
vrequest request 0 {mode*vddd}
xdriver fast request logic 0 sg13g2_buf_1
xshift vdd 0 vddd fast fast_hv fast_hvb 0 good level_shifter

* core stand-in: ib sink, and vbg through the filter resistance onto c_filt
ibias ibias 0 1u
vbg vbg 0 1.07
rfilter vbg vinp 300k
xfilter vinp 0 cap_cmim w=57.74u l=57.74u

xbuffer vdd 0 vinp vout vout ibias fast_hv fast_hvb buffer
xdecouple vout 0 cap_cmim w=81.65u l=81.65u

* kick: 1 pF held at 0 V, released, then shared onto vout
xkick kick 0 cap_cmim w=25.82u l=25.82u
xground kick ground_on 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xconnect vout connect kick 0 sg13_hv_nmos w=4u l=0.45u ng=1
vground ground_on 0 pwl(0 {vdd} {tkick-3n} {vdd} {tkick-2n} 0)
vconnect connect 0 pwl(0 0 {tkick} 0 {tkick+1n} {vdd})

.control
set num_threads=1
save v(vout) v(connect) i(vdd) i(vddd)
tran 0.1n 3u 0 1n
wrdata kick.txt v(vout) v(connect)

let final=0
let tlast=-1
let supply=1
let shifter=1
meas tran final avg v(vout) from=2.9u to=3u
let error=abs(v(vout)-final)
meas tran tlast when error=0.5m fall=last
meas tran supply avg i(vdd) from=0.5u to=1.4u
meas tran shifter avg i(vddd) from=0.5u to=1.4u

if tlast > 1.5u
  let settle=(tlast-1.5u)*1e9
  echo "settle_ns = $&settle"
end
if supply < 0
  let idle=-(supply+shifter)*1e6
  echo "idd_ua = $&idle"
end
.endc
.end
