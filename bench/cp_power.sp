cp_power  pump supply power idle at code 7 and in hold
* ==============================================================================
* cp_power.sp  idle and hold power
* ==============================================================================
.include ../spice/cp.spice
.include ../spice/vcobias.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vddp   vddp 0 {vdd}
* ibias from a vcobias, as in the core, with a resistor for the ring
vbc    bctrl 0 0.6
xbias  vdd  0 vdd bctrl ibias bring vcobias
rring  bring 0 700

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
vhi    hi   0 {vdd}
ven    ens  0 {vdd}
xbhi   on   hi  vdd 0 sg13g2_buf_2
xblo   off  0   vdd 0 sg13g2_buf_2
xben   en   ens vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Idle pump at code 7, vctrl held at 0.6 V
* ------------------------------------------------------------------------------
vq6    vq6  0 0.6
xcp6   vddp 0 ibias off on off on en off off off off on on on vq6 cp

.control
op
let p7 = -i(vddp) * v(vddp) * 1e6
echo power_code7_idle_uw = $&p7

alter ven dc = 0
op
let ph = -i(vddp) * v(vddp) * 1e6
echo power_hold_uw = $&ph
.endc
.end
