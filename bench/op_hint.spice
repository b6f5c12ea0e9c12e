* operating-point hints for the benches that start from .op
* ngspice's gmin and source stepping do not find the running state of the core's
* high-impedance nodes (x1, x2, d2 and the amplifier outputs) and end in "timestep too small".
* These node sets start the solver in the running state, and gmin = 1e-10 lets it converge.
* gmin = 1e-10 leaks 0.1 nA per volt across each junction; the dcop bench against the main
* bench at tt gives Ib 0.3% lower and vref 0.4 mV lower than without it.
.option gmin=1e-10 rshunt=1e10
.nodeset v(xdut.xcore.xloops.pb)={vdd-1.03} v(xdut.xcore.xloops.nb)=0.77 v(xdut.xcore.pamp)=1.27
.nodeset v(xdut.xcore.v1)=0.75 v(xdut.xcore.vbg)=1.02 v(xdut.vfilt)=1.02 v(vref)=1.02
.nodeset v(xdut.xcore.xloops.xgain.nc)=0.77 v(xdut.xcore.xloops.xgain.x1)=0.77 v(xdut.xcore.xloops.xgain.x2)=0.77 v(xdut.xcore.xloops.xptat.d2)=0.77
