dtc testbench: delay over code at 50 MHz
* ==============================================================================
* dtc.sp  DTC delay, LSB, INL, slope and power
* ==============================================================================
.include ../spice/dtc.spice
.include ../spice/vcobias.spice

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vdut   vddd   0      {vdd}
* The DTC is biased by its own vcobias, as in the loop, because the LSB
* follows the bias current and an ideal 10 uA gave an LSB 7 % long at tt.
vbctrl bias_vctrl 0   0.6
xbias  vdd 0 vdd bias_vctrl ibias bias_vring vcobias
rbring bias_vring 0   700

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------
* in is high for 7.5 ns between its 50 % points
vclk   clk    0      pulse(0 {vdd} 1n 40p 40p 7.46n 20n)
xbin   in     clk    vdd 0 sg13g2_buf_2

* ref rises 3 ns after in, near the fired edge as in lock
vrefgen refgen 0     pulse(0 {vdd} 4n 50p 50p 9.95n 20n)
rrefgen refgen refpad 50
xrefrx ref    refpad vdd 0 sg13g2_buf_2

* The servo settles for 30 periods at code 0. The next six periods alternate
* codes 0 and 127, and the code steps 12 ns into each period.
.param warm = 600n
.csparam warm = {warm}
vcs6  cs6 0 pwl(0n 0 12n 0 12.04n {vdd} 32n {vdd} 32.04n 0 52n 0 52.04n {vdd} 72n {vdd} 72.04n 0 92n 0 92.04n {vdd} 112n {vdd} 112.04n 0 352n 0 352.04n {vdd}) td={warm}
vcs5  cs5 0 pwl(0n 0 12n 0 12.04n {vdd} 32n {vdd} 32.04n 0 52n 0 52.04n {vdd} 72n {vdd} 72.04n 0 92n 0 92.04n {vdd} 112n {vdd} 112.04n 0 292n 0 292.04n {vdd} 352n {vdd} 352.04n 0 412n 0 412.04n {vdd}) td={warm}
vcs4  cs4 0 pwl(0n 0 12n 0 12.04n {vdd} 32n {vdd} 32.04n 0 52n 0 52.04n {vdd} 72n {vdd} 72.04n 0 92n 0 92.04n {vdd} 112n {vdd} 112.04n 0 252n 0 252.04n {vdd} 292n {vdd} 292.04n 0 312n 0 312.04n {vdd} 352n {vdd} 352.04n 0 392n 0 392.04n {vdd} 412n {vdd} 412.04n 0 432n 0 432.04n {vdd}) td={warm}
vcs3  cs3 0 pwl(0n 0 12n 0 12.04n {vdd} 32n {vdd} 32.04n 0 52n 0 52.04n {vdd} 72n {vdd} 72.04n 0 92n 0 92.04n {vdd} 112n {vdd} 112.04n 0 212n 0 212.04n {vdd} 252n {vdd} 252.04n 0 272n 0 272.04n {vdd} 292n {vdd} 292.04n 0 332n 0 332.04n {vdd} 352n {vdd} 352.04n 0 452n 0 452.04n {vdd}) td={warm}
vcs2  cs2 0 pwl(0n 0 12n 0 12.04n {vdd} 32n {vdd} 32.04n 0 52n 0 52.04n {vdd} 72n {vdd} 72.04n 0 92n 0 92.04n {vdd} 112n {vdd} 112.04n 0 192n 0 192.04n {vdd} 212n {vdd} 212.04n 0 232n 0 232.04n {vdd} 252n {vdd} 252.04n 0 272n 0 272.04n {vdd} 292n {vdd} 292.04n 0 332n 0 332.04n {vdd} 352n {vdd} 352.04n 0 452n 0 452.04n {vdd}) td={warm}
vcs1  cs1 0 pwl(0n 0 12n 0 12.04n {vdd} 32n {vdd} 32.04n 0 52n 0 52.04n {vdd} 72n {vdd} 72.04n 0 92n 0 92.04n {vdd} 112n {vdd} 112.04n 0 152n 0 152.04n {vdd} 192n {vdd} 192.04n 0 232n 0 232.04n {vdd} 252n {vdd} 252.04n 0 272n 0 272.04n {vdd} 292n {vdd} 292.04n 0 332n 0 332.04n {vdd} 352n {vdd} 352.04n 0 472n 0 472.04n {vdd}) td={warm}
vcs0  cs0 0 pwl(0n 0 12n 0 12.04n {vdd} 32n {vdd} 32.04n 0 52n 0 52.04n {vdd} 72n {vdd} 72.04n 0 92n 0 92.04n {vdd} 112n {vdd} 112.04n 0 132n 0 132.04n {vdd} 152n {vdd} 152.04n 0 172n 0 172.04n {vdd} 192n {vdd} 192.04n 0 232n 0 232.04n {vdd} 252n {vdd} 252.04n 0 272n 0 272.04n {vdd} 292n {vdd} 292.04n 0 332n 0 332.04n {vdd} 352n {vdd} 352.04n 0 372n 0 372.04n {vdd} 392n {vdd} 392.04n 0 452n 0 452.04n {vdd} 472n {vdd} 472.04n 0 492n 0 492.04n {vdd}) td={warm}
xbc6   code6  cs6    vdd 0 sg13g2_buf_1
xbc5   code5  cs5    vdd 0 sg13g2_buf_1
xbc4   code4  cs4    vdd 0 sg13g2_buf_1
xbc3   code3  cs3    vdd 0 sg13g2_buf_1
xbc2   code2  cs2    vdd 0 sg13g2_buf_1
xbc1   code1  cs1    vdd 0 sg13g2_buf_1
xbc0   code0  cs0    vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* device and load
* ------------------------------------------------------------------------------
xdtc   vddd 0 ibias ref in code6 code5 code4 code3 code2 code1 code0 out dtc
cpfd   out    0      15f
cwire  out    0      10f

* The servo starts near its final state at tt, slow and fast, with its ramp
* where ref at 4 ns leaves it, so the first sample is already close.
.ic v(xdtc.sample)={vdd/3} v(xdtc.held)={vdd/3} v(xdtc.servo)={0.455+2.1*(1.2-vdd)} v(xdtc.integ)={0.455+2.1*(1.2-vdd)} v(xdtc.sramp)={0.82*vdd}

.options method=trap
.tran 5p {520n+warm} 0 25p

.control
run
compose codes values 0 1 2 3 4 8 15 16 31 32 48 63 64 65 80 96 112 125 126 127
let count = length(codes)
let skip = 6 + warm / 20e-9
let half = v(vdd)[0] / 2
let delays = vector(count)
let falls = vector(count)

* delay per code
let k = 0
while k < count
  let edge = k + skip + 1
  let rise = -1
  let fall = -1
  meas tran rise trig v(in) val=$&half rise=$&edge targ v(out) val=$&half rise=$&edge
  meas tran fall trig v(in) val=$&half fall=$&edge targ v(out) val=$&half fall=$&edge
  let delays[k] = rise
  let falls[k] = fall
  let k = k + 1
end

* out must fire while in is high and follow in down
if vecmin(delays) <= 0 or vecmax(delays) >= 7.5e-9
  echo "error: out did not fire while in was high"
end
if vecmin(falls) <= 0 or vecmax(falls) >= 2e-9
  echo "error: out did not return low after in fell"
end

* ramp slope at the trip point, codes 0 and 127
let first = skip + 1
let last = skip + count
meas tran trip0 when v(xdtc.trip)=$&half rise=$&first
meas tran trip127 when v(xdtc.trip)=$&half rise=$&last
let early = trip0 - 50e-12
let late = trip0 + 50e-12
meas tran ramp0a find v(xdtc.ramp) at=$&early
meas tran ramp0b find v(xdtc.ramp) at=$&late
let early = trip127 - 50e-12
let late = trip127 + 50e-12
meas tran ramp127a find v(xdtc.ramp) at=$&early
meas tran ramp127b find v(xdtc.ramp) at=$&late
let slope0 = (ramp0a - ramp0b) / 100e-12
let slope127 = (ramp127a - ramp127b) / 100e-12

* supply power over the measured periods
let start = skip * 20e-9
let first_end = start + 20e-9
let stop = 520e-9 + warm
meas tran idut avg i(vdut) from=$&start to=$&stop

* figures
let t0_ps = delays[0] * 1e12
let lsb_ps = (delays[count-1] - delays[0]) / 127 * 1e12
let range_ns = (delays[count-1] - delays[0]) * 1e9
let deviation = (delays * 1e12 - t0_ps - codes * lsb_ps) / lsb_ps
let inl_lsb = vecmax(abs(deviation))
let slope_v_per_ns = slope0 * 1e-9
if slope127 < slope0
  let slope_v_per_ns = slope127 * 1e-9
end
let power_mw = -idut * v(vdd)[0] * 1e3
let t127_ns = delays[count-1] * 1e9
let release_ps = vecmax(falls) * 1e12
echo "t0_ps = $&t0_ps"
echo "lsb_ps = $&lsb_ps"
echo "range_ns = $&range_ns"
echo "inl_lsb = $&inl_lsb"
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "power_mw = $&power_mw"
echo "t127_ns = $&t127_ns"
echo "release_ps = $&release_ps"

* preset of the servo's slow nodes for the loop decks
* held and sample are read in the move phase of the last period, 3 ns before
* ref rises, and the others are averaged over the last period.
let last_start = stop - 20e-9
let move_end = stop - 17e-9
meas tran held_end find v(xdtc.held) at=$&move_end
meas tran sample_end find v(xdtc.sample) at=$&move_end
meas tran servo_mean avg v(xdtc.servo) from=$&last_start to=$&stop
meas tran integ_mean avg v(xdtc.integ) from=$&last_start to=$&stop
meas tran nbias_mean avg v(xdtc.nbias) from=$&last_start to=$&stop
meas tran ncopy_mean avg v(xdtc.ncopy) from=$&last_start to=$&stop
meas tran vrefh_mean avg v(xdtc.vrefh) from=$&last_start to=$&stop
meas tran servo_first avg v(xdtc.servo) from=$&start to=$&first_end
let servo_drift_mv = (servo_mean - servo_first) * 1e3
echo "preset_held_v = $&held_end"
echo "preset_sample_v = $&sample_end"
echo "preset_servo_v = $&servo_mean"
echo "preset_integ_v = $&integ_mean"
echo "preset_nbias_v = $&nbias_mean"
echo "preset_ncopy_v = $&ncopy_mean"
echo "preset_vrefh_v = $&vrefh_mean"
echo "servo_drift_mv = $&servo_drift_mv"

* delay and deviation per code, for the phase model
* A vector name in echo runs on through an underscore, so the unit suffix
* comes from a string variable.
set suffix = _lsb
let k = 0
while k < count
  let c = codes[k]
  let d = delays[k] * 1e12
  let e = deviation[k]
  echo "delay_$&c = $&d"
  echo "inl_$&c = $&e"
  echo "inl_code_$&c$suffix = $&e"
  let k = k + 1
end
.endc
.end
