toddle-rail chopped follower tracking through the handover
.include ../cells/toddle_rail.spice
.include ../cells/trim_codes.spice

* supplies and pins ramp in 1 us from zero, because the operating point with the clock's latches
* in the netlist failed gmin and source stepping
vdd vdd 0 pwl(0 0 1u {vdd})
vbench bench 0 pwl(0 0 1u {vdd})
iref bench iref pwl(0 0 1u 1u)
vxo2 xo2 0 pwl(0 0 1u {vdd*xo2_bit})
vxo1 xo1 0 pwl(0 0 1u {vdd*xo1_bit})
vxo0 xo0 0 pwl(0 0 1u {vdd*xo0_bit})
vmid mid 0 pwl(0 0 1u {vdd/2})
rload out mid 20k
cload out 0 20p

* 1 khz from 0.3 v to vdd - 0.3 v, so the second period rises and falls through the handover
vin src 0 sin({vdd/2} {vdd/2-0.3} 1k 0 0 -90)
rsrc src inp 1k

* chop rises at 5 us, clk at 40 khz with 45 % high through 1 kohm
vchop chop_drive 0 pwl(0 0 5u 0 5.005u {vdd})
rchop chop_drive chop 1k
vclk clk_drive 0 pulse(0 {vdd} 10u 5n 5n 11.245u 25u)
rclk clk_drive clk 1k
cclk clk 0 100f
xdut vdd 0 inp out out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 0 chop clk toddle_rail

.options method=gear reltol=1e-5 abstol=1e-13
.control
save v(inp) v(out)
tran 0.2u 2m 0 0.2u uic
let error_mv = abs(v(out)-v(inp))*1000
meas tran error_peak max error_mv from=1m to=2m
echo "track_error_mv = $&error_peak"
.endc
.end
