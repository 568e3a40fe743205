noise_pump  pump output noise with UP and DN on
* ==============================================================================
* noise_pump.sp  charge pump output noise at lock
* ==============================================================================
.include ../spice/cp.spice
.include ../spice/vcobias.spice

.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* ibias comes from a vcobias, so the reference noise reaches the pump as it
* does in the loop.

vdd      vdd    0      {vdd}
vbctrl   bctrl  0      0.6
xbias    vdd    0      vdd    bctrl  ibias  bring  vcobias
rbring   bring  0      700

* ------------------------------------------------------------------------------
* Static drive, code 4
* ------------------------------------------------------------------------------
* At lock UP and DN are both on for the reset pulse of every reference cycle,
* and the model scales this noise by that duty.

vhi      hi     0      {vdd}
vdnset   dnset  0      {vdd}
xbup     up     hi     vdd    0      sg13g2_buf_2
xbupb    upb    0      vdd    0      sg13g2_buf_2
xbdn     dn     dnset  vdd    0      sg13g2_buf_2
xbdnb    dnb    dnbset vdd    0      sg13g2_buf_2
vdnbset  dnbset 0      0
xbon     on     hi     vdd    0      sg13g2_buf_2
xboff    off    0      vdd    0      sg13g2_buf_2

* ------------------------------------------------------------------------------
* Pump with vctrl held at 0.6 V
* ------------------------------------------------------------------------------
* en high, preset code 0 (pre3 to pre0 low), icp code 4

xcp      vdd    0      ibias  up     upb    dn     dnb    on
+        off    off    off    off    on     off    off    vctrl  cp
vfctl    vctrl  0      dc 0.6 ac 1
hsense   sense  0      vfctl  1

* The operating point of .noise gave up after the default 100 iterations
* where op alone converged, so the limit is raised.
.options itl1=500

.control
set num_threads=1
set filetype=ascii
setplot const
let pump_current_ua = 0
let net_current_na = 0

* pump current with DN off, then both on
alter vdnset dc=0
alter vdnbset dc=$&supply
op
let pump_current_ua = abs(i(vfctl))*1e6
setplot const
destroy all
alter vdnset dc=$&supply
alter vdnbset dc=0
op
let net_current_na = i(vfctl)*1e9
setplot const
destroy all

noise v(sense) vfctl dec 4 1k 10g
setplot noise1
write pump
setplot const
destroy all

echo pump_current_ua = $&pump_current_ua
echo net_current_na = $&net_current_na
.endc

.end
