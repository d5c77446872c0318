toddle-rail chopped follower tracking through the handover
.include ../cells/toddle_rail.spice
.include ../cells/trim_codes.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 1u
vxo2 xo2 0 {vdd*xo2_bit}
vxo1 xo1 0 {vdd*xo1_bit}
vxo0 xo0 0 {vdd*xo0_bit}
vmid mid 0 {vdd/2}
rload out mid 20k
cload out 0 20p

* 1 khz from 0.3 v to vdd - 0.3 v, so the second period rises and falls through the handover
vin src 0 sin({vdd/2} {vdd/2-0.3} 1k 0 0 -90)
rsrc src inp 1k

* chop rises at 5 us, clk at 40 khz with 45 % high, each through 1 kohm
vchop chop_drive 0 pwl(0 0 5u 0 5.005u {vdd})
rchop chop_drive chop 1k
vclk clk_drive 0 pulse(0 {vdd} 10u 5n 5n 11.245u 25u)
rclk clk_drive clk 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k

* pads
cpad_inp inp 0 1p
cpad_iref iref 0 1p
cpad_chop chop 0 1p
cpad_clk clk 0 1p
cpad_pd pd 0 1p

* step limit near each clk edge
* The transient stopped with 'timestep too small' at clk edges, in the isolated wells' diodes, at
* every tolerance tried. A corner every 10 ns from 20 ns before each edge to 100 ns after it, on
* a source that reaches no node of the circuit, carried it through at every corner.
.include chop_follower_marks.spice

xdut vdd 0 inp out out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 pd chop clk toddle_rail

.options method=gear reltol=1e-4
.control
save v(src) v(inp) v(out)
tran 0.2u 2m 0 0.2u

* error against the source, and the pin's largest kick at the chopping edges
let error_mv = abs(v(out)-v(src))*1000
let kick = abs(v(inp)-v(src))*1000
meas tran error_peak max error_mv from=1m to=2m
meas tran kick_peak max kick from=1m to=2m
echo "track_error_mv = $&error_peak"
echo "kick_mv = $&kick_peak"
.endc
.end
