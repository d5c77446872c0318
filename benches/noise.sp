toddle-rail input noise over common mode
.include fixture.spice

* twelve common-mode points, 0.1 v inside each rail
.param level=0.1
vin inp 0 dc {level} ac 1
xdut vdd 0 inp out out iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 0 0 0 toddle_rail

* the sparse solver, because klu gives wrong .noise results
.options sparse method=gear reltol=1e-4
.control

* levels are set as numbers, since alterparam fails on expressions beside signoff's parameters
let supply = 0
let target = 0
op
let supply = v(vdd)
setplot const
let worst = 0
let worst_level = 0
let worst_point = 0
let level_now = 0
let density_nv = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10 11
  let target = 0.1 + $index*(supply - 0.2)/11
  alterparam level=$&target
  reset
  op
  let level_now = v(inp)
  noise v(out) vin dec 1 10k 100k
  setplot previous
  let density_nv = inoise_spectrum[0]*1e9
  echo "vn_point_{$index}_nv = $&density_nv"
  if density_nv > worst
    let worst = density_nv
    let worst_level = level_now
    let worst_point = $index
  end
  destroy all

  * the whole spectrum with each device's part, for the chopped estimate
  noise v(out) vin dec 10 0.1 1meg 1
  setplot previous
  write noise_point_{$index}.raw all
  destroy all
end
echo "vn_10k_nv = $&worst"
echo "vn_worst_cm_v = $&worst_level"

* contributors at the worst point for the post script, and the curve for the datasheet
let pick = worst_point
let target = 0.1 + pick*(supply - 0.2)/11
alterparam level=$&target
reset
noise v(out) vin dec 20 0.1 1meg 1
setplot previous
write noise_worst.raw all
.endc
.end
