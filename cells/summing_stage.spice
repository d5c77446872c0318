.subckt summing_stage vdd vss fp fn gp gn nb nbc pb pbc stackp stackn s sb x xb

* folding sources
* They run at a quarter of the unit's density from a local gate, so they stay saturated 0.18 V
* below vdd and the direct pair keeps its drain voltage at vcm = vdd at fast_hot.
xsource_bias_casc source_gate nbc source_bias_mid vss sg13_hv_nmos w=4u l=1u
xsource_bias source_bias_mid nb vss vss sg13_hv_nmos w=4u l=4u
xsource_diode source_gate source_gate vdd vdd sg13_hv_pmos w=16u l=4u ng=4
xsource_p fp source_gate vdd vdd sg13_hv_pmos w=192u l=4u ng=48    ; 12 uA, half tail plus 7 uA
xsource_n fn source_gate vdd vdd sg13_hv_pmos w=192u l=4u ng=48

* output chopper
* The phases go in as xb, x, sb, s, so these switches overlap through the clock's non-overlap gap
* where the input chopper breaks. Break-before-make here left fp, fn and the cascode sources
* floating on their branch currents for the gap, which cost about 17 uV of chopped offset at tt.
* fp and fn sit near vdd, so the pmos pass them alone and the nmos are minimum size.
xchop_out vdd vss fp fn cascode_source_p cascode_source_n xb x sb s chopper wn=0.3u wp=40u ngp=4

* folding cascodes
* They sit outside the output chopper, which hands a cascode's threshold error to fp and fn in turn,
* so they need 200 um^2. W/L goes from 7 to 10 because the longer channel raises vth by about
* 30 mV, and at w/l 7 fp fell to vdd - 0.15 V, below the folding sources' vdsat at fast_hot.
xcascode_p gp pbc cascode_source_p vdd sg13_hv_pmos w=44.8u l=4.5u ng=7    ; fp at vdd - 0.22 V
xcascode_n top pbc cascode_source_n vdd sg13_hv_pmos w=44.8u l=4.5u ng=7

* floating source in the mirror input branch
xfloat_p top stackp bottom vdd sg13_hv_pmos w=14u l=2u ng=7    ; copies the class-AB control pair
xfloat_n float_drain stackn bottom vss sg13_hv_nmos w=14u l=2u ng=7
xfloat_cascode top pb float_drain vss sg13_hv_nmos w=14u l=1u ng=7

* wide-swing cascode mirror
xmirror_in in_drain bottom vss vss sg13_hv_nmos w=28u l=4u ng=7    ; 7 uA, unit density
xmirror_out out_drain bottom vss vss sg13_hv_nmos w=28u l=4u ng=7
xmirror_cascode_in bottom nbc in_source vss sg13_hv_nmos w=28u l=1u ng=7
xmirror_cascode_out gn nbc out_source vss sg13_hv_nmos w=28u l=1u ng=7

* mirror chopper
* Both gates stay on bottom, so swapping the drains swaps which device is the diode. Phases go in
* as for the output chopper, and only the nmos switches conduct near vss.
xchop_mirror vdd vss in_drain out_drain in_source out_source xb x sb s chopper wn=10u wp=0.3u ngp=1
.ends summing_stage
