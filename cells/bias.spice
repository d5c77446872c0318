.subckt bias vdd vss iref xo2 xo1 xo0 pd nb nbc pb pbc vxo

* power-down inverter
xpd_p pd_b pd vdd vdd sg13_hv_pmos w=1u l=1u
xpd_n pd_b pd vss vss sg13_hv_nmos w=1u l=1u

* references
* Plain diodes fed from iref, without cascodes, so no loop through a cascode gate can hold
* the bias at zero current while the supply ramps. The nmos diode drives nb itself. Reached only
* through an rppd, nb lost its dc path when gmin stepping drove the resistor past the model's vmax.
xiref_switch iref pd_b nb vss sg13_hv_nmos w=2u l=0.45u    ; opens the pin in power-down, under 1 mv at 1 ua
xn_ref nb nb vss vss sg13_hv_nmos w=4u l=4u
xn_pref pb nb vss vss sg13_hv_nmos w=4u l=4u
xp_ref pb pb vdd vdd sg13_hv_pmos w=4u l=4u

* nmos cascode gate
xp_nbc nbc pb vdd vdd sg13_hv_pmos w=4u l=4u
xn_nbc nbc nbc n_nbc_src vss sg13_hv_nmos w=4u l=1u
xrn_nbc n_nbc_src vss vss rppd w=0.5u l=575u    ; 300 kohm, 0.3 V under every cascode

* pmos cascode gate
xn_pbc pbc nb vss vss sg13_hv_nmos w=4u l=4u
xp_pbc pbc pbc p_pbc_src vdd sg13_hv_pmos w=4u l=1u
xrp_pbc vdd p_pbc_src vss rppd w=0.5u l=575u

* crossover string, 4 uA
* The layout draws every segment from one 34 um unit, which keeps the steps in ratio. The base is
* therefore 13 units (442 um).
xp_xo p_xo_mid pb vdd vdd sg13_hv_pmos w=16u l=4u ng=4
xp_xo_casc vxo pbc p_xo_mid vdd sg13_hv_pmos w=16u l=1u ng=4
xrxo_base vxo xo_a vss rppd w=0.5u l=442u    ; code 7, the lowest vxo
xrxo_4 xo_a xo_b vss rppd w=0.5u l=136u
xrxo_2 xo_b xo_c vss rppd w=0.5u l=68u
xrxo_1 xo_c vss vss rppd w=0.5u l=34u    ; about 70 mV a code, a spare code past each rppd corner

* segment shorts
xn_xo2 xo_a xo2 xo_b vss sg13_hv_nmos w=10u l=0.5u    ; at the string's foot, full gate drive
xn_xo1 xo_b xo1 xo_c vss sg13_hv_nmos w=10u l=0.5u
xn_xo0 xo_c xo0 vss vss sg13_hv_nmos w=10u l=0.5u

* bypass
* An input step dips pb, which moves the crossover string's current and so vxo, and couples into the
* cascode gates. Larger caps slow the start after power-down, since the lines charge from 1 uA and 4 uA.
xbypass_vxo vxo vss cap_cmim w=36.5u l=36.5u    ; 2.0 pF
xbypass_nbc nbc vss cap_cmim w=25.8u l=25.8u    ; 1.0 pF
xbypass_pbc pbc vdd cap_cmim w=25.8u l=25.8u
xbypass_nb nb vss cap_cmim w=18.3u l=18.3u      ; 0.5 pF
xbypass_pb pb vdd cap_cmim w=18.3u l=18.3u

* power-down clamps
xclamp_nb nb pd vss vss sg13_hv_nmos w=1u l=0.45u
xclamp_nbc nbc pd vss vss sg13_hv_nmos w=1u l=0.45u
xclamp_pb pb pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
xclamp_pbc pbc pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
.ends
