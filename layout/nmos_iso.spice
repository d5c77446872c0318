.subckt nmos_iso d g s vdd vss
xdevice d g s s sg13_hv_nmos w=40u l=0.6u ng=4
.ends
