fbdiv testbench: divisors 2, 3, 4 and 15 at the ends of the range
* ==============================================================================
* fbdiv_range.sp  counter periods at the ends of the range
* ==============================================================================

.include ../spice/div2.spice
.include ../spice/fbdiv.spice

* ------------------------------------------------------------------------------
* supplies, clock and reference
* ------------------------------------------------------------------------------

vsup     vdd      0  {vdd}
vfbdiv   vdd_fb   0  {vdd}
vclock   source   0  pulse(0 {vdd} 0 40p 40p 585p 1250p)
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
* divisor sequence 2 15 3 4
* ------------------------------------------------------------------------------

xckdivb  ckdivb ckdiv vdd 0 sg13g2_inv_1
xstep0   n2 step0b ckdivb step0b start vdd 0 sg13g2_dfrbp_1
xstep1   step1 step1b step0b step1b start vdd 0 sg13g2_dfrbp_1
xbit3    n3 step1 n2 vdd 0 sg13g2_nor2b_1
xbit1    n1 step1 n2 vdd 0 sg13g2_nand2_1
xbit0    n0 step1 n2 vdd 0 sg13g2_xor2_1

.control
* The counter runs on ckp, so the step is held to 50 ps, 50 points a ckp period.
tran 50p 105n 0 50p

* ckp period
let half = @vsup[dc]/2
meas tran ckp_a when v(ckp)=$&half rise=10
meas tran ckp_b when v(ckp)=$&half rise=40
let tckp = (ckp_b - ckp_a)/30

* every reload after start-up
let errors = 0
let checked = 0
let period_n2 = 0
let period_n3 = 0
let period_n4 = 0
let period_n15 = 0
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
  meas tran t_fall when v(reload)=$&half fall=1 td=$&t_rise
  meas tran b3 find v(n3) at=$&t_rise
  meas tran b2 find v(n2) at=$&t_rise
  meas tran b1 find v(n1) at=$&t_rise
  meas tran b0 find v(n0) at=$&t_rise
  let divisor = 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let period = (t_next - t_rise)/tckp
  let high = (t_fall - t_rise)/tckp
  let checked = checked + 1
  echo "reload at $&t_rise s: n $&divisor, period $&period, high $&high"
  if abs(period - divisor) > 0.05
    let errors = errors + 1
  end
  if divisor = 2
    let period_n2 = period
  end
  if divisor = 3
    let period_n3 = period
  end
  if divisor = 4
    let period_n4 = period
  end
  if divisor = 15
    let period_n15 = period
  end
end
echo "period_n2 = $&period_n2"
echo "period_n3 = $&period_n3"
echo "period_n4 = $&period_n4"
echo "period_n15 = $&period_n15"
echo "range_checked = $&checked"
echo "range_errors = $&errors"
.endc
.end
