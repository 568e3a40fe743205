cp  pump mismatch, leakage and code 4 current
* ==============================================================================
* cp.sp  pump sign-off figures
* ==============================================================================
.include ../spice/cp.spice
.include ../spice/vcobias.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* Each pump takes ibias from a vcobias of its own, as in the core. A resistor
* stands in for the ring on vring, and the bias vctrl sits at mid-window.
vdd     vdd    0      {vdd}
vbc     bctrl  0      0.6
xbiasu  vdd    0      vdd    bctrl  ibup   bringu vcobias
xbiasd  vdd    0      vdd    bctrl  ibdn   bringd vcobias
rbringu bringu 0      700
rbringd bringd 0      700

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
vhi   hi  0 {vdd}
ven   ens 0 {vdd}
vp3   p3s 0 0
vp2   p2s 0 0
vp1   p1s 0 0
vp0   p0s 0 0
vc2   c2s 0 0
vc1   c1s 0 0
vc0   c0s 0 0
xben  en   ens vdd 0 sg13g2_buf_2
xbp3  pre3 p3s vdd 0 sg13g2_buf_2
xbp2  pre2 p2s vdd 0 sg13g2_buf_2
xbp1  pre1 p1s vdd 0 sg13g2_buf_2
xbp0  pre0 p0s vdd 0 sg13g2_buf_2
xbc2  icp2 c2s vdd 0 sg13g2_buf_2
xbc1  icp1 c1s vdd 0 sg13g2_buf_2
xbc0  icp0 c0s vdd 0 sg13g2_buf_2
xbhi  on   hi  vdd 0 sg13g2_buf_2
xblo  off  0   vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Two pumps, one sourcing and one sinking
* ------------------------------------------------------------------------------
vvc   vc  0 0.6
vmup  vc  vcup 0
vmdn  vc  vcdn 0
xup   vdd 0 ibup  on off off on  en pre3 pre2 pre1 pre0 icp2 icp1 icp0 vcup cp
xdn   vdd 0 ibdn  off on on  off en pre3 pre2 pre1 pre0 icp2 icp1 icp0 vcdn cp

.control
op
let vs = v(vdd)
set vsup = "$&vs"

* every code across 0.3 to 0.9 V
foreach code 0 1 2 3 4 5 6 7
  let v0 = ($code % 2) * $vsup
  let v1 = (floor($code / 2) % 2) * $vsup
  let v2 = floor($code / 4) * $vsup
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  dc vvc 0.3 0.9 0.01
  let iup = -i(vmup)
  let idn = i(vmdn)
  let mm = 200 * abs(iup - idn) / (iup + idn)
end
let worst = max(max(max(vecmax(dc1.mm), vecmax(dc2.mm)), max(vecmax(dc3.mm), vecmax(dc4.mm))), max(max(vecmax(dc5.mm), vecmax(dc6.mm)), max(vecmax(dc7.mm), vecmax(dc8.mm))))

* code 4 at 0.6 V
let icp4 = (dc5.iup[30] + dc5.idn[30]) * 0.5e6
echo mismatch_pct = $&worst
echo icp_code4_ua = $&icp4

* leakage with the pump disabled
alter ven dc = 0
dc vvc 0.3 0.9 0.01
let leak = max(abs(i(vmup)), abs(i(vmdn)))
let leakmax = vecmax(leak) * 1e9

echo leak_na = $&leakmax
.endc
.end
