.subckt steer vdd vss sp sn vxo nb nbc pb pbc ref_d ref_s tail_d tail_s

* replica detector
xreplica_p vdd sp replica vss sg13_hv_nmos w=4u l=1u    ; body at vss is harmless here
xreplica_n vdd sn replica vss sg13_hv_nmos w=4u l=1u
xreplica_tail replica nb vss vss sg13_hv_nmos w=4u l=4u    ; 1 uA, no cascode, works at 0.4 V

* steer pair, 2 uA
xsteer_tail steer_mid pb vdd vdd sg13_hv_pmos w=8u l=4u ng=2
xsteer_tail_casc steer_common pbc steer_mid vdd sg13_hv_pmos w=8u l=1u ng=2
xsteer_s ref_s replica steer_common steer_common sg13_hv_pmos w=40u l=1u ng=4    ; weak inversion, narrow handover
xsteer_d ref_d vxo steer_common steer_common sg13_hv_pmos w=40u l=1u ng=4

* cascoded diodes, 2 units each
xdiode_d_casc ref_d nbc diode_d_mid vss sg13_hv_nmos w=8u l=1u ng=2
xdiode_d diode_d_mid ref_d vss vss sg13_hv_nmos w=8u l=4u ng=2
xdiode_s_casc ref_s nbc diode_s_mid vss sg13_hv_nmos w=8u l=1u ng=2
xdiode_s diode_s_mid ref_s vss vss sg13_hv_nmos w=8u l=4u ng=2

* tails, 10 units each
xtail_d_casc tail_d nbc tail_d_mid vss sg13_hv_nmos w=40u l=1u ng=10    ; va above 1 kV
xtail_d tail_d_mid ref_d vss vss sg13_hv_nmos w=40u l=4u ng=10
xtail_s_casc tail_s nbc tail_s_mid vss sg13_hv_nmos w=40u l=1u ng=10
xtail_s tail_s_mid ref_s vss vss sg13_hv_nmos w=40u l=4u ng=10
.ends
