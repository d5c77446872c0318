.include chopper.spice

.subckt summing_stage vdd vss fp fn gp gn nb nbc pb pbc stackp stackn s sb x xb

* folding sources
* They run at a quarter of the unit's density from a local gate, so they stay saturated 0.18 V
* below vdd and the direct pair keeps its drain voltage at vcm = vdd at fast_hot.
xsource_bias_casc source_gate nbc source_bias_mid vss sg13_hv_nmos w=4u l=1u
xsource_bias source_bias_mid nb vss vss sg13_hv_nmos w=4u l=4u
xsource_diode source_gate source_gate vdd vdd sg13_hv_pmos w=16u l=4u ng=4
xsource_p fp source_gate vdd vdd sg13_hv_pmos w=192u l=4u ng=24    ; 12 uA, half tail plus 7 uA
xsource_n fn source_gate vdd vdd sg13_hv_pmos w=192u l=4u ng=24    ; 8 um fingers, one row with xsource_p

* output chopper
* The phases go in as xb, x, sb, s, so these switches overlap through the clock's non-overlap gap
* where the input chopper breaks. Break-before-make here left fp, fn and the cascode sources
* floating on their branch currents for the gap, which cost about 17 uV of chopped offset at tt.
* fp and fn sit near vdd, so the pmos pass them alone and the nmos are minimum size. At 40 um the
* pmos charge moved fp and fn by about 170 mV at each edge, which the direct pair's gate-drain
* capacitance carried to the input pin, so they are 20 um.
xchop_out vdd vss fp fn cascode_source_p cascode_source_n xb x sb s chopper wn=0.3u wp=20u ngp=2

* folding cascodes
* They sit outside the output chopper, which hands a cascode's threshold error to fp and fn in turn,
* and their flicker noise reaches the input through the conductance at fp and fn, which the direct
* pair and the idle shifted pair raise near vdd. At W/L 10 on pbc a larger area took phase margin at
* fast_hot from 67 to 54 deg, because gm stays at 48 uS while the gate capacitance grows, so they run
* at W/L 40 from a gate of their own. Their threshold difference moves the chopped offset by about
* 12 uV per mV, the largest part of its spread over mismatch. At 759 um^2 the drawn stage's loop
* operating point at vdd - 0.5 V failed every stepping method at fast_hot, so they stay at 605 um^2.
xcascode_p gp cascode_gate cascode_source_p vdd sg13_hv_pmos w=155u l=3.9u ng=24    ; 3.2 uV of spread
xcascode_n top cascode_gate cascode_source_n vdd sg13_hv_pmos w=155u l=3.9u ng=24

* cascode gate
* A diode at the cascodes' density from vdd, then one rppd drop, so fp and fn stay that drop below
* vdd at every corner, where pbc held them before. The rppd sits below the diode because a diode fed
* through the rppd alone lost its dc path during gmin stepping, as nb once did, and the follower's
* operating point at vdd - 0.5 V failed at fast_hot.
xcascode_diode cascode_top cascode_top vdd vdd sg13_hv_pmos w=25.6u l=3.9u ng=4
xcascode_drop cascode_top cascode_gate vss rppd w=0.5u l=620u    ; fp 0.19 V to 0.23 V below vdd
xcascode_bias_casc cascode_gate nbc cascode_bias_mid vss sg13_hv_nmos w=4u l=1u
xcascode_bias cascode_bias_mid nb vss vss sg13_hv_nmos w=4u l=4u
xcascode_bypass cascode_gate vdd cap_cmim w=25.8u l=25.8u    ; 1.0 pF, as on pbc

* floating source in the mirror input branch
xfloat_p top stackp bottom vdd sg13_hv_pmos w=14u l=2u ng=7    ; copies the class-AB control pair
xfloat_n float_drain stackn bottom vss sg13_hv_nmos w=14u l=2u ng=7
xfloat_cascode top pb float_drain vss sg13_hv_nmos w=14u l=1u ng=7

* wide-swing cascode mirror
* The cascodes sit outside the mirror chopper, so their threshold difference reaches the chopped
* offset through the mirror's output conductance, about 4 uV per mV. At 112 um^2 that was about
* 3.8 uV of its spread, so they have 576 um^2 at the same W/L.
xmirror_in in_drain bottom vss vss sg13_hv_nmos w=28u l=4u ng=8    ; 7 uA, unit density
xmirror_out out_drain bottom vss vss sg13_hv_nmos w=28u l=4u ng=8    ; 8 fingers for a common centroid
xmirror_cascode_in bottom nbc in_source vss sg13_hv_nmos w=128u l=4.5u ng=16
xmirror_cascode_out gn nbc out_source vss sg13_hv_nmos w=128u l=4.5u ng=16

* mirror chopper
* Both gates stay on bottom, so swapping the drains swaps which device is the diode. Phases go in
* as for the output chopper, and only the nmos switches conduct near vss.
xchop_mirror vdd vss in_drain out_drain in_source out_source xb x sb s chopper wn=10u wp=0.3u ngp=1
.ends summing_stage
