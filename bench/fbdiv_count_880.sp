fbdiv testbench: divisor sequence with the prescaler at 880 MHz
* ==============================================================================
* fbdiv_count_880.sp  counter periods at the top of the track range
* ==============================================================================

.include ../spice/div2.spice
.include ../spice/fbdiv.spice

* ------------------------------------------------------------------------------
* supplies, clock and reference
* ------------------------------------------------------------------------------

vsup     vdd      0  {vdd}
vfbdiv   vdd_fb   0  {vdd}
vclock   source   0  pulse(0 {vdd} 0 40p 40p 528p 1136p)
vref     ref_src  0  pulse(0 {vdd} 3.3n 50p 50p 9.95n 20n)
vstart   start_src 0 pwl(0 0 4n 0 4.05n {vdd})
xdrvck   ck       source    vdd 0 sg13g2_buf_2
xdrvref  ref      ref_src   vdd 0 sg13g2_buf_2
xdrvst   start    start_src vdd 0 sg13g2_buf_2
xlow     sync     vdd 0 sg13g2_tielo

* ------------------------------------------------------------------------------
* prescaler and counter
* ------------------------------------------------------------------------------

xdiv2    vdd 0 ck ckp ckpb div2
cckpb    ckpb 0 2f
xfbdiv   vdd_fb 0 ckp n3 n2 n1 n0 sync ref reload ckdiv fbdiv
creload  reload 0 10f
cckdiv   ckdiv  0 20f

* ------------------------------------------------------------------------------
* divisor sequence 6 9 7 8
* ------------------------------------------------------------------------------

* A two-bit counter of kit flip-flops steps on the falling ckdiv edge, as the
* loop logic does, and its states decode to 6, 9, 7 and 8.
xckdivb  ckdivb ckdiv vdd 0 sg13g2_inv_1
xstep0   n3 n2 ckdivb n2 start vdd 0 sg13g2_dfrbp_1
xstep1   step1 step1b n2 step1b start vdd 0 sg13g2_dfrbp_1
xbit0    n0 step1 n3 vdd 0 sg13g2_xor2_1
xbit1    n1 n2 vdd 0 sg13g2_buf_1

.control
* The counter runs on ckp, so the step is held to 45 ps, 50 points a ckp period.
tran 45p 103n 0 45p

* ckp period and supply
let half = @vsup[dc]/2
meas tran ckp_a when v(ckp)=$&half rise=10
meas tran ckp_b when v(ckp)=$&half rise=40
let tckp = (ckp_b - ckp_a)/30
meas tran supply_avg avg i(vfbdiv) from=35n to=80n
let fbdiv_power_uw = -supply_avg*@vfbdiv[dc]*1e6

* every reload after start-up
let errors = 0
let checked = 0
let high_min = 100
let high_max = 0
let delay_max = 0
let skew_max = 0
let period_n6 = 0
let period_n7 = 0
let period_n8 = 0
let period_n9 = 0
let rising = (v(reload)[1,length(v(reload))-1] gt half) - (v(reload)[0,length(v(reload))-2] gt half)
let edges = mean(rising gt 0.5)*length(rising)
let edge = 1
while edge < edges
  let following = edge + 1
  meas tran t_rise when v(reload)=$&half rise=$&edge
  meas tran t_next when v(reload)=$&half rise=$&following
  let edge = edge + 1
  if t_rise < 10n
    continue
  end
  let t_early = t_rise - 1.5n
  meas tran t_fall when v(reload)=$&half fall=1 td=$&t_rise
  meas tran t_clock when v(ckp)=$&half rise=1 td=$&t_early
  meas tran t_ckdiv when v(ckdiv)=$&half rise=1 td=$&t_early
  meas tran b3 find v(n3) at=$&t_rise
  meas tran b2 find v(n2) at=$&t_rise
  meas tran b1 find v(n1) at=$&t_rise
  meas tran b0 find v(n0) at=$&t_rise
  let divisor = 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let period = (t_next - t_rise)/tckp
  let high = (t_fall - t_rise)/tckp
  let delay = (t_rise - t_clock)*1e12
  let skew = abs(t_ckdiv - t_rise)*1e12
  let checked = checked + 1
  echo "reload at $&t_rise s: n $&divisor, period $&period, high $&high, delay $&delay ps"
  if abs(period - divisor) > 0.05
    let errors = errors + 1
  end
  if divisor = 6
    let period_n6 = period
  end
  if divisor = 7
    let period_n7 = period
  end
  if divisor = 8
    let period_n8 = period
  end
  if divisor = 9
    let period_n9 = period
  end
  if high < high_min
    let high_min = high
  end
  if high > high_max
    let high_max = high
  end
  if delay > delay_max
    let delay_max = delay
  end
  if skew > skew_max
    let skew_max = skew
  end
end
echo "period_n6 = $&period_n6"
echo "period_n7 = $&period_n7"
echo "period_n8 = $&period_n8"
echo "period_n9 = $&period_n9"
echo "sequence_checked = $&checked"
echo "sequence_errors = $&errors"
echo "high_min_periods = $&high_min"
echo "high_max_periods = $&high_max"
echo "delay_ps = $&delay_max"
echo "ckdiv_skew_ps = $&skew_max"
echo "fbdiv_power_uw = $&fbdiv_power_uw"
.endc
.end
