* two mirrored tails one level down, as the schematic draws them
.subckt mirror vdd vss ref out
xdiode ref ref vss vss sg13_hv_nmos w=8u l=4u ng=2
xtail_casc out bias tail_mid vss sg13_hv_nmos w=40u l=1u ng=10
xtail tail_mid ref vss vss sg13_hv_nmos w=40u l=4u ng=10
.ends

.subckt stage vdd vss a b
xleft vdd vss ref_a common_a mirror
xright vdd vss ref_b common_b
+ mirror
xpair_a a ref_a common_a common_a sg13_hv_nmos w=600u l=0.6u ng=60
xsample sample_mid ref_a vss vss sg13_hv_nmos w=4u l=4u
.ends
