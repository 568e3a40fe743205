dtc testbench: delay memory over a count sequence of 7 and 8
* ==============================================================================
* dtc_memory.sp  DTC delay spread at fixed codes over N = 7 and 8
* ==============================================================================
.include ../spice/dtc.spice
.include ../spice/vcobias.spice

.param tck   = 2.5098n
.param warm_count = 21
.param start = {5n+warm_count*8*tck}
.param edge  = 40p
.csparam high = {3*tck}
.csparam warm_count = {warm_count}

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vdut   vddd   0      {vdd}
vbctrl bias_vctrl 0   0.6
xbias  vdd 0 vdd bias_vctrl ibias bias_vring vcobias
rbring bias_vring 0   700

* ------------------------------------------------------------------------------
* reload as fbdiv makes it at 796.875 MHz
* ------------------------------------------------------------------------------
* High for 3 ckp periods, period N ckp periods. Each code gets the same
* 18 counts, in ckp periods:
*   warm-up       8 8 8 8
*   single 7s     8 7 8 8 8 8
*   alternating   7 8 7 8 7 8 7 8
* Code 0 runs first, then code 64 and code 127. A 55th edge closes the last
* count.
vrl    reload_source 0 pwl(0 0
+ {start+0*tck} 0 {start+0*tck+edge} {vdd} {start+3*tck} {vdd} {start+3*tck+edge} 0
+ {start+8*tck} 0 {start+8*tck+edge} {vdd} {start+11*tck} {vdd} {start+11*tck+edge} 0
+ {start+16*tck} 0 {start+16*tck+edge} {vdd} {start+19*tck} {vdd} {start+19*tck+edge} 0
+ {start+24*tck} 0 {start+24*tck+edge} {vdd} {start+27*tck} {vdd} {start+27*tck+edge} 0
+ {start+32*tck} 0 {start+32*tck+edge} {vdd} {start+35*tck} {vdd} {start+35*tck+edge} 0
+ {start+40*tck} 0 {start+40*tck+edge} {vdd} {start+43*tck} {vdd} {start+43*tck+edge} 0
+ {start+47*tck} 0 {start+47*tck+edge} {vdd} {start+50*tck} {vdd} {start+50*tck+edge} 0
+ {start+55*tck} 0 {start+55*tck+edge} {vdd} {start+58*tck} {vdd} {start+58*tck+edge} 0
+ {start+63*tck} 0 {start+63*tck+edge} {vdd} {start+66*tck} {vdd} {start+66*tck+edge} 0
+ {start+71*tck} 0 {start+71*tck+edge} {vdd} {start+74*tck} {vdd} {start+74*tck+edge} 0
+ {start+79*tck} 0 {start+79*tck+edge} {vdd} {start+82*tck} {vdd} {start+82*tck+edge} 0
+ {start+86*tck} 0 {start+86*tck+edge} {vdd} {start+89*tck} {vdd} {start+89*tck+edge} 0
+ {start+94*tck} 0 {start+94*tck+edge} {vdd} {start+97*tck} {vdd} {start+97*tck+edge} 0
+ {start+101*tck} 0 {start+101*tck+edge} {vdd} {start+104*tck} {vdd} {start+104*tck+edge} 0
+ {start+109*tck} 0 {start+109*tck+edge} {vdd} {start+112*tck} {vdd} {start+112*tck+edge} 0
+ {start+116*tck} 0 {start+116*tck+edge} {vdd} {start+119*tck} {vdd} {start+119*tck+edge} 0
+ {start+124*tck} 0 {start+124*tck+edge} {vdd} {start+127*tck} {vdd} {start+127*tck+edge} 0
+ {start+131*tck} 0 {start+131*tck+edge} {vdd} {start+134*tck} {vdd} {start+134*tck+edge} 0
+ {start+139*tck} 0 {start+139*tck+edge} {vdd} {start+142*tck} {vdd} {start+142*tck+edge} 0
+ {start+147*tck} 0 {start+147*tck+edge} {vdd} {start+150*tck} {vdd} {start+150*tck+edge} 0
+ {start+155*tck} 0 {start+155*tck+edge} {vdd} {start+158*tck} {vdd} {start+158*tck+edge} 0
+ {start+163*tck} 0 {start+163*tck+edge} {vdd} {start+166*tck} {vdd} {start+166*tck+edge} 0
+ {start+171*tck} 0 {start+171*tck+edge} {vdd} {start+174*tck} {vdd} {start+174*tck+edge} 0
+ {start+179*tck} 0 {start+179*tck+edge} {vdd} {start+182*tck} {vdd} {start+182*tck+edge} 0
+ {start+186*tck} 0 {start+186*tck+edge} {vdd} {start+189*tck} {vdd} {start+189*tck+edge} 0
+ {start+194*tck} 0 {start+194*tck+edge} {vdd} {start+197*tck} {vdd} {start+197*tck+edge} 0
+ {start+202*tck} 0 {start+202*tck+edge} {vdd} {start+205*tck} {vdd} {start+205*tck+edge} 0
+ {start+210*tck} 0 {start+210*tck+edge} {vdd} {start+213*tck} {vdd} {start+213*tck+edge} 0
+ {start+218*tck} 0 {start+218*tck+edge} {vdd} {start+221*tck} {vdd} {start+221*tck+edge} 0
+ {start+225*tck} 0 {start+225*tck+edge} {vdd} {start+228*tck} {vdd} {start+228*tck+edge} 0
+ {start+233*tck} 0 {start+233*tck+edge} {vdd} {start+236*tck} {vdd} {start+236*tck+edge} 0
+ {start+240*tck} 0 {start+240*tck+edge} {vdd} {start+243*tck} {vdd} {start+243*tck+edge} 0
+ {start+248*tck} 0 {start+248*tck+edge} {vdd} {start+251*tck} {vdd} {start+251*tck+edge} 0
+ {start+255*tck} 0 {start+255*tck+edge} {vdd} {start+258*tck} {vdd} {start+258*tck+edge} 0
+ {start+263*tck} 0 {start+263*tck+edge} {vdd} {start+266*tck} {vdd} {start+266*tck+edge} 0
+ {start+270*tck} 0 {start+270*tck+edge} {vdd} {start+273*tck} {vdd} {start+273*tck+edge} 0
+ {start+278*tck} 0 {start+278*tck+edge} {vdd} {start+281*tck} {vdd} {start+281*tck+edge} 0
+ {start+286*tck} 0 {start+286*tck+edge} {vdd} {start+289*tck} {vdd} {start+289*tck+edge} 0
+ {start+294*tck} 0 {start+294*tck+edge} {vdd} {start+297*tck} {vdd} {start+297*tck+edge} 0
+ {start+302*tck} 0 {start+302*tck+edge} {vdd} {start+305*tck} {vdd} {start+305*tck+edge} 0
+ {start+310*tck} 0 {start+310*tck+edge} {vdd} {start+313*tck} {vdd} {start+313*tck+edge} 0
+ {start+318*tck} 0 {start+318*tck+edge} {vdd} {start+321*tck} {vdd} {start+321*tck+edge} 0
+ {start+325*tck} 0 {start+325*tck+edge} {vdd} {start+328*tck} {vdd} {start+328*tck+edge} 0
+ {start+333*tck} 0 {start+333*tck+edge} {vdd} {start+336*tck} {vdd} {start+336*tck+edge} 0
+ {start+341*tck} 0 {start+341*tck+edge} {vdd} {start+344*tck} {vdd} {start+344*tck+edge} 0
+ {start+349*tck} 0 {start+349*tck+edge} {vdd} {start+352*tck} {vdd} {start+352*tck+edge} 0
+ {start+357*tck} 0 {start+357*tck+edge} {vdd} {start+360*tck} {vdd} {start+360*tck+edge} 0
+ {start+364*tck} 0 {start+364*tck+edge} {vdd} {start+367*tck} {vdd} {start+367*tck+edge} 0
+ {start+372*tck} 0 {start+372*tck+edge} {vdd} {start+375*tck} {vdd} {start+375*tck+edge} 0
+ {start+379*tck} 0 {start+379*tck+edge} {vdd} {start+382*tck} {vdd} {start+382*tck+edge} 0
+ {start+387*tck} 0 {start+387*tck+edge} {vdd} {start+390*tck} {vdd} {start+390*tck+edge} 0
+ {start+394*tck} 0 {start+394*tck+edge} {vdd} {start+397*tck} {vdd} {start+397*tck+edge} 0
+ {start+402*tck} 0 {start+402*tck+edge} {vdd} {start+405*tck} {vdd} {start+405*tck+edge} 0
+ {start+409*tck} 0 {start+409*tck+edge} {vdd} {start+412*tck} {vdd} {start+412*tck+edge} 0
+ {start+417*tck} 0 {start+417*tck+edge} {vdd} {start+420*tck} {vdd} {start+420*tck+edge} 0
+ )

* Before the sequence, 21 counts of 8 run while trim is trained.
vwarm  warm_pulse  0 pulse(0 {vdd} 5n {edge} {edge} {3*tck-edge} {8*tck})
vwen   warm_enable 0 pwl(0 {vdd} {start-4*tck} {vdd} {start-4*tck+edge} 0)
xwand  warm        warm_pulse warm_enable vdd 0 sg13g2_and2_1
xwor   reload_mix  reload_source warm vdd 0 sg13g2_or2_1
xbin   in     reload_mix vdd 0 sg13g2_buf_2

* ref at 50 MHz, rising 3 ns after the first warm-up edge. The count
* sequence moves in against it, as a fixed code does not follow the counts.
vrefgen refgen 0     pulse(0 {vdd} 8n 50p 50p 9.95n 20n)
rrefgen refgen refpad 50
xrefrx ref    refpad vdd 0 sg13g2_buf_2

* Codes change 1 ns after in falls, once the DTC has fired.
vcs6   cs6  0 pwl(0 0 {start+134*tck+1n} 0 {start+134*tck+1n+edge} {vdd})
vcs5   cs5  0 pwl(0 0 {start+273*tck+1n} 0 {start+273*tck+1n+edge} {vdd})
xbc6   code6  cs6    vdd 0 sg13g2_buf_1
xbc5   code5  cs5    vdd 0 sg13g2_buf_1
xbc4   code4  cs5    vdd 0 sg13g2_buf_1
xbc3   code3  cs5    vdd 0 sg13g2_buf_1
xbc2   code2  cs5    vdd 0 sg13g2_buf_1
xbc1   code1  cs5    vdd 0 sg13g2_buf_1
xbc0   code0  cs5    vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* device and load
* ------------------------------------------------------------------------------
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

xdtc   vddd 0 ibias ref in code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 out late dtc
cpfd   out    0      15f
cwire  out    0      10f

clate  late   0      5f

.csparam vdd = {vdd}
.options method=trap
.tran 25p {1062n+warm_count*8*tck} 0 25p

.control
* The node vdd hides the parameter once a run has its plot.
set supply = "$&vdd"
let half = $supply / 2

* trim search as the logic runs it, MSB first, four reference periods a bit
let trim_code = 0
let weight = 16
let finish = 87.5e-9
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
  let weight = weight / 2
  let finish = finish + 80e-9
end
resume
echo "trim_code = $&trim_code"

let count = 55
let delays = vector(count)

* delay of every edge
* Edges are timed from the generator, whose corners ngspice steps on exactly.
* Timed from in, a ref edge within 0.2 ns of it moved the reading by up to
* 3 ps at the 25 ps step, and not at a 5 ps step.
let k = 0
while k < count
  let edge = k + 1
  let fired = k + 1 + warm_count
  meas tran rise trig v(reload_source) val=$&half rise=$&edge targ v(out) val=$&half rise=$&fired
  let delays[k] = rise
  let k = k + 1
end
if vecmin(delays) <= 0 or vecmax(delays) >= high
  echo "error: out did not fire once for every edge while in was high"
end

* spread per code over the single and alternating 7s
let ps = delays * 1e12
let spread_0_ps = vecmax(ps[4,17]) - vecmin(ps[4,17])
let spread_64_ps = vecmax(ps[22,35]) - vecmin(ps[22,35])
let spread_127_ps = vecmax(ps[40,54]) - vecmin(ps[40,54])
let memory_spread_ps = max(spread_0_ps, max(spread_64_ps, spread_127_ps))

* shift after a single 7, and after 7 against after 8 when they alternate
let single_0_ps = ps[6] - ps[5]
let single_64_ps = ps[24] - ps[23]
let single_127_ps = ps[42] - ps[41]
let alternate_0_ps = ps[17] - ps[16]
let alternate_64_ps = ps[35] - ps[34]
let alternate_127_ps = ps[53] - ps[52]

* LSB at this reload rate, from the means over each code
let mean_0 = mean(ps[4,17])
let mean_127 = mean(ps[40,54])
let rate_lsb_ps = (mean_127 - mean_0) / 127

echo "memory_spread_ps = $&memory_spread_ps"
echo "spread_0_ps = $&spread_0_ps"
echo "spread_64_ps = $&spread_64_ps"
echo "spread_127_ps = $&spread_127_ps"
echo "single_0_ps = $&single_0_ps"
echo "single_64_ps = $&single_64_ps"
echo "single_127_ps = $&single_127_ps"
echo "alternate_0_ps = $&alternate_0_ps"
echo "alternate_64_ps = $&alternate_64_ps"
echo "alternate_127_ps = $&alternate_127_ps"
echo "rate_lsb_ps = $&rate_lsb_ps"

* delay of every edge, for the record
let k = 0
while k < count
  let d = ps[k]
  echo "edge $&k delay $&d ps"
  let k = k + 1
end
.endc
.end
