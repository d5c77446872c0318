.subckt trim_dac vdd vss ref nbc fp fn s b3 b2 b1 b0

* tail copy at one tenth
xsample_casc copy nbc sample_mid vss sg13_hv_nmos w=4u l=1u
xsample sample_mid ref vss vss sg13_hv_nmos w=4u l=4u
xcopy_diode copy copy vdd vdd sg13_hv_pmos w=4u l=4u
xcopy unit_ref copy vdd vdd sg13_hv_pmos w=4u l=4u

* unit reference
xunit_ref_casc unit_ref nbc unit_ref_mid vss sg13_hv_nmos w=88u l=1u ng=22    ; 22 units, one is 0.45 % of the tail
xunit_ref unit_ref_mid unit_ref vss vss sg13_hv_nmos w=88u l=4u ng=22

* binary units
xunit0_casc unit0 nbc unit0_mid vss sg13_hv_nmos w=4u l=1u
xunit0 unit0_mid unit_ref vss vss sg13_hv_nmos w=4u l=4u
xunit1_casc unit1 nbc unit1_mid vss sg13_hv_nmos w=8u l=1u ng=2
xunit1 unit1_mid unit_ref vss vss sg13_hv_nmos w=8u l=4u ng=2
xunit2_casc unit2 nbc unit2_mid vss sg13_hv_nmos w=16u l=1u ng=4
xunit2 unit2_mid unit_ref vss vss sg13_hv_nmos w=16u l=4u ng=4
xunit3_casc unit3 nbc unit3_mid vss sg13_hv_nmos w=32u l=1u ng=8
xunit3 unit3_mid unit_ref vss vss sg13_hv_nmos w=32u l=4u ng=8

* magnitude switches, unselected units dumped to vdd
xselect0 unit0 b0_n sign_bus vdd sg13_hv_pmos w=1u l=0.4u
xdump0 unit0 b0 vdd vdd sg13_hv_pmos w=1u l=0.4u
xselect1 unit1 b1_n sign_bus vdd sg13_hv_pmos w=1u l=0.4u
xdump1 unit1 b1 vdd vdd sg13_hv_pmos w=1u l=0.4u
xselect2 unit2 b2_n sign_bus vdd sg13_hv_pmos w=1u l=0.4u
xdump2 unit2 b2 vdd vdd sg13_hv_pmos w=1u l=0.4u
xselect3 unit3 b3_n sign_bus vdd sg13_hv_pmos w=1u l=0.4u
xdump3 unit3 b3 vdd vdd sg13_hv_pmos w=1u l=0.4u

* sign switches, s high draws from fp
xsign_p sign_bus s_n fp vdd sg13_hv_pmos w=1u l=0.4u
xsign_n sign_bus s fn vdd sg13_hv_pmos w=1u l=0.4u

* bit complements
xinv_s_n s_n s vss vss sg13_hv_nmos w=1u l=0.5u
xinv_s_p s_n s vdd vdd sg13_hv_pmos w=2u l=0.4u
xinv0_n b0_n b0 vss vss sg13_hv_nmos w=1u l=0.5u
xinv0_p b0_n b0 vdd vdd sg13_hv_pmos w=2u l=0.4u
xinv1_n b1_n b1 vss vss sg13_hv_nmos w=1u l=0.5u
xinv1_p b1_n b1 vdd vdd sg13_hv_pmos w=2u l=0.4u
xinv2_n b2_n b2 vss vss sg13_hv_nmos w=1u l=0.5u
xinv2_p b2_n b2 vdd vdd sg13_hv_pmos w=2u l=0.4u
xinv3_n b3_n b3 vss vss sg13_hv_nmos w=1u l=0.5u
xinv3_p b3_n b3 vdd vdd sg13_hv_pmos w=2u l=0.4u
.ends
