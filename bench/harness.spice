* logic supply, the fast control through a kit 1.2 V buffer, and the reference under test
.include ../netlist/gelref.spice
vlogic vddd 0 {vddd}
rfast fast_drive fast_a 100
xfast fast fast_a vddd 0 sg13g2_buf_1
xdut vdd 0 vddd fast good vref gelref
