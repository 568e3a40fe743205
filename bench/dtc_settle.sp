dtc testbench: settling after power-up at a fixed code
* ==============================================================================
* dtc_settle.sp  DTC start-up from ramped supplies
* ==============================================================================
.include ../spice/dtc.spice
.include ../spice/vcobias.spice

.csparam first = 41n
.csparam count = 70

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
* Supplies ramp from zero and the run starts with uic, as the loop decks do,
* so every bias node of the DTC starts at ground.
vsup   vdd    0      pwl(0 0 20n {vdd})
vdut   vddd   0      pwl(0 0 20n {vdd})
vbctrl bias_vctrl 0   pwl(0 0 20n 0.6)
xbias  vdd 0 vdd bias_vctrl ibias bias_vring vcobias
rbring bias_vring 0   700

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------
vclk   clk    0      pulse(0 {vdd} 41n 40p 40p 7.46n 20n)
xbin   in     clk    vdd 0 sg13g2_buf_2
xbc    code   vdd    vdd 0 sg13g2_buf_1

* The logic trains trim once the reference is seen. Here trim starts at 16,
* near the middle of the trained codes, from the ramped supply.
xbt4   trimhi vdd    vdd 0 sg13g2_buf_1
xbt0   trimlo 0      vdd 0 sg13g2_buf_1

* ref rises 3 ns after in, from the ramped supply like the rest
vrefgen refgen 0     pulse(0 {vdd} 44n 50p 50p 9.95n 20n)
rrefgen refgen refpad 50
xrefrx ref    refpad vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* device and load
* ------------------------------------------------------------------------------
xdtc   vddd 0 ibias ref in code code code code code code code
+ trimhi trimlo trimlo trimlo trimlo out late dtc
clate  late   0      5f
cpfd   out    0      15f
cwire  out    0      10f

.options method=trap
.tran 5p 1440n 0 25p uic

.control
run
let half = v(vdd)[length(v(vdd))-1] / 2
let delays = vector(count)

* delay in every period at code 127
* A period in which out does not fire reads the next period's edge, so it
* shows up as a delay of more than 20 ns instead of a failed measure.
let k = 0
while k < count
  let edge = k + 1
  let hold = first + k * 20e-9 - 0.5e-9
  meas tran rise trig v(in) val=$&half rise=$&edge targ v(out) val=$&half rise=1 td=$&hold
  let delays[k] = rise
  let k = k + 1
end

* settled value and spread over the last 20 periods
let ps = delays * 1e12
let last = count - 1
let tail = count - 20
let final_ps = mean(ps[tail,last])
let hold_spread_ps = vecmax(ps[tail,last]) - vecmin(ps[tail,last])
if hold_spread_ps gt 2
  echo "error: delay at a fixed code still moves over the last 20 periods"
end

* bias start, from ibias within 2 % of its final value
let ibias_final = v(ibias)[length(v(ibias))-1]
let ibias_near = 0.98 * ibias_final
meas tran bias_at when v(ibias)=$&ibias_near cross=1
let bias_ns = (bias_at - first) * 1e9

* first period after which every delay stays within 2 ps of the final value
let settled = count
let k = last
while k ge 0
  if abs(ps[k] - final_ps) gt 2
    break
  end
  let settled = k
  let k = k - 1
end
let settle_ns = settled * 20
let fired = 0
let k = 0
while k < count
  if ps[k] lt 7500
    let fired = fired + 1
  end
  let k = k + 1
end
let missed = count - fired

echo "settle_ns = $&settle_ns"
echo "bias_ns = $&bias_ns"
echo "missed = $&missed"
echo "final_ps = $&final_ps"
echo "hold_spread_ps = $&hold_spread_ps"

let k = 0
while k < count
  let d = ps[k]
  echo "period $&k delay $&d ps"
  let k = k + 1
end
.endc
.end
