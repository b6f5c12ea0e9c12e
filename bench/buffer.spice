buffer: loop gain of the buffer alone by double injection in both modes, biased by a kit NMOS mirror and loaded with c_dec's four plates
.param mode=1
vdd vdd 0 {vdd}
x1 vdd 0 vinp vinn vout ibias fast_hv fast_hvb buffer

* 1 uA into ibias through an NMOS mirror of the core's ibuf device
iref vdd nref 1u
xref nref nref 0 0 sg13_hv_nmos w=10u l=20u ng=1 m=1
xsink ibias nref 0 0 sg13_hv_nmos w=10u l=20u ng=1 m=1

* input from the filter's source resistance, mode controls through the level shifter's drive
vinput input 0 1.01
rinput input vinp 300k
xfilter vinp 0 cap_cmim w=20u l=20u
vfast fast_drive 0 {mode*vdd}
rfast fast_drive fast_hv 1k
vfastb fastb_drive 0 {(1-mode)*vdd}
rfastb fastb_drive fast_hvb 1k

* loop broken between vout and vinn; c_dec's four plates on vout
vprobe vout vinn dc 0 ac 0
iinject 0 vinn dc 0 ac 0
xc1 vout 0 cap_cmim w=40.8u l=40.8u
xc2 vout 0 cap_cmim w=40.8u l=40.8u
xc3 vout 0 cap_cmim w=40.8u l=40.8u
xc4 vout 0 cap_cmim w=40.8u l=40.8u
.nodeset v(vout)=1.01 v(vinn)=1.01 v(vinp)=1.01

.control
set num_threads=1
let supply = vector(2)
let index = 0
foreach mode 1 0
  set figure = pm_lp
  if $mode = 1
    set figure = pm_fast
  end
  alterparam mode=$mode
  reset
  op
  let supply[index] = -1e6*i(vdd)
  let offset = 1e3*(v(vout) - v(vinp))
  echo "offset_mv_mode_$mode = $&offset"
  alter vprobe acmag=1
  alter iinject acmag=0
  ac dec 40 10 1g
  let tv = -v(vout)/v(vinn)
  wrdata loop_{$figure}.v.txt tv
  alter vprobe acmag=0
  alter iinject acmag=1
  ac dec 40 10 1g
  let ti = -i(vprobe)/(i(vprobe) + 1)
  wrdata loop_{$figure}.i.txt ti
  let index = index + 1
end

let idd_fast_ua = supply[0]
let idd_lp_ua = supply[1]
echo "idd_fast_ua = $&idd_fast_ua"
echo "idd_lp_ua = $&idd_lp_ua"
.endc
.end
