toddle-rail chopping clock
.param clk_period=25u clk_high=11.25u pd_at=1
vdd vdd 0 {vdd}

* pins through 1 kohm into a pad's 1 pf
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {clk_high-5n} {clk_period})
rclk clk_src clk 1k
cpad_clk clk 0 1p
vchop chop_src 0 pwl(0 0 5u 0 5.005u {vdd})
rchop chop_src chop 1k
cpad_chop chop 0 1p
vpd pd_src 0 pwl(0 0 {pd_at} 0 {pd_at+5n} {vdd})
rpd pd_src pd 1k
cpad_pd pd 0 1p

xclock vdd 0 clk chop pd s sb x xb chop_clock
cs s 0 150f
csb sb 0 150f
cx x 0 150f
cxb xb 0 150f

* trtol=1, because at the default of 7 ngspice stopped on 'timestep too small' in a clk edge at tt
.options method=gear reltol=1e-4 trtol=1
.control
save v(vdd) v(s) v(sb) v(x) v(xb) i(vdd)

* chopped at 40 kHz with 45 % high time, chop rising at 5 us
tran 1n 310u 0 5n
let supply = v(vdd)[0]
let low = 0.1*supply
let high = 0.9*supply
let mid = 0.5*supply

* the four gaps over five chopping periods, from the second x phase on
let worst = 1
let worst_cross = 1
foreach k 2 3 4 5 6
  meas tran s_fall when v(s)=$&low fall=$k
  meas tran x_rise when v(x)=$&low rise=$k
  meas tran x_fall when v(x)=$&low fall=$k
  meas tran s_rise when v(s)=$&low rise=$k
  meas tran sb_rise when v(sb)=$&high rise=$k
  meas tran xb_fall when v(xb)=$&high fall=$k
  meas tran xb_rise when v(xb)=$&high rise=$k
  meas tran sb_fall when v(sb)=$&high fall=$k
  let gaps = vector(4)
  let gaps[0] = x_rise - s_fall
  let gaps[1] = s_rise - x_fall
  let gaps[2] = xb_fall - sb_rise
  let gaps[3] = sb_fall - xb_rise

  * an nmos of one phase against the pmos of the other
  let cross = vector(4)
  let cross[0] = x_rise - sb_rise
  let cross[1] = xb_fall - s_fall
  let cross[2] = s_rise - xb_rise
  let cross[3] = sb_fall - x_fall
  if vecmin(gaps) < worst
    let worst = vecmin(gaps)
  end
  if vecmin(cross) < worst_cross
    let worst_cross = vecmin(cross)
  end
end
let nonoverlap_ns = worst*1e9
let nonoverlap_cross_ns = worst_cross*1e9
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_cross_ns = $&nonoverlap_cross_ns"

* high times at half supply over four chopping periods
let s_high = 0
let x_high = 0
foreach k 2 3 4 5
  let next = $k + 1
  meas tran t_rise when v(s)=$&mid rise=$k
  meas tran t_fall when v(s)=$&mid fall=$&next
  let s_high = s_high + (t_fall - t_rise)/4
  meas tran t_rise when v(x)=$&mid rise=$k
  meas tran t_fall when v(x)=$&mid fall=$k
  let x_high = x_high + (t_fall - t_rise)/4
end
meas tran period_start when v(s)=$&mid rise=2
meas tran period_end when v(s)=$&mid rise=6
let period = (period_end - period_start)/4
let phase_duty_error_pct = abs(s_high - x_high)/period*100
echo "phase_duty_error_pct = $&phase_duty_error_pct"

* slowest 10 % to 90 % edge of the four lines
let slowest = 0
foreach line s sb x xb
  meas tran edge_start when v($line)=$&low rise=3
  meas tran edge_end when v($line)=$&high rise=3
  if edge_end - edge_start > slowest
    let slowest = edge_end - edge_start
  end
  meas tran edge_start when v($line)=$&high fall=3
  meas tran edge_end when v($line)=$&low fall=3
  if edge_end - edge_start > slowest
    let slowest = edge_end - edge_start
  end
end
let edge_ns = slowest*1e9
echo "edge_ns = $&edge_ns"

* held before chop rises
meas tran pre_s min v(s) from=1u to=5u
meas tran pre_sb max v(sb) from=1u to=5u
meas tran pre_x max v(x) from=1u to=5u
meas tran pre_xb min v(xb) from=1u to=5u
* kept as a shell variable, since reset starts a new plot
set held = 0
if (pre_s > high) & (pre_xb > high) & (pre_sb < low) & (pre_x < low)
  set held = 1
end

* power-down at 60 us with chop high and clk still running at 100 kHz
alterparam clk_period=10u
alterparam clk_high=4.5u
alterparam pd_at=60u
reset
save v(vdd) v(s) v(sb) v(x) v(xb) i(vdd)
tran 1n 330u 0 5n
let supply = v(vdd)[0]
let low = 0.1*supply
let high = 0.9*supply

* mean over 20 periods of clk
meas tran pd_current avg i(vdd) from=130u to=330u
let pd_clock_na = abs(pd_current)*1e9
echo "pd_clock_na = $&pd_clock_na"

meas tran pd_s min v(s) from=70u to=330u
meas tran pd_sb max v(sb) from=70u to=330u
meas tran pd_x max v(x) from=70u to=330u
meas tran pd_xb min v(xb) from=70u to=330u
let stop_ok = 0
if ($held = 1) & (pd_s > high) & (pd_xb > high) & (pd_sb < low) & (pd_x < low)
  let stop_ok = 1
end
echo "stop_ok = $&stop_ok"
.endc
.end
