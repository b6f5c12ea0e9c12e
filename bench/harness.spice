* logic supply, the fast control through a kit 1.2 V buffer, and the reference under test
.include ../netlist/gelref.spice
vlogic vddd 0 {vddd}
rfast fast_drive fast_a 100
xfast fast fast_a vddd 0 sg13g2_buf_1
xdut vdd 0 vddd fast good vref gelref

* Ib in uA: the 16 units of Q2 carry 1 uA at the lone unit's density
.include $ROOT/bench/ib_probe.spice
bib ib_probe 0 v=exp((v(xdut.vd2)-v(vunit))/(8.617333e-5*(temper+273.15)))
