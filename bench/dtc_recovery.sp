dtc testbench: code 127 through pauses of ref and from a long hold
* ==============================================================================
* dtc_recovery.sp  DTC delay after reference pauses and a hold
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

* ref rises 3 ns after in, near the fired edge as in lock. It is held high
* from 524 to 834 ns and low from 934 to 1244 ns, 300 ns past its own
* edges, while in runs on.
vrefgen refgen 0     pulse(0 {vdd} 4n 50p 50p 9.95n 20n)
rrefgen refgen refpad 50
xrefrx refrx  refpad vdd 0 sg13g2_buf_2
vpaush pausehi 0     pwl(0 0 526n 0 526.04n {vdd} 830n {vdd} 830.04n 0)
vpausl pauseok 0     pwl(0 {vdd} 938n {vdd} 938.04n 0 1240n 0 1240.04n {vdd})
xrefhi refhi  refrx  pausehi vdd 0 sg13g2_or2_1
xreflo ref    refhi  pauseok vdd 0 sg13g2_and2_1

* code 127 throughout
vcode  cs     0      {vdd}
xbc6   code6  cs     vdd 0 sg13g2_buf_1
xbc5   code5  cs     vdd 0 sg13g2_buf_1
xbc4   code4  cs     vdd 0 sg13g2_buf_1
xbc3   code3  cs     vdd 0 sg13g2_buf_1
xbc2   code2  cs     vdd 0 sg13g2_buf_1
xbc1   code1  cs     vdd 0 sg13g2_buf_1
xbc0   code0  cs     vdd 0 sg13g2_buf_1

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
.tran 5p 1290n 0 25p

.control
* The node vdd hides the parameter once a run has its plot.
set supply = "$&vdd"
let half = $supply / 2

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
* code 127 before and after the pauses of ref
* ------------------------------------------------------------------------------
* in starts at 401 ns. Periods 7 and 27 come just before the pauses, 23 to
* 25 and 43 to 45 just after ref returns. The delays are timed from the
* generator, whose edges ngspice steps on exactly, because a crossing of in
* read up to 1 ps off at the 25 ps step.
let period = 1
while period le 45
  meas tran at127 trig v(clk) val=$&half rise=$&period targ v(out) val=$&half rise=$&period
  let at127_ps = at127 * 1e12
  echo "period $&period delay $&at127_ps ps"
  let period = period + 1
end
meas tran before_high trig v(clk) val=$&half rise=7 targ v(out) val=$&half rise=7
meas tran before_low trig v(clk) val=$&half rise=27 targ v(out) val=$&half rise=27
let pause_high_step = 0
let pause_low_step = 0
foreach edge 23 24 25
  meas tran after trig v(clk) val=$&half rise=$edge targ v(out) val=$&half rise=$edge
  let step = abs(after - before_high)
  if step gt pause_high_step
    let pause_high_step = step
  end
end
foreach edge 43 44 45
  meas tran after trig v(clk) val=$&half rise=$edge targ v(out) val=$&half rise=$edge
  let step = abs(after - before_low)
  if step gt pause_low_step
    let pause_low_step = step
  end
end
meas tran ref_high_min min v(ref) from=530n to=830n
meas tran ref_low_max max v(ref) from=940n to=1240n
if ref_high_min lt half or ref_low_max gt half
  echo "error: ref did not pause"
end
let pause_high_step_ps = pause_high_step * 1e12
let pause_low_step_ps = pause_low_step * 1e12
echo "trim_code = $&trim_code"
echo "pause_high_step_ps = $&pause_high_step_ps"
echo "pause_low_step_ps = $&pause_low_step_ps"
set trained_before = "$&before_low"
set high_step = "$&pause_high_step_ps"
set low_step = "$&pause_low_step_ps"

* ------------------------------------------------------------------------------
* code 127 from the DC state of a long hold
* ------------------------------------------------------------------------------
* in and ref start 1 ns and 4 ns after an operating point at the trained
* trim. The first period is checked, and the next four are printed.
alter @vclk[pulse] = [ 0 $supply 1n 40p 40p 7.46n 20n ]
tran 5p 90n 0 25p
let half = $supply / 2
meas tran hold_first trig v(clk) val=$&half rise=1 targ v(out) val=$&half rise=1
let hold_step_ps = abs(hold_first - $trained_before) * 1e12
let period = 1
while period le 5
  meas tran from_dc trig v(clk) val=$&half rise=$&period targ v(out) val=$&half rise=$&period
  let from_dc_ps = from_dc * 1e12
  echo "hold period $&period delay $&from_dc_ps ps"
  let period = period + 1
end
echo "hold_step_ps = $&hold_step_ps"

let recovery_errors = 0
foreach step $high_step $low_step $&hold_step_ps
  if $step gt 2
    let recovery_errors = recovery_errors + 1
  end
end
echo "recovery_errors = $&recovery_errors"
if recovery_errors gt 0
  echo "error: code 127 moved by more than 2 ps after a pause or a hold"
end
.endc
.end
