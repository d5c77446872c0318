* supplies, reference and trim pins shared by the follower benches
.include ../cells/toddle_rail.spice
.include ../cells/trim_codes.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 1u
vxo2 xo2 0 {vdd*xo2_bit}
vxo1 xo1 0 {vdd*xo1_bit}
vxo0 xo0 0 {vdd*xo0_bit}

* the chopping phases start straight, because gmin stepping otherwise passes through states where
* the input chopper crosses and the follower latches, and the operating point fails at fast_hot
.nodeset v(xdut.s)={vdd} v(xdut.sb)=0 v(xdut.x)=0 v(xdut.xb)={vdd}

* 20 kohm and 20 pf to mid-supply
vmid mid 0 {vdd/2}
rload out mid 20k
cload out 0 20p
