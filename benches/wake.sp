toddle-rail wake-up from power-down at three input levels
.include ../cells/toddle_rail.spice
.include ../cells/trim_codes.spice

* cases 0 to 2: input at 0.2 v, mid-supply and vdd - 0.2 v
.param level=0.2
vdd vdd 0 {vdd}
vxo2 xo2 0 {vdd*xo2_bit}
vxo1 xo1 0 {vdd*xo1_bit}
vxo0 xo0 0 {vdd*xo0_bit}

* host reference: a mirror from the bench supply, so its output rises to that supply while iref is open
vbench bench 0 {vdd}
ihost host_gate 0 1u
xhost_diode host_gate host_gate bench bench sg13_hv_pmos w=4u l=4u
xhost_out iref host_gate bench bench sg13_hv_pmos w=4u l=4u

* the operating point is the settled power-down, and pd falls at 20 us
vpd pd_drive 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
rpd pd_drive pd 1k

vin src 0 {level}
rsrc src inp 1k
vmid mid 0 {vdd/2}
rload out mid 20k
cload out 0 20p
xdut vdd 0 inp out out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 pd 0 0 toddle_rail

* pads on the driven pins
cpad_iref iref 0 1p
cpad_pd pd 0 1p
cpad_inp inp 0 1p

.options method=gear reltol=1e-4
.control
save v(out) v(inp) v(vdd)

* levels are set as numbers, since alterparam fails on expressions beside signoff's parameters
let target = 0
let supply = @vdd[dc]
let worst = 0
foreach case 0 1 2
  if $case = 1
    let target = supply/2
    alterparam level=$&target
  end
  if $case = 2
    let target = supply - 0.2
    alterparam level=$&target
  end
  reset

  * The transient's own operating point in power-down fails at fast_hot, where the off amplifier's
  * nodes sit on leakage. A plain op first leaves its solution as the transient's starting guess.
  op
  tran 20n 120u 0 20n

  * the last time outside 10 mv of the final value, and 0 if the output never left that band
  meas tran final find v(out) at=120u
  meas tran final_input find v(inp) at=120u
  let error = abs(v(out) - final)
  let outside = (error gt 0.01) * (time gt 20u)
  let last = vecmax(outside * time)
  let wake = (last - 20e-6)*1e6
  if wake < 0
    let wake = 0
  end
  let final_mv = abs(final - final_input)*1000
  echo "wake_{$case}_us = $&wake"
  echo "final_error_{$case}_mv = $&final_mv"
  if wake > worst
    let worst = wake
  end
  destroy all
end
echo "wake_us = $&worst"
.endc
.end
