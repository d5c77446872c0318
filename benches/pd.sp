toddle-rail power-down supply current and output leakage
.include ../cells/toddle_rail.spice
.include ../cells/trim_codes.spice

vdd vdd 0 {vdd}
vxo2 xo2 0 {vdd*xo2_bit}
vxo1 xo1 0 {vdd*xo1_bit}
vxo0 xo0 0 {vdd*xo0_bit}

* host reference: a mirror from the bench supply, so its output rises to that supply once iref opens
vbench bench 0 {vdd}
ihost host_gate 0 1u
xhost_diode host_gate host_gate bench bench sg13_hv_pmos w=4u l=4u
xhost_out iref host_gate bench bench sg13_hv_pmos w=4u l=4u

* chop rises at 1 us and clk starts at 2 us, so the operating point is the stopped clock's; pd
* rises at 5 us, or stands high from the start in the leakage cases
.param pd_start=0
vpd pd_drive 0 pwl(0 {pd_start} 5u {pd_start} 5.005u {vdd})
rpd pd_drive pd 1k
vchop chop_drive 0 pwl(0 0 1u 0 1.005u {vdd})
rchop chop_drive chop 1k
vclk clk_drive 0 pulse(0 {vdd} 2u 5n 5n 4.995u 10u)
rclk clk_drive clk 1k

* pads on the driven pins
cpad_iref iref 0 1p
cpad_pd pd 0 1p
cpad_chop chop 0 1p
cpad_clk clk 0 1p
cpad_inp inp 0 1p

* step limit near each clk edge, as in the chopped follower: a corner every 10 ns from 20 ns before
* each edge to 100 ns after it, on a source that reaches no node of the circuit
.include pd_marks.spice

* follower with its load; the meter takes the current into the output pin alone
vin src 0 {vdd/2}
rsrc src inp 1k
vmid mid 0 {vdd/2}
rload out mid 20k
cload out 0 20p
vmeter out pin 0
xdut vdd 0 inp out pin iref xo2 xo1 xo0 0 0 0 0 0 0 0 0 0 0 pd chop clk toddle_rail

* out is forced only in the leakage cases; the first two run in power-down from the start, and the
* third enters it from operation at 5 us and pulls out to vdd - 0.3 v through 1 kohm from 20 us, so
* a gate that power-down leaves charged shows as leakage
.param entry=0
vforce force 0 0
rforce force out 1e15
bentry out 0 i = {entry} * (v(out) - ({vdd} - 0.3)) * 1e-3 * min(max((time - 20u)/1u, 0), 1)

.options method=gear reltol=1e-4
.control
save v(vdd) i(vdd) i(vmeter) v(pd) v(out)
let supply = 0
op
let supply = v(vdd)
setplot const

* supply current over 10 clk periods, 100 us after entry
tran 20n 205u 0 200n
meas tran pd_mean avg i(vdd) from=105u to=205u
meas tran pd_early avg i(vdd) from=55u to=105u
let pd_current_na = abs(pd_mean)*1e9
let pd_early_na = abs(pd_early)*1e9
echo "pd_current_na = $&pd_current_na"
echo "pd_current_early_na = $&pd_early_na"
destroy all

* output leakage with out forced near each rail, in power-down from the operating point on
let worst = 0
alterparam pd_start=$&supply
foreach position 0 1
  let target = 0.3
  if $position = 1
    let target = supply - 0.3
  end
  reset
  alter vforce dc = $&target
  alter rforce = 1m
  tran 20n 205u 0 200n
  meas tran leak_mean avg i(vmeter) from=105u to=205u
  let leak_na = abs(leak_mean)*1e9
  echo "pd_leakage_{$position}_na = $&leak_na"
  if leak_na > worst
    let worst = leak_na
  end
  destroy all
end

* entered from operation
alterparam pd_start=0
alterparam entry=1
reset
alter vforce dc = 0
alter rforce = 1e15
tran 20n 205u 0 200n
meas tran leak_mean avg i(vmeter) from=105u to=205u
let leak_na = abs(leak_mean)*1e9
echo "pd_leakage_2_na = $&leak_na"
if leak_na > worst
  let worst = leak_na
end
echo "pd_leakage_na = $&worst"
.endc
.end
