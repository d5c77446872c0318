toddle-rail start-up with the supply ramp
.include ../cells/toddle_rail.spice
.include ../cells/trim_codes.spice

* supply ramps in 10 us, the reference and the input are there from the start
vdd vdd 0 pwl(0 0 10u {vdd})
vbench bench 0 {vdd}
iref bench iref 1u
vxo2 xo2 0 pwl(0 0 10u {vdd*xo2_bit})
vxo1 xo1 0 pwl(0 0 10u {vdd*xo1_bit})
vxo0 xo0 0 pwl(0 0 10u {vdd*xo0_bit})
vmid mid 0 {vdd/2}
rload out mid 20k
cload out 0 20p

vin src 0 {vdd/2}
rsrc src inp 1k
xdut vdd 0 inp out out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 toddle_rail

.options method=gear reltol=1e-4
.control
save v(out) v(inp)
tran 0.1u 100u uic
let error = abs(v(out)-v(inp))
meas tran last_out when error=0.01 cross=last
meas tran final_error_v max error from=90u to=100u
let final_error_mv = final_error_v*1000
let settle_us = (last_out - 10u)*1e6
if settle_us < 0
  let settle_us = 0
end

* still outside 10 mv at the end: not settled within the record
if final_error_v > 0.01
  let settle_us = 1000
end
echo "settle_us = $&settle_us"
echo "final_error_mv = $&final_error_mv"
.endc
.end
