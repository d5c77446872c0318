.subckt summing_stage vdd vss fp fn gp gn nb nbc pb pbc stackp stackn

* folding sources
xsource_p fp pb vdd vdd sg13_hv_pmos w=48u l=4u ng=12    ; 12 uA, half tail plus 7 uA margin
xsource_n fn pb vdd vdd sg13_hv_pmos w=48u l=4u ng=12

* folding cascodes
xcascode_p gp pbc fp vdd sg13_hv_pmos w=14u l=1u ng=7    ; 7 uA at balance
xcascode_n top pbc fn vdd sg13_hv_pmos w=14u l=1u ng=7

* floating source in the mirror input branch
* It copies the class-AB control pair, cascode included, and shares its gate
* stacks, so the two folding cascodes see similar drains over supply.
xfloat_p top stackp bottom vdd sg13_hv_pmos w=14u l=2u ng=7
xfloat_n float_drain stackn bottom vss sg13_hv_nmos w=14u l=2u ng=7
xfloat_cascode top pb float_drain vss sg13_hv_nmos w=14u l=1u ng=7

* wide-swing cascode mirror
xmirror_in in_drain bottom vss vss sg13_hv_nmos w=28u l=4u ng=7    ; 7 uA, unit density
xmirror_out out_drain bottom vss vss sg13_hv_nmos w=28u l=4u ng=7
xmirror_cascode_in bottom nbc in_drain vss sg13_hv_nmos w=28u l=1u ng=7
xmirror_cascode_out gn nbc out_drain vss sg13_hv_nmos w=28u l=1u ng=7

.ends summing_stage
