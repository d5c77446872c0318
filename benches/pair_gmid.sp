pair device gm/id against source voltage and drain current

* one pair device isolated (body on its source) and one with its body at vss,
* gates swept from the common source, drains 0.5 v above it
vsupply rail 0 {vdd}
rsupply rail 0 1meg
vsource source 0 0
vgate gate source 0.5
vdrain_isolated drain_isolated source 0.5
vdrain_grounded drain_grounded source 0.5
xisolated drain_isolated gate source source sg13_hv_nmos w=600u l=0.6u ng=60
xgrounded drain_grounded gate source 0 sg13_hv_nmos w=600u l=0.6u ng=60

.control
let isolated_low = 1e6
let isolated_high = 0
let grounded_low = 1e6
let grounded_high = 0
let gmid_isolated_now = 0
let gmid_grounded_now = 0
let supply = 0
let level = 0
op
let supply = v(rail)
setplot const

* common source from vss to vdd - 0.8 v, the range the pairs' sources reach, at 5 ua
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let level = $step*(supply - 0.8)/10
  alter vsource dc = $&level
  dc vgate 0.1 1.3 0.002
  let current_isolated = abs(i(vdrain_isolated))
  let current_grounded = abs(i(vdrain_grounded))
  let slope_isolated = deriv(ln(current_isolated))
  let slope_grounded = deriv(ln(current_grounded))
  meas dc at_isolated find slope_isolated when current_isolated=5u
  meas dc at_grounded find slope_grounded when current_grounded=5u
  let gmid_isolated_now = at_isolated
  let gmid_grounded_now = at_grounded
  setplot const
  echo "gmid_isolated_step_{$step}_per_v = $&gmid_isolated_now"
  echo "gmid_grounded_step_{$step}_per_v = $&gmid_grounded_now"
  if gmid_isolated_now < isolated_low
    let isolated_low = gmid_isolated_now
  end
  if gmid_isolated_now > isolated_high
    let isolated_high = gmid_isolated_now
  end
  if gmid_grounded_now < grounded_low
    let grounded_low = gmid_grounded_now
  end
  if gmid_grounded_now > grounded_high
    let grounded_high = gmid_grounded_now
  end
end

* spread as half the range over its centre
let gmid_spread_iso_pct = 100*(isolated_high - isolated_low)/(isolated_high + isolated_low)
let gmid_spread_vss_pct = 100*(grounded_high - grounded_low)/(grounded_high + grounded_low)
echo "gmid_spread_iso_pct = $&gmid_spread_iso_pct"
echo "gmid_spread_vss_pct = $&gmid_spread_vss_pct"

* drain current 1, 2.5, 5 and 10 ua, isolated, source at vss
alter vsource dc = 0
dc vgate 0.1 1.3 0.002
let current = abs(i(vdrain_isolated))
let slope = deriv(ln(current))
meas dc at_1u find slope when current=1u
meas dc at_2u5 find slope when current=2.5u
meas dc at_5u find slope when current=5u
meas dc at_10u find slope when current=10u
let picks = vector(4)
let picks[0] = at_1u
let picks[1] = at_2u5
let picks[2] = at_5u
let picks[3] = at_10u
let gmid_slope_current_pct = 100*(vecmax(picks) - vecmin(picks))/(vecmax(picks) + vecmin(picks))
let gmid_1u = at_1u
let gmid_10u = at_10u
echo "gmid_slope_current_pct = $&gmid_slope_current_pct"
echo "gmid_1u_per_v = $&gmid_1u"
echo "gmid_10u_per_v = $&gmid_10u"
.endc
.end
