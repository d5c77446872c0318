.subckt chop_clock vdd vss clk chop pd s sb x xb

* held straight until the divider and phase generator are in
xhold_x x vdd vss vss sg13_hv_nmos w=1u l=0.45u
xhold_xb xb vss vdd vdd sg13_hv_pmos w=1u l=0.4u
xhold_s s vss vdd vdd sg13_hv_pmos w=1u l=0.4u
xhold_sb sb vdd vss vss sg13_hv_nmos w=1u l=0.45u
.ends
