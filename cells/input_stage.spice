.include follower.spice
.include steer.spice
.include trim_dac.spice

.subckt input_stage vdd vss inp inn fp fn nb nbc pb pbc vxo td4 td3 td2 td1 td0 ts4 ts3 ts2 ts1 ts0

* direct pair
xdirect_p fp inp common_d common_d sg13_hv_nmos w=600u l=0.6u ng=60    ; w/l 1000, ic near 0.03
xdirect_n fn inn common_d common_d sg13_hv_nmos w=600u l=0.6u ng=60    ; 360 um^2 for mismatch and flicker
xwell_d common_d vdd vss isolbox w=17.4u l=129.72u

* level shift
xfollower_p vdd vss inp shift_p pb follower
xfollower_n vdd vss inn shift_n pb follower

* shifted pair
xshifted_p fp shift_p common_s common_s sg13_hv_nmos w=600u l=0.6u ng=60
xshifted_n fn shift_n common_s common_s sg13_hv_nmos w=600u l=0.6u ng=60
xwell_s common_s vdd vss isolbox w=17.4u l=129.72u

* keepers
* A pair whose tail the steer has turned off keeps about 27 nA, so its common source and
* well always have a dc path and no operating point needs the transient fallback.
xkeeper_d common_d nb vss vss sg13_hv_nmos w=0.3u l=10u
xkeeper_s common_s nb vss vss sg13_hv_nmos w=0.3u l=10u

* steer and tails
xsteer vdd vss shift_p shift_n vxo nb nbc pb pbc ref_d ref_s common_d common_s steer

* offset trim
xtrim_d vdd vss ref_d nbc fp fn td4 td3 td2 td1 td0 trim_dac
xtrim_s vdd vss ref_s nbc fp fn ts4 ts3 ts2 ts1 ts0 trim_dac
.ends
