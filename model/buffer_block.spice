model buffer: the buffer on the filter, its offset at the fit temperatures, then kicks, mode changes and a filter step
.include $ROOT/bench/kick.spice

vdd vdd 0 {vdd}
vlogic vddd 0 {vddd}

* the fitted core drives the filter and biases the buffer, as cubics in temperature
bcore core_vbg 0 v={vbg_0}+{vbg_1}*(temper-{temp_center})+{vbg_2}*(temper-{temp_center})^2
+ +{vbg_3}*(temper-{temp_center})^3
vstep core_vbg vbg_step pwl(0 0 14u 0 14.001u 2m)
rcore vbg_step vbg 1k
bbias ibuf 0 i={ibuf_0}+{ibuf_1}*(temper-{temp_center})+{ibuf_2}*(temper-{temp_center})^2
+ +{ibuf_3}*(temper-{temp_center})^3
cw_ibuf ibuf 0 40f

* bypass open, as after the start-up
xfilt vdd 0 vbg vfilt 0 vdd filter
cw_vfilt vfilt 0 60f
xbuf vdd 0 vfilt vref vref ibuf fast_hv fast_hvb buffer
xshift vdd 0 vddd fast fast_hv fast_hvb vdd good level_shifter
rfast fast_drive fast 100
xcdec1 vref 0 cap_cmim w=40.8u l=40.8u
xcdec2 vref 0 cap_cmim w=40.8u l=40.8u
xcdec3 vref 0 cap_cmim w=40.8u l=40.8u
xcdec4 vref 0 cap_cmim w=40.8u l=40.8u

* fast kick at 1 us for 110 ns, fast falls at 3 us, low-power kick at 7 us held to 9.1 us,
* fast rises at 10 us, and a 2 mV step of vbg at 14 us for the filter's time constant
vfast fast_drive 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 10u 0 10.001u {vddd})
vhold hold_drive 0 pwl(0 {vdd} 0.998u {vdd} 0.999u 0 1.12u 0 1.121u {vdd} 6.998u {vdd} 6.999u 0 9.12u 0 9.121u {vdd})
vconn conn_drive 0 pwl(0 0 1u 0 1.001u {vdd} 1.111u {vdd} 1.112u 0 7u 0 7.001u {vdd} 9.1u {vdd} 9.101u 0)

.csparam corner_temp={corner_temp}
* KLU instead of the default sparse solver: at ss, 3.0 V and 125 C the default solver spent 140 of
* 160 s factoring the core's matrix, which KLU does in under a second with the same iterations
.options klu

.control
set num_threads=1
foreach t -25 35 95 125
  option temp=$t
  op
  let offset = v(vref) - v(vfilt)
  wrdata buffer_offset_{$t}.txt offset
end

option temp=$&corner_temp
tran 0.2n 18u 0 2n
if length(time) < 100
  echo "buffer_block: transient did not run"
  quit 1
end
wrdata buffer_steps.txt v(vref) v(vfilt) v(vbg) v(fast) v(conn)
.endc
.end
