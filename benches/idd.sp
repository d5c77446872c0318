toddle-rail supply current
.include fixture.spice

vin src 0 {vdd/2}
rsrc src inp 1k
xdut vdd 0 inp out out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 0 0 0 toddle_rail

.options method=gear reltol=1e-4
.control
tran 0.1u 30u
meas tran idd_avg avg i(vdd) from=20u to=30u
let idd_ua = abs(idd_avg)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
