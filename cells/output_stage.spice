.subckt output_stage vdd vss gp gn out nb pb stackp stackn pd

* power-down inverter
xpd_p pd_b pd vdd vdd sg13_hv_pmos w=1u l=1u
xpd_n pd_b pd vss vss sg13_hv_nmos w=1u l=1u

* output devices
xout_p out gp vdd vdd sg13_hv_pmos w=130u l=1u ng=26    ; 30 uA quiescent, 26/3 of the stack diode
xout_n out gn vss vss sg13_hv_nmos w=130u l=1u ng=26

* class-AB control pair
* The cascode on pb takes about half of gp - gn off the control nmos. Without it, avalanche
* current at 3.6 V and 85 C gives gp and gn a negative conductance and flips the dc gain.
xcontrol_p gn stackp gp vdd sg13_hv_pmos w=14u l=2u ng=7    ; about 3.5 uA, 7/6 of the stack diode
xcontrol_n control_drain stackn gn vss sg13_hv_nmos w=14u l=2u ng=7
xcontrol_cascode gp pb control_drain vss sg13_hv_nmos w=14u l=1u ng=7

* p translinear stack
xstack_p1 stack_p_mid stack_p_mid vdd vdd sg13_hv_pmos w=15u l=1u ng=3
xstack_p2 stackp stackp stack_p_mid vdd sg13_hv_pmos w=12u l=2u ng=6
xstack_p_sink stackp nb vss vss sg13_hv_nmos w=12u l=4u ng=3    ; 3 uA

* n translinear stack
xstack_n1 stack_n_mid stack_n_mid vss vss sg13_hv_nmos w=15u l=1u ng=3
xstack_n2 stackn stackn stack_n_mid vss sg13_hv_nmos w=12u l=2u ng=6
xstack_n_source stackn pb vdd vdd sg13_hv_pmos w=12u l=4u ng=3    ; 3 uA

* miller compensation
xcc_p comp_p out cap_cmim w=68.3u l=68.3u    ; 7.0 pF, gates and wiring add about 1.4 pF
xrz_p comp_p gp vss rppd w=1u l=15u          ; 3.9 kohm
xcc_n comp_n out cap_cmim w=68.3u l=68.3u
xrz_n comp_n gn vss rppd w=1u l=15u

* power-down pulls, out left high-impedance
* The stacks are pulled as well. Left to decay in subthreshold, they keep the control pair on
* between the gate pulls for hundreds of microseconds.
xoff_p gp pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
xoff_n gn pd vss vss sg13_hv_nmos w=1u l=0.45u
xoff_stackp stackp pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
xoff_stackn stackn pd vss vss sg13_hv_nmos w=1u l=0.45u
.ends output_stage
