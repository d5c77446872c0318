.subckt summing_stage vdd vss fp fn gp gn nb nbc pb pbc stackp stackn s sb x xb

* folding sources
* They run at a quarter of the unit's density from a local gate, so they stay saturated 0.18 V
* below vdd and the direct pair keeps its drain voltage at vcm = vdd at fast_hot.
xsource_bias_casc source_gate nbc source_bias_mid vss sg13_hv_nmos w=4u l=1u
xsource_bias source_bias_mid nb vss vss sg13_hv_nmos w=4u l=4u
xsource_diode source_gate source_gate vdd vdd sg13_hv_pmos w=16u l=4u ng=4
xsource_p fp source_gate vdd vdd sg13_hv_pmos w=192u l=4u ng=48    ; 12 uA, half tail plus 7 uA
xsource_n fn source_gate vdd vdd sg13_hv_pmos w=192u l=4u ng=48

* folding cascodes
xcascode_p gp pbc fp vdd sg13_hv_pmos w=7u l=1u ng=7    ; four times the unit density, fp at vdd - 0.21 V
xcascode_n top pbc fn vdd sg13_hv_pmos w=7u l=1u ng=7

* floating source in the mirror input branch
xfloat_p top stackp bottom vdd sg13_hv_pmos w=14u l=2u ng=7    ; copies the class-AB control pair
xfloat_n float_drain stackn bottom vss sg13_hv_nmos w=14u l=2u ng=7
xfloat_cascode top pb float_drain vss sg13_hv_nmos w=14u l=1u ng=7

* wide-swing cascode mirror
xmirror_in in_drain bottom vss vss sg13_hv_nmos w=28u l=4u ng=7    ; 7 uA, unit density
xmirror_out out_drain bottom vss vss sg13_hv_nmos w=28u l=4u ng=7
xmirror_cascode_in bottom nbc in_drain vss sg13_hv_nmos w=28u l=1u ng=7
xmirror_cascode_out gn nbc out_drain vss sg13_hv_nmos w=28u l=1u ng=7
.ends summing_stage
