odiv and ckbuf duty cycle for M from 2 to 7, driven by the ring at 800 MHz
* ==============================================================================
* odiv.sp  forwarded clock duty over every divisor
* ==============================================================================
.include ../spice/vcobias.spice
.include ../spice/ring.spice
.include ../spice/div2.spice
.include ../spice/odiv.spice
.include ../spice/ckbuf.spice

.param shift = 2n
.param load  = 0.5p
.csparam vhalf  = {vdd/2}
.csparam supply = {vdd}
.csparam link   = {load}
.csparam start_shift = {shift}

* The duty rows allow 48 to 52 %, so the deck runs at reltol 2e-3 and chgtol
* 3e-14: at tt without mismatch that moved every duty by 0.06 % or less and
* the ckbuf skew by 1 ps against the default tolerances, and took 11 % less
* CPU (127.5 against 142.5 s).
.options method=trap klu reltol=2e-3 chgtol=3e-14

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench bench 0 {vdd}
vosc   vosc  0 {vdd}
vdiv   vdiv  0 {vdd}
vbuf   vbuf  0 {vdd}

* ------------------------------------------------------------------------------
* Oscillator, with the loads it has in the core
* ------------------------------------------------------------------------------
* Static enable, band and vctrl come through resistors. The control block
* sets band and vctrl for 800 MHz before the duty run.
ven    enset  0      {vdd}
vb3    b3set  0      0
vb2    b2set  0      0
vb1    b1set  0      0
vb0    b0set  0      0
vctl   ctlset 0      0.6
ren    enset  en     1k
rb3    b3set  bnd3   1k
rb2    b2set  bnd2   1k
rb1    b1set  bnd1   1k
rb0    b0set  bnd0   1k
rctl   ctlset vctrl  100
cctl   vctrl  0      1.25p

xbias  vosc 0 en vctrl ibias vring vcobias
xring  vring vosc 0 bnd3 bnd2 bnd1 bnd0 ck ckb ring
xdiv2  vosc 0 ck ckp ckpb div2
xdummy ckb_dummy ckb vosc 0 sg13g2_inv_2
cckp   ckp   0 20f
cckpb  ckpb  0 2f
cwck   ck    0 20f  $ route to div2 and odiv, as cwckvco in fulcrum_core.spice
cwckb  ckb   0 20f  $ route to odiv and the dummy, as cwckvcob

* The balanced ring rests at its DC point until something upsets it. Without
* mismatch at slow that took numerical noise 9 ns, and the band search timed
* the start. A 3 fC kick into a1 starts it within 1.2 ns in every run.
ikick  0 xring.a1 pwl(0 0 10p 50u 70p 50u 80p 0)

* ------------------------------------------------------------------------------
* Divisor steps
* ------------------------------------------------------------------------------
* m changes at the start of each step, and mld rises 0.5 ns later for the old
* M plus 4 ck periods. The window of the new M opens 0.75 ns after mld falls
* and closes one and a half of its periods later at 780 MHz, plus 0.5 ns. The
* first step loads M = 2 from the power-up state and holds it until the
* ckbuf and power windows have closed. Every time is shifted by 2 ns for the
* ring's start.
* M              2      3      4      5      6      7
* start (ns)     0      21.5   36.75  55     76.5   101.25
* window (ns)    16.25  30.25  46.75  66.25  89     115
vm2  m2_source  0 pwl(0 0 {shift+36.75n} 0 {shift+36.8n} {vdd})
vm1  m1_source  0 pwl(0 {vdd} {shift+36.75n} {vdd} {shift+36.8n} 0 {shift+76.5n} 0 {shift+76.55n} {vdd})
vm0  m0_source  0 pwl(0 0 {shift+21.5n} 0 {shift+21.55n} {vdd} {shift+36.75n} {vdd} {shift+36.8n} 0
+                     {shift+55n} 0 {shift+55.05n} {vdd} {shift+76.5n} {vdd} {shift+76.55n} 0
+                     {shift+101.25n} 0 {shift+101.3n} {vdd})
vmld mld_source 0 pwl(0 0 {shift+0.5n} 0 {shift+0.55n} {vdd} {shift+15.5n} {vdd} {shift+15.55n} 0
+                     {shift+22n} 0 {shift+22.05n} {vdd} {shift+29.5n} {vdd} {shift+29.55n} 0
+                     {shift+37.25n} 0 {shift+37.3n} {vdd} {shift+46n} {vdd} {shift+46.05n} 0
+                     {shift+55.5n} 0 {shift+55.55n} {vdd} {shift+65.5n} {vdd} {shift+65.55n} 0
+                     {shift+77n} 0 {shift+77.05n} {vdd} {shift+88.25n} {vdd} {shift+88.3n} 0
+                     {shift+101.75n} 0 {shift+101.8n} {vdd} {shift+114.25n} {vdd} {shift+114.3n} 0)
voe  oe_source  0 {vdd}
xm2  m2  m2_source  bench 0 sg13g2_buf_1
xm1  m1  m1_source  bench 0 sg13g2_buf_1
xm0  m0  m0_source  bench 0 sg13g2_buf_1
xmld mld mld_source bench 0 sg13g2_buf_1
xoe  oe  oe_source  bench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Output path into the link load
* ------------------------------------------------------------------------------
xodiv  vdiv 0 ck ckb m2 m1 m0 mld divided odiv
xckbuf vbuf 0 divided oe forwarded ckbuf
cwdiv  divided   0 10f  $ odiv to ckbuf route, as cwckodiv in fulcrum_core.spice
cload  forwarded 0 {load}

.control
set num_threads=1

* search results live in the constants plot, seen from every run
setplot const
let half = vhalf
let target = 800
let band = 11
let vctrl_v = 0.6
let found_mhz = 0
let slope_mhz_per_v = 0
let moved_mhz = 0
let step_v = 0.15

* ------------------------------------------------------------------------------
* Band and vctrl for 800 MHz
* ------------------------------------------------------------------------------
* Each short run at vctrl 0.6 V predicts the band for 800 MHz from a ring
* period proportional to 27.5 - band, which fits the 15 bank units against the
* fixed load of each node. The search starts at band 11, near 800 MHz at tt.
* Two periods are timed from 5 ns, four periods after the kick, and the run
* ends in time for 500 MHz.

let run = 0
let moving = 1
while moving
  let b3 = supply*floor(band/8)
  let b2 = supply*(floor(band/4) - 2*floor(band/8))
  let b1 = supply*(floor(band/2) - 2*floor(band/4))
  let b0 = supply*(band - 2*floor(band/2))
  alter vb3 dc=$&b3
  alter vb2 dc=$&b2
  alter vb1 dc=$&b1
  alter vb0 dc=$&b0
  tran 25p 12n 0 25p
  meas tran tstart when v(ck)=$&half rise=1 td=5n
  meas tran tstop when v(ck)=$&half rise=3 td=5n
  let found_mhz = 2/(tstop - tstart)/1e6
  setplot const
  destroy all
  let next = floor(27.5 - (27.5 - band)*found_mhz/target + 0.5)
  let next = max(0, min(15, next))
  let run = run + 1
  let moving = 0
  if next ne band and run lt 4
    let band = next
    let moving = 1
  end
end

* one more level at this band gives the slope, then vctrl is interpolated
if found_mhz gt target
  let step_v = -0.15
end
let vnext = 0.6 + step_v
alter vctl dc=$&vnext
tran 25p 12n 0 25p
meas tran tstart when v(ck)=$&half rise=1 td=5n
meas tran tstop when v(ck)=$&half rise=3 td=5n
let moved_mhz = 2/(tstop - tstart)/1e6
setplot const
destroy all
let slope_mhz_per_v = (moved_mhz - found_mhz)/step_v
if slope_mhz_per_v le 0
  echo error: the ring did not speed up with vctrl
end
let vctrl_v = 0.6 + (target - found_mhz)/slope_mhz_per_v
let vctrl_v = max(0.3, min(0.9, vctrl_v))
alter vctl dc=$&vctrl_v

* ------------------------------------------------------------------------------
* Duty run
* ------------------------------------------------------------------------------
let duty_stop = start_shift + 129e-9
tran 25p $&duty_stop 0 25p

* ring frequency, duty and output skew while M = 2 is in force
let ring_from = start_shift + 8e-9
meas tran ring_a when v(ck)=$&half rise=1 td=$&ring_from
meas tran ring_b when v(ck)=$&half rise=9 td=$&ring_from
let tin = (ring_b - ring_a)/8
let early = ring_a - tin/2
meas tran ring_fall when v(ck)=$&half fall=1 td=$&ring_a
meas tran ringb_fall when v(ckb)=$&half fall=1 td=$&early
let fcheck_mhz = 1/tin/1e6
let ring_duty_pct = 100*(ring_fall - ring_a)/tin
let ring_skew_ps = 1e12*(ringb_fall - ring_a)
if abs(fcheck_mhz - target) > 20
  echo error: the ring runs at $&fcheck_mhz MHz in the duty run
end

* Duty and ratio for each M over the first whole period in its window,
* started by whichever edge comes first. A period that is not M ck periods
* long means the window caught the old divisor.
let duty = vector(6)
let ratio_error = vector(6)
compose settled values 16.25n 30.25n 46.75n 66.25n 89n 115n
let settled = settled + start_shift
let k = 0
while k < 6
  let start = settled[k]
  meas tran rise_first when v(forwarded)=$&half rise=1 td=$&start
  meas tran fall_first when v(forwarded)=$&half fall=1 td=$&start
  if rise_first lt fall_first
    meas tran closing when v(forwarded)=$&half rise=1 td=$&fall_first
    let high = fall_first - rise_first
    let period = closing - rise_first
  else
    meas tran closing when v(forwarded)=$&half fall=1 td=$&rise_first
    let high = closing - rise_first
    let period = closing - fall_first
  end
  let duty[k] = 100*high/period
  let ratio_error[k] = abs(period/tin - (k + 2))
  if ratio_error[k] > 0.25
    let divisor = k + 2
    echo error: the window of M = $&divisor holds a period of $&period s
  end
  let k = k + 1
end
let duty_m2_pct = duty[0]
let duty_m3_pct = duty[1]
let duty_m4_pct = duty[2]
let duty_m5_pct = duty[3]
let duty_m6_pct = duty[4]
let duty_m7_pct = duty[5]
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let ratio_error_max = vecmax(ratio_error)

* ckbuf edge delays at M = 2
let buffer_from = start_shift + 16.25e-9
let buffer_to = buffer_from + 5e-9
meas tran in_rise  when v(divided)=$&half rise=1 td=$&buffer_from
meas tran out_rise when v(forwarded)=$&half rise=1 td=$&in_rise
meas tran in_fall  when v(divided)=$&half fall=1 td=$&buffer_from
meas tran out_fall when v(forwarded)=$&half fall=1 td=$&in_fall
let ckbuf_rise_ps = 1e12*(out_rise - in_rise)
let ckbuf_fall_ps = 1e12*(out_fall - in_fall)
let ckbuf_skew_ps = ckbuf_rise_ps - ckbuf_fall_ps

* power at M = 2, about 400 MHz forwarded
meas tran divider_current avg i(vdiv) from=$&buffer_from to=$&buffer_to
meas tran buffer_current  avg i(vbuf) from=$&buffer_from to=$&buffer_to
let odiv_power_mw  = -1e3*supply*divider_current
let ckbuf_total_mw = -1e3*supply*buffer_current
let load_power_mw  = 1e3*link*supply*supply/(2*tin)
let ckbuf_power_mw = ckbuf_total_mw - load_power_mw

let band_used = band
let vctrl_used_v = vctrl_v
let search_runs = run + 1
print duty_m2_pct duty_m3_pct duty_m4_pct duty_m5_pct duty_m6_pct duty_m7_pct
print duty_min_pct duty_max_pct ratio_error_max
print ckbuf_rise_ps ckbuf_fall_ps ckbuf_skew_ps
print odiv_power_mw ckbuf_power_mw load_power_mw ckbuf_total_mw
print band_used vctrl_used_v fcheck_mhz ring_duty_pct ring_skew_ps search_runs
.endc
.end
