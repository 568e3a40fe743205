fbdiv testbench: prescaler and counter start by themselves from power-up
* ==============================================================================
* fbdiv_start.sp  self-start of div2 and fbdiv from a supply ramp
* ==============================================================================

.include ../spice/div2.spice
.include ../spice/fbdiv.spice

* ------------------------------------------------------------------------------
* supplies, clock and divisor
* ------------------------------------------------------------------------------

* Every node starts at zero (uic) and the supply ramps in 2 ns, with the
* clock already running, as the ring does when its bias comes up.
vsup     vdd      0  pwl(0 0 2n {vdd})
vclock   source   0  pulse(0 {vdd} 0 40p 40p 585p 1250p)
xdrvck   ck       source    vdd 0 sg13g2_buf_2
xlow3    n3    vdd 0 sg13g2_tielo
xhigh2   n2    vdd 0 sg13g2_tiehi
xhigh1   n1    vdd 0 sg13g2_tiehi
xhigh0   n0    vdd 0 sg13g2_tiehi
xlows    sync  vdd 0 sg13g2_tielo
xlowr    ref   vdd 0 sg13g2_tielo

* ------------------------------------------------------------------------------
* prescaler and counter
* ------------------------------------------------------------------------------

xdiv2    vdd 0 ck ckp ckpb div2
cckpb    ckpb 0 2f
xfbdiv   vdd 0 ckp n3 n2 n1 n0 sync ref reload ckdiv fbdiv
creload  reload 0 10f
cckdiv   ckdiv  0 20f

.options method=trap klu

.control
tran 25p 160n 0 25p uic
meas tran supply find v(vdd) at=150n
let half = supply / 2

* ------------------------------------------------------------------------------
* prescaler: ckp toggles at half the clock
* ------------------------------------------------------------------------------
meas tran ckp_first when v(ckp)=$&half rise=1
meas tran ckp_a     when v(ckp)=$&half rise=20
meas tran ckp_b     when v(ckp)=$&half rise=40
let tckp = (ckp_b - ckp_a) / 20
let start_ckp_ns = ckp_first * 1e9
let ckp_ratio = tckp / 1250p
echo "start_ckp_ns = $&start_ckp_ns"
echo "ckp_ratio = $&ckp_ratio"

* ------------------------------------------------------------------------------
* counter: every period exactly 7 ckp after the first reload
* ------------------------------------------------------------------------------
meas tran reload_first when v(reload)=$&half rise=1
let start_reload_ns = reload_first * 1e9
echo "start_reload_ns = $&start_reload_ns"
let errors = 0
let edge = 2
repeat 6
  let following = edge + 1
  meas tran t_rise when v(reload)=$&half rise=$&edge
  meas tran t_next when v(reload)=$&half rise=$&following
  let period = (t_next - t_rise) / tckp
  echo "reload $&edge at $&t_rise s: period $&period ckp"
  if abs(period - 7) > 0.05
    let errors = errors + 1
  end
  let edge = edge + 1
end
echo "start_period_errors = $&errors"
if (errors gt 0) or (ckp_ratio lt 1.99) or (ckp_ratio gt 2.01)
  echo error: the counter did not reach its counting state after power-up
  quit 1
end
.endc
.end
