.subckt follower vdd vss in out pb

* source: 20 units of pb, the unit's gm/id of 6.8 /V (vov near 0.3 v) keeps its noise gain low without a cascode
xsource out pb vdd vdd sg13_hv_pmos w=80u l=4u ng=20

* own n-well, body on out; w*l = 400 um^2, vsg 0.95 v at tt and 1.04 v at slow_cold clears the shifted pair's vgs plus tail headroom
xfollower vss in out out sg13_hv_pmos w=80u l=5u ng=8
.ends
