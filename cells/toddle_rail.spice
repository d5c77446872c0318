.subckt toddle_rail vdd vss inp inn out iref xo2 xo1 xo0 td4 td3 td2 td1 td0 ts4 ts3 ts2 ts1 ts0

xbias vdd vss iref xo2 xo1 xo0 nb nbc pb pbc vxo bias
xinput vdd vss inp inn fp fn nb nbc pb pbc vxo td4 td3 td2 td1 td0 ts4 ts3 ts2 ts1 ts0 input_stage
xsumming vdd vss fp fn gp gn nb nbc pb pbc stackp stackn summing_stage
xoutput vdd vss gp gn out nb pb stackp stackn output_stage

* wire load estimates between the blocks
cwire_fp fp vss 40f
cwire_fn fn vss 40f
cwire_gp gp vss 30f
cwire_gn gn vss 30f
cwire_out out vss 60f
cwire_nb nb vss 50f
cwire_nbc nbc vss 50f
cwire_pb pb vss 50f
cwire_pbc pbc vss 50f
cwire_vxo vxo vss 20f
.ends
