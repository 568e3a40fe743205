cp_pre  hold ladder levels, settling through the loop filter and power
* ==============================================================================
* cp_pre.sp  hold ladder levels, settling and power
* ==============================================================================
.include ../spice/cp.spice
.include ../spice/vcobias.spice
.include ../spice/lf.spice

.csparam vsup={vdd}
.options klu

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vddp   vddp 0 {vdd}
vddd   vddd 0 {vdd}
* ibias from a vcobias, as in the core, with a resistor for the ring
vbc    bctrl 0 0.6
xbias  vdd  0 vdd bctrl ibias bring vcobias
rring  bring 0 700

* ------------------------------------------------------------------------------
* Controls through kit buffers, code 6 then 10 then 6
* ------------------------------------------------------------------------------
vhi    hi   0 {vdd}
xbhi   on   hi  vddd 0 sg13g2_buf_2
xblo   off  0   vddd 0 sg13g2_buf_2
vp3    p3s  0 dc 0 pwl(0 0 0.1u 0 0.11u {vdd} 12u {vdd} 12.01u 0)
vp2    p2s  0 dc {vdd} pwl(0 {vdd} 0.1u {vdd} 0.11u 0 12u 0 12.01u {vdd})
vp1    p1s  0 dc {vdd}
vp0    p0s  0 dc 0
xbp3   pre3 p3s vddd 0 sg13g2_buf_2
xbp2   pre2 p2s vddd 0 sg13g2_buf_2
xbp1   pre1 p1s vddd 0 sg13g2_buf_2
xbp0   pre0 p0s vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Disabled pump holding the loop filter
* ------------------------------------------------------------------------------
xcpp   vddp 0 ibias off on off on off pre3 pre2 pre1 pre0 on off off vpre cp
xlf    vpre 0 lf

* Holds vctrl at mid-window for the idle reference point only, where a
* floating vctrl would leave the buffers at a rail and skew the power figure.
vfix   vfix 0 0.6
rfix   vpre vfix 1

.control
* tap levels and ladder power, code 0 first
set codes = ( 0 4 5 6 7 8 9 10 11 12 13 )
let worst = 0
let power = 0
let pidle = 0
let tap6 = 0
let tap10 = 0
foreach k $codes
  let b3 = floor($k / 8) * vsup
  let b2 = (floor($k / 4) % 2) * vsup
  let b1 = (floor($k / 2) % 2) * vsup
  let b0 = ($k % 2) * vsup
  alter vp3 dc = $&b3
  alter vp2 dc = $&b2
  alter vp1 dc = $&b1
  alter vp0 dc = $&b0
  op
  if $k eq 0
    let const.pidle = -i(vddp) * v(vddp)
    alter rfix = 1e15
  else
    let level = v(vpre)
    let error = abs(level - $k / 16 * v(vdd)) * 1e3
    let ladder = (-i(vddp) * v(vddp) - const.pidle) * 1e6
    echo pre_{$k}_v = $&level
    if error gt const.worst
      let const.worst = error
    end
    if ladder gt const.power
      let const.power = ladder
    end
    if $k eq 6
      let const.tap6 = level
    end
    if $k eq 10
      let const.tap10 = level
    end
  end
end
echo pre_tap_error_mv = $&const.worst
echo preset_power_uw = $&const.power

* settling of both filter nodes from code 6 to 10 and back
alter vp3 dc = 0
alter vp2 dc = $&vsup
alter vp1 dc = $&vsup
alter vp0 dc = 0
tran 2n 24u 0 5n
let rise_target = const.tap10 - 0.002
let fall_target = const.tap6 + 0.002
meas tran trz when v(xlf.vzero)=$&rise_target cross=last from=0.1u to=12u
meas tran tfz when v(xlf.vzero)=$&fall_target cross=last from=12u to=24u
meas tran trc when v(vpre)=$&rise_target cross=last from=0.1u to=12u
meas tran tfc when v(vpre)=$&fall_target cross=last from=12u to=24u
meas tran endrise avg v(xlf.vzero) from=11.9u to=12u
meas tran endfall avg v(xlf.vzero) from=23.9u to=24u
let settle_up = (trz - 0.1u) * 1e9
let settle_down = (tfz - 12u) * 1e9
let settle_vctrl_up = (trc - 0.1u) * 1e9
let settle_vctrl_down = (tfc - 12u) * 1e9
let settle = max(settle_up, settle_down)
let residue = max(abs(endrise - const.tap10), abs(endfall - const.tap6)) * 1e3
echo pre_settle_up_ns = $&settle_up
echo pre_settle_down_ns = $&settle_down
echo pre_settle_vctrl_up_ns = $&settle_vctrl_up
echo pre_settle_vctrl_down_ns = $&settle_vctrl_down
echo pre_settle_ns = $&settle
echo pre_settle_residue_mv = $&residue

* ladder and R1 drops half a microsecond into each step
meas tran ladder_up find v(vpre) at=0.6u
meas tran zero_up find v(xlf.vzero) at=0.6u
meas tran before_up find v(vpre) at=0.55u
meas tran after_up find v(vpre) at=0.65u
meas tran ladder_down find v(vpre) at=12.5u
meas tran zero_down find v(xlf.vzero) at=12.5u
meas tran before_down find v(vpre) at=12.45u
meas tran after_down find v(vpre) at=12.55u
let drop_up = (const.tap10 - ladder_up) * 1e3
let r1_drop_up = (ladder_up - zero_up) * 1e3
let rate_up = (after_up - before_up) / 0.1
let drop_down = (const.tap6 - ladder_down) * 1e3
let r1_drop_down = (ladder_down - zero_down) * 1e3
let rate_down = (after_down - before_down) / 0.1
echo pre_ladder_drop_up_mv = $&drop_up
echo pre_r1_drop_up_mv = $&r1_drop_up
echo pre_slope_up_v_per_us = $&rate_up
echo pre_ladder_drop_down_mv = $&drop_down
echo pre_r1_drop_down_mv = $&r1_drop_down
echo pre_slope_down_v_per_us = $&rate_down
.endc
.end
