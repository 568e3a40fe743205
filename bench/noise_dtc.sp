noise_dtc  DTC ramp and comparator noise at code 127
* ==============================================================================
* noise_dtc.sp  DTC sink, ramp and comparator noise
* ==============================================================================
.include ../spice/dtc.spice
.include ../spice/vcobias.spice

.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vsup     vdd    0      {vdd}
vbctrl   bctrl  0      0.6
xbias    vdd    0      vdd    bctrl  ibias  bring  vcobias
rbring   bring  0      700

* ------------------------------------------------------------------------------
* Static inputs: in high, code 127
* ------------------------------------------------------------------------------
* Code 127 moves no plate, so its ramp starts at vdd and is the longest.

vhi      hi     0      {vdd}
xbin     in     hi     vdd    0      sg13g2_buf_2
xbc6     code6  hi     vdd    0      sg13g2_buf_1
xbc5     code5  hi     vdd    0      sg13g2_buf_1
xbc4     code4  hi     vdd    0      sg13g2_buf_1
xbc3     code3  hi     vdd    0      sg13g2_buf_1
xbc2     code2  hi     vdd    0      sg13g2_buf_1
xbc1     code1  hi     vdd    0      sg13g2_buf_1
xbc0     code0  hi     vdd    0      sg13g2_buf_1

* trim 16, near the middle of the trained codes
vlo      lo     0      0
xbt4     trim4  hi     vdd    0      sg13g2_buf_1
xbt3     trim3  lo     vdd    0      sg13g2_buf_1
xbt2     trim2  lo     vdd    0      sg13g2_buf_1
xbt1     trim1  lo     vdd    0      sg13g2_buf_1
xbt0     trim0  lo     vdd    0      sg13g2_buf_1

* ------------------------------------------------------------------------------
* DTC with its ramp held
* ------------------------------------------------------------------------------

xdtc     vdd    0      ibias  ref    in     code6  code5  code4  code3  code2  code1  code0
+ trim4  trim3  trim2  trim1  trim0  out    late   dtc
clate    late   0      5f
cpfd     out    0      15f
cwire    out    0      10f
vframp   xdtc.ramp 0   dc 0.6 ac 1
hsense   sense  0      vframp 1

* The replica alone uses ref, and its gate node is its own.
xrefrx   ref    lo     vdd    0      sg13g2_buf_2

.control
set num_threads=1
set filetype=ascii

setplot const
let half = supply/2
let trip_level = 0
let gain = 0
let sink_current_ua = 0
let ramp_capacitance_pf = 0
let ramp_time_ns = 0
let slope_v_per_ns = 0
let comparator_input_uv = 0
let level = 0

* ------------------------------------------------------------------------------
* Trip point and comparator gain
* ------------------------------------------------------------------------------

dc vframp 0.1 1.0 2m
meas dc vtrip when v(xdtc.trip)=$&half
let trip_level = vtrip
let level = vtrip
setplot const
destroy all

alter vframp dc=$&level
ac lin 1 1k 1k
let gain = abs(v(xdtc.trip))
setplot const
destroy all

* The trip node's noise over its whole band is referred to the ramp through
* the gain at the trip point. The ramp passes that point faster than the
* node settles, so this overstates the comparator.
noise v(xdtc.trip) vframp dec 4 1k 100g
setplot noise2
let comparator_input_uv = onoise_total/gain*1e6
setplot const
destroy all

* ------------------------------------------------------------------------------
* Sink noise, current and ramp capacitance
* ------------------------------------------------------------------------------
* Held 0.15 V above the trip point the comparator is settled and the sink runs
* through its switch, as it does during the ramp.

let level = trip_level + 0.15
alter vframp dc=$&level
op
let sink_current_ua = abs(i(vframp))*1e6
setplot const
destroy all

ac lin 1 1meg 1meg
let ramp_capacitance_pf = abs(imag(i(vframp)))/(2*pi*1e6)*1e12
setplot const
destroy all

noise v(sense) vframp dec 4 1k 10g
setplot noise1
write sink
setplot const
destroy all

let ramp_time_ns = (supply - trip_level)*ramp_capacitance_pf*1e-12/(sink_current_ua*1e-6)*1e9
let slope_v_per_ns = sink_current_ua*1e-6/(ramp_capacitance_pf*1e-12)*1e-9

echo vtrip_v = $&trip_level
echo comparator_gain = $&gain
echo comparator_input_uv = $&comparator_input_uv
echo sink_current_ua = $&sink_current_ua
echo ramp_capacitance_pf = $&ramp_capacitance_pf
echo ramp_time_ns = $&ramp_time_ns
echo slope_v_per_ns = $&slope_v_per_ns
.endc

.end
