pair device gm/id against source voltage and drain current

* each device sits in a loop that holds its drain at vdd - 0.3 v while an ideal source sets its current;
* gm/id comes from the gate step between copies run at 0.5 % below and above the nominal current
vdd vdd 0 {vdd}
vdrain drain_set 0 {vdd-0.3}
vsource source 0 0
iset vdd set_mid 5u
vset set_mid set_sense 0

* isolated, body on the source
flow_iso vdd d_low_iso vset {1/1.005}
xlow_iso d_low_iso g_low_iso source source sg13_hv_nmos w=600u l=0.6u ng=60
elow_iso g_low_iso 0 d_low_iso drain_set 1e4
fhigh_iso vdd d_high_iso vset 1.005
xhigh_iso d_high_iso g_high_iso source source sg13_hv_nmos w=600u l=0.6u ng=60
ehigh_iso g_high_iso 0 d_high_iso drain_set 1e4

* body at vss
flow_vss vdd d_low_vss vset {1/1.005}
xlow_vss d_low_vss g_low_vss source 0 sg13_hv_nmos w=600u l=0.6u ng=60
elow_vss g_low_vss 0 d_low_vss drain_set 1e4
fhigh_vss vdd d_high_vss vset 1.005
xhigh_vss d_high_vss g_high_vss source 0 sg13_hv_nmos w=600u l=0.6u ng=60
ehigh_vss g_high_vss 0 d_high_vss drain_set 1e4

rset set_sense 0 1

.control
* source from vss to vdd - 0.5 v at 5 uA
let top = @vdd[dc] - 0.5
dc vsource 0 $&top 0.05
let gmid_iso = ln(1.005*1.005)/(v(g_high_iso)-v(g_low_iso))
let gmid_vss = ln(1.005*1.005)/(v(g_high_vss)-v(g_low_vss))
let mean_iso = mean(gmid_iso)
let mean_vss = mean(gmid_vss)
let gmid_spread_iso_pct = 100*vecmax(abs(gmid_iso-mean_iso))/mean_iso
let gmid_spread_vss_pct = 100*vecmax(abs(gmid_vss-mean_vss))/mean_vss
let gmid_iso_5u = mean_iso
let gmid_vss_low = gmid_vss[0]
let gmid_vss_high = gmid_vss[length(gmid_vss)-1]
echo "gmid_spread_iso_pct = $&gmid_spread_iso_pct"
echo "gmid_spread_vss_pct = $&gmid_spread_vss_pct"
echo "gmid_iso_5u_per_v = $&gmid_iso_5u"
echo "gmid_vss_source_low_per_v = $&gmid_vss_low"
echo "gmid_vss_source_high_per_v = $&gmid_vss_high"

* drain current 1, 2.5, 5 and 10 uA, isolated, source at vss
alter vsource dc = 0
dc iset 1u 10u 0.5u
let gmid_current = ln(1.005*1.005)/(v(g_high_iso)-v(g_low_iso))
let picks = vector(4)
let picks[0] = gmid_current[0]
let picks[1] = gmid_current[3]
let picks[2] = gmid_current[8]
let picks[3] = gmid_current[18]
let mean_current = mean(picks)
let gmid_slope_current_pct = 100*vecmax(abs(picks-mean_current))/mean_current

echo "gmid_slope_current_pct = $&gmid_slope_current_pct"
let gmid_1u = picks[0]
let gmid_10u = picks[3]
echo "gmid_1u_per_v = $&gmid_1u"
echo "gmid_10u_per_v = $&gmid_10u"
.endc
.end
