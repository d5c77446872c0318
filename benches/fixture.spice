* supplies, reference and trim pins shared by the follower benches
.include ../cells/toddle_rail.spice
.include ../cells/trim_codes.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 1u
vxo2 xo2 0 {vdd*xo2_bit}
vxo1 xo1 0 {vdd*xo1_bit}
vxo0 xo0 0 {vdd*xo0_bit}

* pads on the driven pins
* A pin node with no capacitance stops a transient at its first edge, so iref and inp carry a pad's
* 1 pf as they would on the chip. The static pins are tied to their sources.
cpad_iref iref 0 1p
cpad_inp inp 0 1p

* 20 kohm and 20 pf to mid-supply
vmid mid 0 {vdd/2}
rload out mid 20k
cload out 0 20p
