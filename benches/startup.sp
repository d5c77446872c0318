toddle-rail start-up with the supply ramp
.include ../cells/toddle_rail.spice
.include ../cells/trim_codes.spice

* cases 0 to 2 ramp in 1 us with the input at 0.2 v, mid-supply and vdd - 0.2 v; case 3 ramps in 10 us
* and case 4 in 1 ms, as a wearable's regulator can, both at mid-supply
.param ramp=1u level=0.2
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsupply supply 0 {vdd}

* the bench reference ramps with the supply, so iref is not there before the supply is
vbench bench 0 pwl(0 0 {ramp} {vdd})
iref bench iref pwl(0 0 {ramp} 1u)

vxo2 xo2 0 pwl(0 0 {ramp} {vdd*xo2_bit})
vxo1 xo1 0 pwl(0 0 {ramp} {vdd*xo1_bit})
vxo0 xo0 0 pwl(0 0 {ramp} {vdd*xo0_bit})
vmid mid 0 pwl(0 0 {ramp} {vdd/2})
rload out mid 20k
cload out 0 20p

* the sensor's output ramps with the supply to its level
vin src 0 pwl(0 0 {ramp} {level})
rsrc src inp 1k

* pads on the driven pins
cpad_iref iref 0 1p
cpad_inp inp 0 1p
xdut vdd 0 inp out out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 0 0 0 toddle_rail

.options method=gear reltol=1e-4
.control

* levels are set as numbers, since alterparam fails on expressions beside signoff's parameters
let full = 0
let worst = 0
let ramp_now = 1e-6
let target = 0
op
let full = v(supply)
setplot const
foreach case 0 1 2 3 4
  let ramp_now = 1e-6
  let target = 0.2
  if $case = 1
    let target = full/2
  end
  if $case = 2
    let target = full - 0.2
  end
  if $case = 3
    let ramp_now = 10e-6
    let target = full/2
  end
  if $case = 4
    let ramp_now = 1e-3
    let target = full/2
  end
  let stop = ramp_now + 100e-6
  let window = stop - 10e-6
  alterparam ramp=$&ramp_now
  alterparam level=$&target
  reset
  save v(out) v(inp)

  * a 20 ns step limit carries the well boxes' diode model through the fast ramps at sf, 3.0 V,
  * -20 C; the slow ramp starts from the operating point at zero supply, as the datasheet asks of a
  * user's deck
  if $case = 4
    tran 0.05u $&stop 0 0.2u
  else
    tran 0.05u $&stop 0 0.02u uic
  end
  let error = abs(v(out)-v(inp))
  meas tran peak_error_v max error
  meas tran final_error_v max error from=$&window to=$&stop

  * the load's mid-supply ramps with the input, so on the slow ramp out can stay within 10 mV
  * throughout, and then there is no crossing to find
  let settle = 0
  if peak_error_v > 0.01
    meas tran last_out when error=0.01 cross=last
    let settle = (last_out - ramp_now)*1e6
  end
  if settle < 0
    let settle = 0
  end

  * still outside 10 mv at the end: not settled within the record
  if final_error_v > 0.01
    let settle = 1000
  end
  let final_mv = final_error_v*1000
  echo "settle_{$case}_us = $&settle"
  echo "final_error_{$case}_mv = $&final_mv"
  if settle > worst
    let worst = settle
  end
  destroy all
end
echo "settle_us = $&worst"
.endc
.end
