* the DAC kick: 1 pF held at 0 V, then switched onto vref, both switches driven with 1 ns edges
rhold hold_drive hold 50
rconn conn_drive conn 50
xhold kick hold 0 0 sg13_hv_nmos w=20u l=0.45u ng=4 m=1
xconn vref conn kick 0 sg13_hv_nmos w=20u l=0.45u ng=4 m=1
xkick kick 0 cap_cmim w=25.8u l=25.8u
