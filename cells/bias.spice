.subckt bias vdd vss iref xo2 xo1 xo0 nb nbc pb pbc vxo

* references from iref alone, without cascodes, so no loop through a cascode gate can hold
* the bias at zero current when the supply ramps
xn_ref iref iref vss vss sg13_hv_nmos w=4u l=4u
* joins the reference pin to the gate line, no dc current
xrnb iref nb vss rppd w=0.5u l=2u

xn_pref pb nb vss vss sg13_hv_nmos w=4u l=4u
xp_ref pb pb vdd vdd sg13_hv_pmos w=4u l=4u

* nmos cascode gate
xp_nbc nbc pb vdd vdd sg13_hv_pmos w=4u l=4u
xn_nbc nbc nbc n_nbc_src vss sg13_hv_nmos w=4u l=1u
* 300 kohm at 1 uA lifts the cascode-sized diode, so every nmos unit under a cascode keeps 0.3 v
xrn_nbc n_nbc_src vss vss rppd w=0.5u l=575u

* pmos cascode gate
xn_pbc pbc nb vss vss sg13_hv_nmos w=4u l=4u
xp_pbc pbc pbc p_pbc_src vdd sg13_hv_pmos w=4u l=1u
xrp_pbc vdd p_pbc_src vss rppd w=0.5u l=575u

* crossover string, 4 uA
xp_xo p_xo_mid pb vdd vdd sg13_hv_pmos w=16u l=4u ng=4
xp_xo_casc vxo pbc p_xo_mid vdd sg13_hv_pmos w=16u l=1u ng=4
* 4.1 uA through about 250 kohm puts code 7 at 1.03 v, each code below it 40 mv higher
* (48 mv of handover), so codes 3 and 4 bracket the 1.17 v that centres the handover on 1.1 v
xrxo_base vxo xo_a vss rppd w=0.5u l=490u
xrxo_4 xo_a xo_b vss rppd w=0.5u l=78u
xrxo_2 xo_b xo_c vss rppd w=0.5u l=39u
xrxo_1 xo_c vss vss rppd w=0.5u l=20u

* segment shorts at the string's foot, where the switches see the whole supply
xn_xo2 xo_a xo2 xo_b vss sg13_hv_nmos w=10u l=0.5u
xn_xo1 xo_b xo1 xo_c vss sg13_hv_nmos w=10u l=0.5u
xn_xo0 xo_c xo0 vss vss sg13_hv_nmos w=10u l=0.5u
.ends
