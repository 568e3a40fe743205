fbdiv testbench: sync release on a reference edge and the 16-period cap
* ==============================================================================
* fbdiv_sync.sp  sync hold, release and cap
* ==============================================================================

.include ../spice/div2.spice
.include ../spice/fbdiv.spice

* ------------------------------------------------------------------------------
* supplies, clock and reference
* ------------------------------------------------------------------------------

vsup     vdd      0  {vdd}
vclock   source   0  pulse(0 {vdd} 0 40p 40p 585p 1250p)
xdrvck   ck       source    vdd 0 sg13g2_buf_2

* three reference edges, then the reference stops
vref     ref_src  0  pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0
+                        25n 0 25.05n {vdd} 35n {vdd} 35.05n 0
+                        45n 0 45.05n {vdd} 55n {vdd} 55.05n 0)
xdrvref  ref      ref_src   vdd 0 sg13g2_buf_2

* divisor 8, sync held high
xhigh3   n3    vdd 0 sg13g2_tiehi
xlow2    n2    vdd 0 sg13g2_tielo
xlow1    n1    vdd 0 sg13g2_tielo
xlow0    n0    vdd 0 sg13g2_tielo
xsync    sync  vdd 0 sg13g2_tiehi

* ------------------------------------------------------------------------------
* prescaler and counter
* ------------------------------------------------------------------------------

xdiv2    vdd 0 ck ckp ckpb div2
cckpb    ckpb 0 2f
xfbdiv   vdd 0 ckp n3 n2 n1 n0 sync ref reload ckdiv fbdiv
creload  reload 0 10f
cckdiv   ckdiv  0 20f

.control
* The counter runs on ckp, so the step is held to 50 ps, 50 points a ckp period.
tran 50p 112n 0 50p

let half = @vsup[dc]/2
meas tran ckp_a when v(ckp)=$&half rise=10
meas tran ckp_b when v(ckp)=$&half rise=40
let tckp = (ckp_b - ckp_a)/30
meas tran ref_last when v(ref)=$&half rise=3

* classify every reload after start-up
let released = 0
let capped = 0
let release_periods = 0
let restart_periods = 0
let cap_high = 0
let rising = (v(reload)[1,length(v(reload))-1] gt half) - (v(reload)[0,length(v(reload))-2] gt half)
let falling = (v(reload)[0,length(v(reload))-2] gt half) - (v(reload)[1,length(v(reload))-1] gt half)
let rises = mean(rising gt 0.5)*length(rising)
let falls = mean(falling gt 0.5)*length(falling)
let edge = 1
while edge <= rises
  meas tran t_rise when v(reload)=$&half rise=$&edge
  let edge = edge + 1
  if t_rise < 10n
    continue
  end
  meas tran last_fall when v(reload)=$&half fall=$&falls
  if last_fall < t_rise
    break
  end
  meas tran t_fall when v(reload)=$&half fall=1 td=$&t_rise
  let high = (t_fall - t_rise)/tckp
  if t_rise < ref_last
    meas tran t_ref when v(ref)=$&half rise=1 td=$&t_rise
    let release_periods = (t_fall - t_ref)/tckp
    let released = released + 1
    echo "reload at $&t_rise s held $&high periods, released $&release_periods periods after the reference edge"
    if edge <= rises
      meas tran t_next when v(reload)=$&half rise=$&edge
      let restart_periods = (t_next - t_ref)/tckp
      echo "next reload $&restart_periods periods after the reference edge"
    end
  else
    let cap_high = high
    let capped = capped + 1
    echo "reload at $&t_rise s held $&high periods without a reference edge"
  end
end
echo "sync_released = $&released"
echo "sync_release_periods = $&release_periods"
echo "sync_restart_periods = $&restart_periods"
echo "sync_capped = $&capped"
echo "sync_cap_high_periods = $&cap_high"
.endc
.end
