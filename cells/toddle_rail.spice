.subckt toddle_rail vdd vss inp inn out iref xo2 xo1 xo0 td4 td3 td2 td1 td0 ts4 ts3 ts2 ts1 ts0 pd chop clk

xbias vdd vss iref xo2 xo1 xo0 pd nb nbc pb pbc vxo bias
xclock vdd vss clk chop pd s sb x xb chop_clock
xchop_in vdd vss inp inn chopped_p chopped_n s sb x xb input_chopper
xinput vdd vss chopped_p chopped_n fp fn nb nbc pb pbc vxo td4 td3 td2 td1 td0 ts4 ts3 ts2 ts1 ts0 input_stage
xsumming vdd vss fp fn gp gn nb nbc pb pbc stackp stackn s sb x xb summing_stage
xoutput vdd vss gp gn out nb pb stackp stackn pd output_stage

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
cwire_chopped_p chopped_p vss 20f
cwire_chopped_n chopped_n vss 20f
cwire_s s vss 40f
cwire_sb sb vss 40f
cwire_x x vss 40f
cwire_xb xb vss 40f
.ends
