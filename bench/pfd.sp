pfd  reset pulse, lim cap, wide threshold and bbpd offset
* ==============================================================================
* pfd.sp  pfd and bbpd sign-off figures
* ==============================================================================

.include ../spice/pfd.spice
.include ../spice/bbpd.spice

.option method=trap

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
vsup  sup   0 {vdd}
vpfd  vpfd  0 {vdd}
vbbpd vbbpd 0 {vdd}

* ------------------------------------------------------------------------------
* pfd stimulus through kit buffers
* ------------------------------------------------------------------------------
vref refsrc 0 pulse(0 {vdd} 2.5n 40p 40p 9.96n 20n)
vfb  fbsrc  0 pulse(0 {vdd} 2.5n 40p 40p 9.96n 20n)
vrst rstsrc 0 pulse({vdd} 0 1.5n 40p 40p 1u 2u)
vlim limsrc 0 {vdd}
xbref ref refsrc sup 0 sg13g2_buf_2
xbfb  fb  fbsrc  sup 0 sg13g2_buf_2
xbrst rst rstsrc sup 0 sg13g2_buf_1
xblim lim limsrc sup 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* bbpd stimulus
* ------------------------------------------------------------------------------
* Two bbpd copies get their own edges, so their offset search runs in the same
* transients as the wide search. A first ck edge 0.3 ns early or late leaves q
* low in one copy and high in the other before the edge under test at 2.5 ns,
* because the kit flop decides with some hysteresis.
vbbd  bbdsrc  0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
vbbc0 bbc0src 0 pulse(0 {vdd} 0.2n 40p 40p 0.96n 2.3n)
vbbc1 bbc1src 0 pulse(0 {vdd} 0.8n 40p 40p 0.96n 1.7n)
xbbbd  bbd  bbdsrc  sup 0 sg13g2_buf_2
xbbbc0 bbc0 bbc0src sup 0 sg13g2_buf_2
xbbbc1 bbc1 bbc1src sup 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* blocks and loads
* ------------------------------------------------------------------------------
xpfd   vpfd 0 ref fb rst lim up upb dn dnb wide pfd
xbbpd0 vbbpd 0 bbd bbc0 q0 bbpd
xbbpd1 vbbpd 0 bbd bbc1 q1 bbpd
cup   up   0 12f
cupb  upb  0 12f
cdn   dn   0 12f
cdnb  dnb  0 12f
cwide wide 0 5f
cq0   q0   0 5f
cq1   q1   0 5f

.control
* ------------------------------------------------------------------------------
* reset pulse at zero error
* ------------------------------------------------------------------------------
* Every run starts from uic with rst held for 1.5 ns, and sources are changed
* with alter. The operating point and a reparse of the models each cost more
* than the run itself. The delay chains flush their start-up pulse while rst
* is high, and every figure is taken after the first edge at 2.5 ns.
tran 5p 5n 0 10p uic
meas tran vsupply avg v(sup) from=0.3n to=0.5n
let halfvalue = vsupply/2
set half = "$&halfvalue"
set high = "$&vsupply"
meas tran upw trig v(up) val=$half rise=1 td=2.3n targ v(up) val=$half fall=1 td=2.3n
meas tran dnw trig v(dn) val=$half rise=1 td=2.3n targ v(dn) val=$half fall=1 td=2.3n
let pulse = 0.5*(upw+dnw)*1e9
set reset_pulse = "$&pulse"

* ------------------------------------------------------------------------------
* lim cap with ref missing
* ------------------------------------------------------------------------------
* The ref edge is moved past the end of the run, so dn is set by fb alone.
alter @vref[pulse] = [ 0 $high 100n 40p 40p 9.96n 20n ]
tran 5p 8n 0 10p uic
meas tran capw trig v(dn) val=$half rise=1 td=2.3n targ v(dn) val=$half fall=1 td=2.3n
let cap = capw*1e9
set lim_cap = "$&cap"
alter @vref[pulse] = [ 0 $high 2.5n 40p 40p 9.96n 20n ]

* ------------------------------------------------------------------------------
* wide threshold and bbpd offset by bisection
* ------------------------------------------------------------------------------
* Step 0 and step 1 check the bracket ends, later steps halve it.
* Comparisons use gt and lt because > and < redirect output in the control
* language.
set widelow = 0.2e-9
set widehigh = 1.0e-9
set bblow = -60e-12
set bbhigh = 140e-12
set bb0low = $bblow
set bb0high = $bbhigh
set bb1low = $bblow
set bb1high = $bbhigh
set checks = 0
set step = 0
repeat 8
  if $step = 0
    set widetry = $widelow
    set bb0try = $bblow
    set bb1try = $bblow
  end
  if $step = 1
    set widetry = $widehigh
    set bb0try = $bbhigh
    set bb1try = $bbhigh
  end
  if $step gt 1
    let middle = 0.5*($widelow+$widehigh)
    set widetry = "$&middle"
    let middle = 0.5*($bb0low+$bb0high)
    set bb0try = "$&middle"
    let middle = 0.5*($bb1low+$bb1high)
    set bb1try = "$&middle"
  end
  let edge = 2.5e-9 + $widetry
  alter @vfb[pulse] = [ 0 $high $&edge 40p 40p 9.96n 20n ]
  let edge = 0.2e-9 + $bb0try
  alter @vbbc0[pulse] = [ 0 $high $&edge 40p 40p 0.96n 2.3n ]
  let edge = 0.8e-9 + $bb1try
  alter @vbbc1[pulse] = [ 0 $high $&edge 40p 40p 0.96n 1.7n ]
  tran 5p 5n 0 10p uic
  meas tran tref when v(ref)=$half rise=1 td=2.3n
  meas tran tfb when v(fb)=$half rise=1 td=2.3n
  meas tran tbbd when v(bbd)=$half rise=1 td=2.2n
  meas tran tbbc0 when v(bbc0)=$half rise=1 td=2.2n
  meas tran tbbc1 when v(bbc1)=$half rise=1 td=2.2n
  meas tran widev find v(wide) at=4.9n
  meas tran q0v find v(q0) at=4n
  meas tran q1v find v(q1) at=4n
  meas tran q0prior find v(q0) at=2.2n
  meas tran q1prior find v(q1) at=2.2n
  let widepin = tfb-tref
  let bb0pin = tbbc0-tbbd
  let bb1pin = tbbc1-tbbd
  let widehit = widev gt $half
  let q0hit = q0v gt $half
  let q1hit = q1v gt $half
  let prior0 = q0prior lt $half
  let prior1 = q1prior gt $half
  if $step = 0
    let count = $checks + 3 - widehit - q0hit - q1hit + prior0 + prior1
    set checks = "$&count"
    set widelowpin = "$&widepin"
    set bb0lowpin = "$&bb0pin"
    set bb1lowpin = "$&bb1pin"
  end
  if $step = 1
    let count = $checks + widehit + q0hit + q1hit + prior0 + prior1
    set checks = "$&count"
    set widehighpin = "$&widepin"
    set bb0highpin = "$&bb0pin"
    set bb1highpin = "$&bb1pin"
  end
  if $step gt 1
    let high = widehit*$widetry + (1-widehit)*$widehigh
    let low = widehit*$widelow + (1-widehit)*$widetry
    let highpin = widehit*widepin + (1-widehit)*$widehighpin
    let lowpin = widehit*$widelowpin + (1-widehit)*widepin
    set widehigh = "$&high"
    set widelow = "$&low"
    set widehighpin = "$&highpin"
    set widelowpin = "$&lowpin"
    let high = q0hit*$bb0try + (1-q0hit)*$bb0high
    let low = q0hit*$bb0low + (1-q0hit)*$bb0try
    let highpin = q0hit*bb0pin + (1-q0hit)*$bb0highpin
    let lowpin = q0hit*$bb0lowpin + (1-q0hit)*bb0pin
    set bb0high = "$&high"
    set bb0low = "$&low"
    set bb0highpin = "$&highpin"
    set bb0lowpin = "$&lowpin"
    let high = q1hit*$bb1try + (1-q1hit)*$bb1high
    let low = q1hit*$bb1low + (1-q1hit)*$bb1try
    let highpin = q1hit*bb1pin + (1-q1hit)*$bb1highpin
    let lowpin = q1hit*$bb1lowpin + (1-q1hit)*bb1pin
    set bb1high = "$&high"
    set bb1low = "$&low"
    set bb1highpin = "$&highpin"
    set bb1lowpin = "$&lowpin"
  end
  let next = $step + 1
  set step = "$&next"
end

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
if $checks lt 10
  echo "error: a search bracket does not hold its end values"
end
let threshold = 0.5*($widelowpin+$widehighpin)*1e9
let rising = 0.5*($bb0lowpin+$bb0highpin)*1e12
let falling = 0.5*($bb1lowpin+$bb1highpin)*1e12
let offset = 0.5*(rising+falling)
let hysteresis = falling-rising
echo "reset_pulse_ns = $reset_pulse"
echo "lim_cap_ns = $lim_cap"
echo "wide_threshold_ns = $&threshold"
echo "bbpd_offset_ps = $&offset"
echo "bbpd_hysteresis_ps = $&hysteresis"
.endc
.end
