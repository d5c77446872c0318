toddle-rail follower distortion
.include fixture.spice

* 10 khz, 2.0 vpp about mid-supply through 1 kohm
vin src 0 sin({vdd/2} 1 10k)
rsrc src inp 1k
xdut vdd 0 inp out out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 0 0 0 toddle_rail

.options method=gear reltol=1e-4
.control
save v(out) v(inp)
tran 0.05u 800u 0 0.05u
write thd.raw v(out) v(inp)
.endc
.end
