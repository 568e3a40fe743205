dtc testbench: trim training, delay over code and drift at 50 MHz
* ==============================================================================
* dtc.sp  DTC trim, delay, LSB, INL and drift
* ==============================================================================
.include ../spice/dtc.spice
.include ../spice/vcobias.spice

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vdut   vddd   0      {vdd}
* The DTC is biased by its own vcobias, as in the loop, because the finger
* current follows the bias current.
vbctrl bias_vctrl 0   0.6
xbias  vdd 0 vdd bias_vctrl ibias bias_vring vcobias
rbring bias_vring 0   700

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------
* in is high for 7.5 ns between its 50 % points. It starts once trim is
* trained, because the search reads only the replica, and from 1 ns in the
* short runs from DC.
vclk   clk    0      pulse(0 {vdd} 401n 40p 40p 7.46n 20n)
xbin   in     clk    vdd 0 sg13g2_buf_2

* ref rises 3 ns after in, near the fired edge as in lock
vrefgen refgen 0     pulse(0 {vdd} 4n 50p 50p 9.95n 20n)
rrefgen refgen refpad 50
xrefrx ref    refpad vdd 0 sg13g2_buf_2

* The codes of the INL table follow one a period from the rise of in at
* 421 ns, each set 12 ns into the period before. vforce holds every bit
* high in the short runs at the ends of the temperature range.
vcs6  cs6 0 pwl(0n 0 653n 0 653.04n {vdd})
vcs5  cs5 0 pwl(0n 0 593n 0 593.04n {vdd} 653n {vdd} 653.04n 0 713n 0 713.04n {vdd})
vcs4  cs4 0 pwl(0n 0 553n 0 553.04n {vdd} 593n {vdd} 593.04n 0 613n 0 613.04n {vdd} 653n {vdd}
+ 653.04n 0 693n 0 693.04n {vdd} 713n {vdd} 713.04n 0 733n 0 733.04n {vdd})
vcs3  cs3 0 pwl(0n 0 513n 0 513.04n {vdd} 553n {vdd} 553.04n 0 573n 0 573.04n {vdd} 593n {vdd}
+ 593.04n 0 633n 0 633.04n {vdd} 653n {vdd} 653.04n 0 753n 0 753.04n {vdd})
vcs2  cs2 0 pwl(0n 0 493n 0 493.04n {vdd} 513n {vdd} 513.04n 0 533n 0 533.04n {vdd} 553n {vdd}
+ 553.04n 0 573n 0 573.04n {vdd} 593n {vdd} 593.04n 0 633n 0 633.04n {vdd} 653n {vdd} 653.04n 0
+ 753n 0 753.04n {vdd})
vcs1  cs1 0 pwl(0n 0 453n 0 453.04n {vdd} 493n {vdd} 493.04n 0 533n 0 533.04n {vdd} 553n {vdd}
+ 553.04n 0 573n 0 573.04n {vdd} 593n {vdd} 593.04n 0 633n 0 633.04n {vdd} 653n {vdd} 653.04n 0
+ 773n 0 773.04n {vdd})
vcs0  cs0 0 pwl(0n 0 433n 0 433.04n {vdd} 453n {vdd} 453.04n 0 473n 0 473.04n {vdd} 493n {vdd}
+ 493.04n 0 533n 0 533.04n {vdd} 553n {vdd} 553.04n 0 573n 0 573.04n {vdd} 593n {vdd} 593.04n 0
+ 633n 0 633.04n {vdd} 653n {vdd} 653.04n 0 673n 0 673.04n {vdd} 693n {vdd} 693.04n 0 753n 0
+ 753.04n {vdd} 773n {vdd} 773.04n 0 793n 0 793.04n {vdd})
vforce force  0      0
xbc6   code6  cs6    force vdd 0 sg13g2_or2_1
xbc5   code5  cs5    force vdd 0 sg13g2_or2_1
xbc4   code4  cs4    force vdd 0 sg13g2_or2_1
xbc3   code3  cs3    force vdd 0 sg13g2_or2_1
xbc2   code2  cs2    force vdd 0 sg13g2_or2_1
xbc1   code1  cs1    force vdd 0 sg13g2_or2_1
xbc0   code0  cs0    force vdd 0 sg13g2_or2_1

* trim levels, set by the search below
vtrim4 ts4    0      0
vtrim3 ts3    0      0
vtrim2 ts2    0      0
vtrim1 ts1    0      0
vtrim0 ts0    0      0
xbt4   trim4  ts4    vdd 0 sg13g2_buf_1
xbt3   trim3  ts3    vdd 0 sg13g2_buf_1
xbt2   trim2  ts2    vdd 0 sg13g2_buf_1
xbt1   trim1  ts1    vdd 0 sg13g2_buf_1
xbt0   trim0  ts0    vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* device and load
* ------------------------------------------------------------------------------
xdtc   vddd 0 ibias ref in code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 out late dtc
cpfd   out    0      15f
cwire  out    0      10f
clate  late   0      5f

.csparam vdd = {vdd}
.options method=trap
.tran 5p 810n 0 25p

.control
* The node vdd hides the parameter once a run has its plot.
set supply = "$&vdd"
let half = $supply / 2
let trim_base = 16

* ------------------------------------------------------------------------------
* trim search
* ------------------------------------------------------------------------------
* The logic's search: MSB first, each trial held for four reference
* periods, the bit kept while late is high. late is read 0.5 ns before the
* edge that ends the trial, as the logic's flop sees it.
let trim_code = 0
let weight = 16
let finish = 83.5e-9
let started = 0
foreach source vtrim4 vtrim3 vtrim2 vtrim1 vtrim0
  alter $source dc = $supply
  stop when time > $&finish
  if started eq 0
    run
    let started = 1
  else
    resume
  end
  delete all
  let last = length(time) - 1
  let late_level = v(late)[last]
  if late_level gt half
    let trim_code = trim_code + weight
  else
    alter $source dc = 0
  end
  echo "trim_trial_$&weight = $&late_level"
  let weight = weight / 2
  let finish = finish + 80e-9
end
resume

* ------------------------------------------------------------------------------
* replica at the trained code
* ------------------------------------------------------------------------------
* The trip counts where it reaches the flop's input, so that a trip time
* past late_window_ns reads late, as the time loop assumes. The path from
* the trip inverter through the hold mux is timed in the first trial whose
* replica tripped within its period.
meas tran judge_fall when v(xdtc.judge)=$&half fall=1 td=30n
let judge_from = judge_fall - 3n
meas tran path_trip when v(xdtc.rtrip)=$&half rise=1 td=$&judge_from
let late_path = judge_fall - path_trip
meas tran run_start when v(xdtc.run)=$&half rise=1 td=430n
let before_run = run_start - 2n
meas tran replica_start when v(ref)=$&half rise=1 td=$&before_run
meas tran rtrip_rise when v(xdtc.rtrip)=$&half rise=1 td=$&run_start
let replica_trip = rtrip_rise + late_path
let late_path_ps = late_path * 1e12
let after_start = replica_start + 1n
meas tran judge_edge when v(ref)=$&half rise=1 td=$&after_start
let replica_ns = (replica_trip - replica_start) * 1e9
let late_window_ns = (judge_edge - replica_start) * 1e9
let next_start = judge_edge + 1n
meas tran late_trained find v(late) at=$&next_start

* ------------------------------------------------------------------------------
* delay per code
* ------------------------------------------------------------------------------
compose codes values 0 1 2 3 4 8 15 16 31 32 48 63 64 65 80 96 112 125 126 127
let count = length(codes)
let skip = 1
let delays = vector(count)
let falls = vector(count)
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
let last_code = skip + count
meas tran trip0 when v(xdtc.trip)=$&half rise=$&first
meas tran trip127 when v(xdtc.trip)=$&half rise=$&last_code
let early = trip0 - 50e-12
let late_time = trip0 + 50e-12
meas tran ramp0a find v(xdtc.ramp) at=$&early
meas tran ramp0b find v(xdtc.ramp) at=$&late_time
let early = trip127 - 50e-12
let late_time = trip127 + 50e-12
meas tran ramp127a find v(xdtc.ramp) at=$&early
meas tran ramp127b find v(xdtc.ramp) at=$&late_time
let slope0 = (ramp0a - ramp0b) / 100e-12
let slope127 = (ramp127a - ramp127b) / 100e-12

* supply power over the measured periods
meas tran idut avg i(vdut) from=420n to=800n

* ------------------------------------------------------------------------------
* figures of the trained DTC
* ------------------------------------------------------------------------------
let t0_ps = delays[0] * 1e12
let lsb_ps = (delays[count-1] - delays[0]) / 127 * 1e12
let range_ns = (delays[count-1] - delays[0]) * 1e9
let deviation = (delays * 1e12 - t0_ps - codes * lsb_ps) / lsb_ps
let inl_lsb = vecmax(abs(deviation))
let slope_v_per_ns = slope0 * 1e-9
if slope127 < slope0
  let slope_v_per_ns = slope127 * 1e-9
end
let power_mw = -idut * $supply * 1e3
let t127_ns = delays[count-1] * 1e9
let release_ps = vecmax(falls) * 1e12
echo "trim_code = $&trim_code"
echo "trim_base = $&trim_base"
echo "replica_ns = $&replica_ns"
echo "late_window_ns = $&late_window_ns"
echo "late_trained = $&late_trained"
echo "late_path_ps = $&late_path_ps"
echo "t0_ps = $&t0_ps"
echo "lsb_ps = $&lsb_ps"
echo "range_ns = $&range_ns"
echo "inl_lsb = $&inl_lsb"
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "power_mw = $&power_mw"
echo "t127_ns = $&t127_ns"
echo "release_ps = $&release_ps"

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

* ------------------------------------------------------------------------------
* trained code at both ends of the temperature range
* ------------------------------------------------------------------------------
* Two periods from DC at codes 0 and 127, the second one measured. K is the
* gain that the loop needs at channels 6.4 and 8 + 0.
alter @vclk[pulse] = [ 0 $supply 1n 40p 40p 7.46n 20n ]
set drift_errors = 0
set unit = _ns
foreach temperature -40 125
  set name = hot
  if $temperature lt 0
    set name = cold
  end
  option temp = $temperature
  alter vforce dc = 0
  tran 5p 28n 0 25p
  let half = $supply / 2
  meas tran drift_zero trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2
  set zero = "$&drift_zero"
  alter vforce dc = $supply
  tran 5p 28n 0 25p
  let half = $supply / 2
  meas tran drift_top trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2
  let drift_range = (drift_top - $zero) * 1e9
  let drift_lsb = drift_range / 127
  let k640 = 3.125 / drift_lsb
  let k800 = 2.5 / drift_lsb
  let errors = $drift_errors
  if k640 gt 118 or k800 lt 8
    let errors = errors + 1
  end
  set drift_errors = "$&errors"
  echo "range_$name$unit = $&drift_range"
  echo "k_640_$name = $&k640"
  echo "k_800_$name = $&k800"
end
echo "drift_errors = $drift_errors"
if $drift_errors gt 0
  echo "error: K leaves 8 to 118 with trim frozen at an end of the temperature range"
end
.endc
.end
