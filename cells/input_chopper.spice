.subckt input_chopper vdd vss a b ya yb s sb x xb wn=3u wp=6u

* straight, s high
* 1.76 kohm at most from vss to vdd at slow_cold, and 1k into the stage's gates settles in nanoseconds.
xstraight_an a s ya vss sg13_hv_nmos w={wn} l=0.45u
xstraight_ap a sb ya vdd sg13_hv_pmos w={wp} l=0.4u
xstraight_bn b s yb vss sg13_hv_nmos w={wn} l=0.45u
xstraight_bp b sb yb vdd sg13_hv_pmos w={wp} l=0.4u

* crossed, x high
xcross_an a x yb vss sg13_hv_nmos w={wn} l=0.45u
xcross_ap a xb yb vdd sg13_hv_pmos w={wp} l=0.4u
xcross_bn b x ya vss sg13_hv_nmos w={wn} l=0.45u
xcross_bp b xb ya vdd sg13_hv_pmos w={wp} l=0.4u

* half-size dummies on the opposite phase
* Each switch's channel charge is taken back by its own dummies, at every input level. Sizing the
* nmos and pmos for equal charge would hold at one level only, since the pmos has no channel near vss.
xdummy_a_sn a sb a vss sg13_hv_nmos w={wn/2} l=0.45u
xdummy_a_sp a s a vdd sg13_hv_pmos w={wp/2} l=0.4u
xdummy_a_xn a xb a vss sg13_hv_nmos w={wn/2} l=0.45u
xdummy_a_xp a x a vdd sg13_hv_pmos w={wp/2} l=0.4u
xdummy_b_sn b sb b vss sg13_hv_nmos w={wn/2} l=0.45u
xdummy_b_sp b s b vdd sg13_hv_pmos w={wp/2} l=0.4u
xdummy_b_xn b xb b vss sg13_hv_nmos w={wn/2} l=0.45u
xdummy_b_xp b x b vdd sg13_hv_pmos w={wp/2} l=0.4u
xdummy_ya_sn ya sb ya vss sg13_hv_nmos w={wn/2} l=0.45u
xdummy_ya_sp ya s ya vdd sg13_hv_pmos w={wp/2} l=0.4u
xdummy_ya_xn ya xb ya vss sg13_hv_nmos w={wn/2} l=0.45u
xdummy_ya_xp ya x ya vdd sg13_hv_pmos w={wp/2} l=0.4u
xdummy_yb_sn yb sb yb vss sg13_hv_nmos w={wn/2} l=0.45u
xdummy_yb_sp yb s yb vdd sg13_hv_pmos w={wp/2} l=0.4u
xdummy_yb_xn yb xb yb vss sg13_hv_nmos w={wn/2} l=0.45u
xdummy_yb_xp yb x yb vdd sg13_hv_pmos w={wp/2} l=0.4u
.ends
