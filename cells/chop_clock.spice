.subckt chop_clock vdd vss clk chop pd s sb x xb

* run enable
xpd_n pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u
xpd_p pdb pd vdd vdd sg13_hv_pmos w=1u l=0.4u
xstop_n1 stop chop stop_mid vss sg13_hv_nmos w=0.5u l=0.45u
xstop_n2 stop_mid pdb vss vss sg13_hv_nmos w=0.5u l=0.45u
xstop_p1 stop chop vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xstop_p2 stop pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xrun_n run stop vss vss sg13_hv_nmos w=0.5u l=0.45u
xrun_p run stop vdd vdd sg13_hv_pmos w=1u l=0.4u

* clk gate
* clk reaches nothing past this nand while stopped, which keeps power-down at leakage.
xgate_n1 clk_gated_n run gate_mid vss sg13_hv_nmos w=0.5u l=0.45u
xgate_n2 gate_mid clk vss vss sg13_hv_nmos w=0.5u l=0.45u
xgate_p1 clk_gated_n run vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xgate_p2 clk_gated_n clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xck_n ck clk_gated_n vss vss sg13_hv_nmos w=0.5u l=0.45u
xck_p ck clk_gated_n vdd vdd sg13_hv_pmos w=1u l=0.4u
xckb_n ckb ck vss vss sg13_hv_nmos w=0.5u l=0.45u
xckb_p ckb ck vdd vdd sg13_hv_pmos w=1u l=0.4u

* divider reset
* The long gates make the reset come after the clk gate closes and leave after it opens, so an
* edge cut short by chop or pd never meets a reset change. The divider always restarts in s.
xrelease_a_n release_a run vss vss sg13_hv_nmos w=0.3u l=2u
xrelease_a_p release_a run vdd vdd sg13_hv_pmos w=0.6u l=2u
xrelease_n release release_a vss vss sg13_hv_nmos w=0.3u l=2u
xrelease_p release release_a vdd vdd sg13_hv_pmos w=0.6u l=2u
xreset_n reset release vss vss sg13_hv_nmos w=0.5u l=0.45u
xreset_p reset release vdd vdd sg13_hv_pmos w=1u l=0.4u

* master latch, open while ck is low
xmaster_in_n qn ckb master vss sg13_hv_nmos w=0.5u l=0.45u
xmaster_in_p qn ck master vdd sg13_hv_pmos w=0.5u l=0.4u
xmaster_nor_n1 master_b master vss vss sg13_hv_nmos w=0.5u l=0.45u
xmaster_nor_n2 master_b reset vss vss sg13_hv_nmos w=0.5u l=0.45u
xmaster_nor_p1 master_nor_mid reset vdd vdd sg13_hv_pmos w=1u l=0.4u
xmaster_nor_p2 master_b master master_nor_mid vdd sg13_hv_pmos w=1u l=0.4u
xmaster_fb_n master_fb master_b vss vss sg13_hv_nmos w=0.3u l=0.45u
xmaster_fb_p master_fb master_b vdd vdd sg13_hv_pmos w=0.6u l=0.4u
xmaster_hold_n master_fb ck master vss sg13_hv_nmos w=0.5u l=0.45u
xmaster_hold_p master_fb ckb master vdd sg13_hv_pmos w=0.5u l=0.4u

* slave latch, open while ck is high
xslave_in_n master_b ck slave vss sg13_hv_nmos w=0.5u l=0.45u
xslave_in_p master_b ckb slave vdd sg13_hv_pmos w=0.5u l=0.4u
xslave_nand_n1 q slave slave_nand_mid vss sg13_hv_nmos w=0.5u l=0.45u
xslave_nand_n2 slave_nand_mid release vss vss sg13_hv_nmos w=0.5u l=0.45u
xslave_nand_p1 q slave vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xslave_nand_p2 q release vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xslave_fb_n slave_fb q vss vss sg13_hv_nmos w=0.3u l=0.45u
xslave_fb_p slave_fb q vdd vdd sg13_hv_pmos w=0.6u l=0.4u
xslave_hold_n slave_fb ckb slave vss sg13_hv_nmos w=0.5u l=0.45u
xslave_hold_p slave_fb ck slave vdd sg13_hv_pmos w=0.5u l=0.4u
xqn_n qn q vss vss sg13_hv_nmos w=0.5u l=0.45u
xqn_p qn q vdd vdd sg13_hv_pmos w=1u l=0.4u

* phase delay
* The two long-gate stages with their gate loads delay q by about 40 ns. Each phase rises only
* once both q and its delayed copy agree, and falls as soon as q leaves it, so the gap is that
* delay at every corner. The phases follow q alone, with no loop between them, so the operating
* point has a single solution.
xdelay1_n q_delay1 q vss vss sg13_hv_nmos w=0.3u l=7u    ; long and narrow, the gap's delay
xdelay1_p q_delay1 q vdd vdd sg13_hv_pmos w=0.6u l=7u
xload1 vss q_delay1 vss vss sg13_hv_nmos w=4.5u l=4.5u    ; gate as the delay's load
xdelay2_n q_delay2 q_delay1 vss vss sg13_hv_nmos w=0.3u l=7u
xdelay2_p q_delay2 q_delay1 vdd vdd sg13_hv_pmos w=0.6u l=7u
xload2 vss q_delay2 vss vss sg13_hv_nmos w=4.5u l=4.5u
xdelay_b_n q_delay2_b q_delay2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xdelay_b_p q_delay2_b q_delay2 vdd vdd sg13_hv_pmos w=1u l=0.4u

* straight phase, on while q is high
xs_nor_n1 s_on qn vss vss sg13_hv_nmos w=0.5u l=0.45u
xs_nor_n2 s_on q_delay2_b vss vss sg13_hv_nmos w=0.5u l=0.45u
xs_nor_p1 s_nor_mid qn vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xs_nor_p2 s_on q_delay2_b s_nor_mid vdd sg13_hv_pmos w=1.5u l=0.4u
xs_off_n s_off s_on vss vss sg13_hv_nmos w=0.5u l=0.45u
xs_off_p s_off s_on vdd vdd sg13_hv_pmos w=1u l=0.4u

* last stages gated, so stopped holds s high and sb low a gate from the pins
xs_drive_n s s_off s_drive_mid vss sg13_hv_nmos w=1.2u l=0.45u    ; about 2 ns edges into 150 ff
xs_drive_run_n s_drive_mid run vss vss sg13_hv_nmos w=1.2u l=0.45u
xs_drive_p s s_off vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xs_drive_run_p s run vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xs_late_n s_late s_off vss vss sg13_hv_nmos w=0.5u l=0.45u
xs_late_p s_late s_off vdd vdd sg13_hv_pmos w=1u l=0.4u
xsb_drive_n sb s_late vss vss sg13_hv_nmos w=0.6u l=0.45u
xsb_drive_stop_n sb stop vss vss sg13_hv_nmos w=0.6u l=0.45u
xsb_drive_p sb_drive_mid s_late vdd vdd sg13_hv_pmos w=3u l=0.4u
xsb_drive_stop_p sb stop sb_drive_mid vdd sg13_hv_pmos w=3u l=0.4u

* crossed phase, on while q is low
xx_nor_n1 x_on q vss vss sg13_hv_nmos w=0.5u l=0.45u
xx_nor_n2 x_on q_delay2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xx_nor_p1 x_nor_mid q vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xx_nor_p2 x_on q_delay2 x_nor_mid vdd sg13_hv_pmos w=1.5u l=0.4u
xx_off_n x_off x_on vss vss sg13_hv_nmos w=0.5u l=0.45u
xx_off_p x_off x_on vdd vdd sg13_hv_pmos w=1u l=0.4u

* last stages gated, so stopped holds x low and xb high
xx_drive_n x x_off vss vss sg13_hv_nmos w=0.6u l=0.45u    ; about 2 ns edges into 150 ff
xx_drive_stop_n x stop vss vss sg13_hv_nmos w=0.6u l=0.45u
xx_drive_p x_drive_mid x_off vdd vdd sg13_hv_pmos w=3u l=0.4u
xx_drive_stop_p x stop x_drive_mid vdd sg13_hv_pmos w=3u l=0.4u
xx_late_n x_late x_off vss vss sg13_hv_nmos w=0.5u l=0.45u
xx_late_p x_late x_off vdd vdd sg13_hv_pmos w=1u l=0.4u
xxb_drive_n xb x_late xb_drive_mid vss sg13_hv_nmos w=1.2u l=0.45u
xxb_drive_run_n xb_drive_mid run vss vss sg13_hv_nmos w=1.2u l=0.45u
xxb_drive_p xb x_late vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xxb_drive_run_p xb run vdd vdd sg13_hv_pmos w=1.5u l=0.4u
.ends
