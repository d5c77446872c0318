toddle-rail chopped follower tracking through the handover
.include fixture.spice

* 1 khz from 0.3 v to vdd - 0.3 v, so the second period rises and falls through the handover
vin src 0 sin({vdd/2} {vdd/2-0.3} 1k 0 0 -90)
rsrc src inp 1k

* chopped from the start, clk at 40 khz with 45 % high through 1 kohm
vchop chop 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 10u 5n 5n 11.245u 25u)
rclk clk_drive clk 1k
cclk clk 0 100f
xdut vdd 0 inp out out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 0 chop clk toddle_rail

.options method=gear reltol=1e-4
.control
save v(inp) v(out)
tran 0.2u 2m 0 0.2u
let error_mv = abs(v(out)-v(inp))*1000
meas tran error_peak max error_mv from=1m to=2m
echo "track_error_mv = $&error_peak"
.endc
.end
