toddle-rail small-step overshoot at three input levels
.include fixture.spice

* positions 0 to 2: 0.5 v, mid-supply and vdd - 0.5 v
.param level=0.5
vin src 0 pwl(0 {level} 20u {level} 20.05u {level+0.1} 60u {level+0.1} 60.05u {level})
rsrc src inp 1k
xdut vdd 0 inp out out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 0 0 0 toddle_rail

.options method=gear reltol=1e-4
.control
save v(out) v(vdd)

* levels are set as numbers, since alterparam fails on expressions beside signoff's parameters
let supply = 0
let target = 0
op
let supply = v(vdd)
setplot const
let worst = 0
foreach position 0 1 2
  if $position = 1
    let target = supply/2
    alterparam level=$&target
  end
  if $position = 2
    let target = supply - 0.5
    alterparam level=$&target
  end
  reset
  tran 20n 100u 0 50n
  meas tran low find v(out) at=19u
  meas tran high find v(out) at=59u
  meas tran peak_up max v(out) from=20u to=59u
  meas tran peak_down min v(out) from=60u to=99u
  let rise = (peak_up - high)/(high - low)*100
  let fall = (low - peak_down)/(high - low)*100
  echo "overshoot_rise_{$position}_pct = $&rise"
  echo "overshoot_fall_{$position}_pct = $&fall"
  if rise > worst
    let worst = rise
  end
  if fall > worst
    let worst = fall
  end
end
echo "overshoot_pct = $&worst"
.endc
.end
