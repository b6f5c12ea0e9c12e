* power-up in fast mode, then a conversion of ten kicks, as the main bench and the model bench run it
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1
vfast fast_drive 0 {vddd}

* kicks every 125 ns from 40 us: hold released, connected 2 ns later for 110 ns, held again
vhold hold_drive 0 pulse({vdd} 0 39.998u 1n 1n 120n 125n 10)
vconn conn_drive 0 pulse(0 {vdd} 40u 1n 1n 110n 125n 10)

* a breakpoint every 2 ns over the conversion, off the circuit; the decks' TMAX of 10 ns holds over
* the power-up, and 10 ns steps during the kicks moved the error after each kick by 11 uV
vgrid grid 0 pulse(0 1 39.998u 2n 2n 2n 8n 158)
rgrid grid 0 1meg
