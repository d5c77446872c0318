toddle-rail follower tracking through the handover
.include fixture.spice

* 1 khz from 0.3 v to vdd - 0.3 v, so the second period rises and falls through the handover
vin src 0 sin({vdd/2} {vdd/2-0.3} 1k 0 0 -90)
rsrc src inp 1k
xdut vdd 0 inp out out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 0 0 0 toddle_rail

.options method=gear reltol=1e-4
.control
save v(inp) v(out)
tran 0.2u 2m 0 0.5u
let error_mv = abs(v(out)-v(inp))*1000
meas tran error_peak max error_mv from=1m to=2m
echo "track_error_mv = $&error_peak"
.endc
.end
