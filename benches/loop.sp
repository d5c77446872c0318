toddle-rail follower loop gain at four input levels
.include fixture.spice

* positions 0 to 3: 0.5 v, handover centre, mid-supply, vdd - 0.5 v
.param level=0.5
vin src 0 {level}
rsrc src inp 1k
xdut vdd 0 inp fb out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 0 0 0 toddle_rail

* series voltage injection at the output, where the gate on fb is the far higher impedance;
* an inductor break was dropped because it leaves the transient op fallback unsettled
vinject fb out dc 0 ac 1

.options method=gear reltol=1e-4
.control
save v(out) v(fb) v(vdd)

* levels are set as numbers, since alterparam fails on expressions beside signoff's parameters
let supply = 0
let target = 0
op
let supply = v(vdd)
setplot const
let ugb_low = 1e12
let pm_low = 360
let aol_low = 1000
foreach position 0 1 2 3
  if $position = 1
    let target = 1.1
    alterparam level=$&target
  end
  if $position = 2
    let target = supply/2
    alterparam level=$&target
  end
  if $position = 3
    let target = supply - 0.5
    alterparam level=$&target
  end
  reset
  ac dec 40 1 100meg
  let gain = -v(out)/v(fb)
  let gain_db = db(gain)
  let phase_deg = cph(gain)*180/pi
  wrdata loop_{$position}.txt gain_db phase_deg
  meas ac aol find gain_db at=1
  meas ac ugb when gain_db=0 fall=1
  meas ac phase_at_ugb find phase_deg when gain_db=0 fall=1
  let ugb_mhz = ugb/1e6
  let pm = 180 + phase_at_ugb
  echo "ugb_{$position}_mhz = $&ugb_mhz"
  echo "pm_{$position}_deg = $&pm"
  echo "aol_{$position}_db = $&aol"
  if ugb_mhz < ugb_low
    let ugb_low = ugb_mhz
  end
  if pm < pm_low
    let pm_low = pm
  end
  if aol < aol_low
    let aol_low = aol
  end
end
echo "ugb_mhz = $&ugb_low"
echo "pm_deg = $&pm_low"
echo "aol_db = $&aol_low"
.endc
.end
