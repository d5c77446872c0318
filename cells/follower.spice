.subckt follower vdd vss in out pb

* source, 20 units of pb
xsource out pb vdd vdd sg13_hv_pmos w=80u l=4u ng=20    ; gm/id 6.8 /V, quiet without a cascode

* follower in its own n-well
xfollower vss in out out sg13_hv_pmos w=80u l=5u ng=8    ; vsg 0.95 V at tt, 1.04 V at slow_cold
.ends
