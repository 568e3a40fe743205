noise_output  forwarded-clock buffer noise at its trip point
* ==============================================================================
* noise_output.sp  ckbuf input-referred noise and edge slope
* ==============================================================================
.include ../spice/ckbuf.spice

.csparam supply={vdd}

vdd      vdd    0      {vdd}
voe      oeset  0      {vdd}
xboe     oe     oeset  vdd    0      sg13g2_buf_1

* ------------------------------------------------------------------------------
* Edge at the buffer input
* ------------------------------------------------------------------------------
* 400 MHz through a kit inverter, which stands in for the divider's last stage

vclk     clk    0      pulse(0 {vdd} 0.5n 60p 60p 1.19n 2.5n)
xdrive   ina    clk    vdd    0      sg13g2_inv_2
xedge    vdd    0      ina    oe     outa   ckbuf
cloada   outa   0      0.5p

* ------------------------------------------------------------------------------
* Buffer held at its trip point
* ------------------------------------------------------------------------------
* The enable flip-flop is held set, because its DC state is arbitrary.

vhold    inb    0      dc 0.6 ac 1
xheld    vdd    0      inb    oe     outb   ckbuf
cloadb   outb   0      0.5p
vfen     xheld.enable  0  {vdd}

.control
set num_threads=1

setplot const
let half = supply/2
let trip_level = 0
let gain = 0
let input_noise_uv = 0
let slope_v_per_ns = 0
let edge_jitter_fs = 0

* ------------------------------------------------------------------------------
* Trip point, gain and noise
* ------------------------------------------------------------------------------

* Bisection on the operating point, because the chain's gain of several
* thousand leaves a DC sweep step far outside its linear range.
let low = 0.3
let high = 0.9
let out_level = 0
let tries = 0
while tries < 24
  let trip_level = (low + high)/2
  alter vhold dc=$&trip_level
  op
  let out_level = v(outb)
  setplot const
  destroy all
  if out_level > half
    let high = trip_level
  else
    let low = trip_level
  end
  let tries = tries + 1
end

alter vhold dc=$&trip_level
ac lin 1 1k 1k
let gain = abs(v(outb))
setplot const
destroy all
if gain < 10
  echo error: the buffer chain is held outside its linear range, gain $&gain
end

* The whole band of the chain is referred to its input at the DC gain, which
* overstates the noise an edge collects on its way through.
noise v(outb) vhold dec 4 1k 100g
setplot noise2
let input_noise_uv = onoise_total/gain*1e6
setplot const
destroy all

* ------------------------------------------------------------------------------
* Input slope
* ------------------------------------------------------------------------------

tran 2p 6n 0 2p
meas tran trise when v(ina)=$&half rise=2
meas tran tfall when v(ina)=$&half fall=2
let before = trise - 10p
let after = trise + 10p
meas tran vrise1 find v(ina) at=$&before
meas tran vrise2 find v(ina) at=$&after
let before = tfall - 10p
let after = tfall + 10p
meas tran vfall1 find v(ina) at=$&before
meas tran vfall2 find v(ina) at=$&after
let slope_v_per_ns = min(abs(vrise2 - vrise1), abs(vfall1 - vfall2))/20e-12*1e-9
setplot const
destroy all

let edge_jitter_fs = input_noise_uv*1e-6/(slope_v_per_ns*1e9)*1e15
echo trip_v = $&trip_level
echo chain_gain = $&gain
echo input_noise_uv = $&input_noise_uv
echo input_slope_v_per_ns = $&slope_v_per_ns
echo edge_jitter_fs = $&edge_jitter_fs
.endc

.end
