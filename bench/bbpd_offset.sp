bbpd_offset  bbpd decision offset and hysteresis
* ==============================================================================
* bbpd_offset.sp  bbpd decision offset and hysteresis
* ==============================================================================

.include ../spice/bbpd.spice
.option method=trap

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
vsup  sup   0 {vdd}
vbbpd vbbpd 0 {vdd}

* ------------------------------------------------------------------------------
* stimulus through kit buffers
* ------------------------------------------------------------------------------
* A first ck edge 0.3 ns early or late leaves q low in one copy and high in
* the other before the edge under test at 2.5 ns.
vbbd  bbdsrc  0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
vbbc0 bbc0src 0 pulse(0 {vdd} 0.2n 40p 40p 0.96n 2.3n)
vbbc1 bbc1src 0 pulse(0 {vdd} 0.8n 40p 40p 0.96n 1.7n)
xbbbd  bbd  bbdsrc  sup 0 sg13g2_buf_2
xbbbc0 bbc0 bbc0src sup 0 sg13g2_buf_2
xbbbc1 bbc1 bbc1src sup 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* blocks and loads
* ------------------------------------------------------------------------------
xbbpd0 vbbpd 0 bbd bbc0 q0 bbpd
xbbpd1 vbbpd 0 bbd bbc1 q1 bbpd
cq0    q0 0 5f
cq1    q1 0 5f

.control
* ------------------------------------------------------------------------------
* bisection on the skew
* ------------------------------------------------------------------------------
* Runs start from uic and sources change with alter, to skip the operating
* point and the reparse. Comparisons use gt and lt because > and < redirect
* output in the control language.
tran 5p 4.2n 0 10p uic
meas tran vsupply avg v(sup) from=0.1n to=0.2n
let halfvalue = vsupply/2
set half = "$&halfvalue"
set high = "$&vsupply"
set bb0low = -60e-12
set bb0high = 140e-12
set bb1low = -60e-12
set bb1high = 140e-12
set checks = 0
set step = 0
repeat 11
  if $step = 0
    set bb0try = $bb0low
    set bb1try = $bb1low
  end
  if $step = 1
    set bb0try = $bb0high
    set bb1try = $bb1high
  end
  if $step gt 1
    let middle = 0.5*($bb0low+$bb0high)
    set bb0try = "$&middle"
    let middle = 0.5*($bb1low+$bb1high)
    set bb1try = "$&middle"
  end
  let edge = 0.2e-9 + $bb0try
  alter @vbbc0[pulse] = [ 0 $high $&edge 40p 40p 0.96n 2.3n ]
  let edge = 0.8e-9 + $bb1try
  alter @vbbc1[pulse] = [ 0 $high $&edge 40p 40p 0.96n 1.7n ]
  tran 5p 4.2n 0 10p uic
  meas tran tbbd when v(bbd)=$half rise=1 td=2.2n
  meas tran tbbc0 when v(bbc0)=$half rise=1 td=2.2n
  meas tran tbbc1 when v(bbc1)=$half rise=1 td=2.2n
  meas tran q0v find v(q0) at=4n
  meas tran q1v find v(q1) at=4n
  meas tran q0prior find v(q0) at=2.2n
  meas tran q1prior find v(q1) at=2.2n
  let bb0pin = tbbc0-tbbd
  let bb1pin = tbbc1-tbbd
  let q0hit = q0v gt $half
  let q1hit = q1v gt $half
  let prior0 = q0prior lt $half
  let prior1 = q1prior gt $half
  if $step = 0
    let count = $checks + 2 - q0hit - q1hit + prior0 + prior1
    set checks = "$&count"
    set bb0lowpin = "$&bb0pin"
    set bb1lowpin = "$&bb1pin"
  end
  if $step = 1
    let count = $checks + q0hit + q1hit + prior0 + prior1
    set checks = "$&count"
    set bb0highpin = "$&bb0pin"
    set bb1highpin = "$&bb1pin"
  end
  if $step gt 1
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
if $checks lt 8
  echo "error: a search bracket does not hold its end values"
end
let rising = 0.5*($bb0lowpin+$bb0highpin)*1e12
let falling = 0.5*($bb1lowpin+$bb1highpin)*1e12
let offset = 0.5*(rising+falling)
let hysteresis = falling-rising
echo "bbpd_offset_ps = $&offset"
echo "bbpd_hysteresis_ps = $&hysteresis"
echo "bbpd_rising_ps = $&rising"
echo "bbpd_falling_ps = $&falling"
.endc
.end
