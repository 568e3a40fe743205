pfd_widths  pfd pulse widths, hold, acquisition and power
* ==============================================================================
* pfd_widths.sp  pfd pulse widths, hold, acquisition and power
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
* stimulus through kit buffers
* ------------------------------------------------------------------------------
vref refsrc 0 pulse(0 {vdd} 2.5n 40p 40p 9.96n 20n)
vfb  fbsrc  0 pulse(0 {vdd} 2.5n 40p 40p 9.96n 20n)
vrst rstsrc 0 pulse({vdd} 0 1.5n 40p 40p 1u 2u)
vlim limsrc 0 pulse(0 {vdd} 0.1n 40p 40p 1u 2u)
xbref ref refsrc sup 0 sg13g2_buf_2
xbfb  fb  fbsrc  sup 0 sg13g2_buf_2
xbrst rst rstsrc sup 0 sg13g2_buf_1
xblim lim limsrc sup 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* blocks and loads
* ------------------------------------------------------------------------------
xpfd  vpfd 0 ref fb rst lim up upb dn dnb wide pfd
xbbpd vbbpd 0 ref fb q bbpd
cup   up   0 12f
cupb  upb  0 12f
cdn   dn   0 12f
cdnb  dnb  0 12f
cwide wide 0 5f
cq    q    0 5f

.control
* ------------------------------------------------------------------------------
* zero error over one reference period
* ------------------------------------------------------------------------------
* Runs start from uic with rst held for 1.5 ns, so the delay chains flush their
* start-up pulse, and sources change with alter to skip the reparse.
* Comparisons use gt and lt because > and < redirect output.
tran 5p 23n 0 10p uic
meas tran vsupply avg v(sup) from=0.1n to=0.2n
let halfvalue = vsupply/2
set half = "$&halfvalue"
set high = "$&vsupply"
meas tran upw trig v(up) val=$half rise=1 td=2.3n targ v(up) val=$half fall=1 td=2.3n
meas tran dnw trig v(dn) val=$half rise=1 td=2.3n targ v(dn) val=$half fall=1 td=2.3n
meas tran uprise when v(up)=$half rise=1 td=2.3n
meas tran upbfall when v(upb)=$half fall=1 td=2.3n
meas tran upfall when v(up)=$half fall=1 td=2.3n
meas tran upbrise when v(upb)=$half rise=1 td=2.3n
meas tran dnrise when v(dn)=$half rise=1 td=2.3n
meas tran dnfall when v(dn)=$half fall=1 td=2.3n
meas tran ipfd avg i(vpfd) from=2.3n to=22.3n
meas tran ibbpd avg i(vbbpd) from=2.3n to=22.3n
let reset_pulse = 0.5*(upw+dnw)*1e9
let pfd_power = -ipfd*vsupply*1e3
let bbpd_power = -ibbpd*vsupply*1e3
let pair_rise = (upbfall-uprise)*1e12
let pair_fall = (upbrise-upfall)*1e12
let updn_rise = (dnrise-uprise)*1e12
let updn_fall = (dnfall-upfall)*1e12
echo "reset_pulse_ns = $&reset_pulse"
echo "pfd_power_mw = $&pfd_power"
echo "bbpd_power_mw = $&bbpd_power"
echo "up_pair_rise_skew_ps = $&pair_rise"
echo "up_pair_fall_skew_ps = $&pair_fall"
echo "up_dn_rise_skew_ps = $&updn_rise"
echo "up_dn_fall_skew_ps = $&updn_fall"

* ------------------------------------------------------------------------------
* phase errors
* ------------------------------------------------------------------------------
alter @vfb[pulse] = [ 0 $high 2.6n 40p 40p 9.96n 20n ]
tran 5p 5n 0 10p uic
meas tran upw trig v(up) val=$half rise=1 td=2.3n targ v(up) val=$half fall=1 td=2.3n
meas tran dnw trig v(dn) val=$half rise=1 td=2.3n targ v(dn) val=$half fall=1 td=2.3n
meas tran tref when v(ref)=$half rise=1 td=2.3n
meas tran tfb when v(fb)=$half rise=1 td=2.3n
let upns = upw*1e9
let dnns = dnw*1e9
let net = (upw-dnw)*1e12
let pin = (tfb-tref)*1e12
echo "up_ns_plus100 = $&upns"
echo "dn_ns_plus100 = $&dnns"
echo "up_minus_dn_ps_plus100 = $&net"
echo "pin_error_ps_plus100 = $&pin"

alter @vfb[pulse] = [ 0 $high 2.4n 40p 40p 9.96n 20n ]
tran 5p 5n 0 10p uic
meas tran upw trig v(up) val=$half rise=1 td=2.3n targ v(up) val=$half fall=1 td=2.3n
meas tran dnw trig v(dn) val=$half rise=1 td=2.3n targ v(dn) val=$half fall=1 td=2.3n
meas tran tref when v(ref)=$half rise=1 td=2.3n
meas tran tfb when v(fb)=$half rise=1 td=2.3n
let upns = upw*1e9
let dnns = dnw*1e9
let net = (upw-dnw)*1e12
let pin = (tfb-tref)*1e12
echo "up_ns_minus100 = $&upns"
echo "dn_ns_minus100 = $&dnns"
echo "up_minus_dn_ps_minus100 = $&net"
echo "pin_error_ps_minus100 = $&pin"

alter @vfb[pulse] = [ 0 $high 2.51n 40p 40p 9.96n 20n ]
tran 5p 5n 0 10p uic
meas tran upw trig v(up) val=$half rise=1 td=2.3n targ v(up) val=$half fall=1 td=2.3n
meas tran dnw trig v(dn) val=$half rise=1 td=2.3n targ v(dn) val=$half fall=1 td=2.3n
meas tran tref when v(ref)=$half rise=1 td=2.3n
meas tran tfb when v(fb)=$half rise=1 td=2.3n
let upns = upw*1e9
let dnns = dnw*1e9
let net = (upw-dnw)*1e12
let pin = (tfb-tref)*1e12
echo "up_ns_plus10 = $&upns"
echo "dn_ns_plus10 = $&dnns"
echo "up_minus_dn_ps_plus10 = $&net"
echo "pin_error_ps_plus10 = $&pin"

alter @vfb[pulse] = [ 0 $high 2.49n 40p 40p 9.96n 20n ]
tran 5p 5n 0 10p uic
meas tran upw trig v(up) val=$half rise=1 td=2.3n targ v(up) val=$half fall=1 td=2.3n
meas tran dnw trig v(dn) val=$half rise=1 td=2.3n targ v(dn) val=$half fall=1 td=2.3n
meas tran tref when v(ref)=$half rise=1 td=2.3n
meas tran tfb when v(fb)=$half rise=1 td=2.3n
let upns = upw*1e9
let dnns = dnw*1e9
let net = (upw-dnw)*1e12
let pin = (tfb-tref)*1e12
echo "up_ns_minus10 = $&upns"
echo "dn_ns_minus10 = $&dnns"
echo "up_minus_dn_ps_minus10 = $&net"
echo "pin_error_ps_minus10 = $&pin"

* ------------------------------------------------------------------------------
* hold, rst high through both edges
* ------------------------------------------------------------------------------
alter @vfb[pulse] = [ 0 $high 2.6n 40p 40p 9.96n 20n ]
alter @vrst[pulse] = [ $high 0 100n 40p 40p 1u 2u ]
tran 5p 5n 0 10p uic
meas tran upmax max v(up) from=2.3n to=5n
meas tran dnmax max v(dn) from=2.3n to=5n
let limit = 0.1*$high
let upheld = upmax lt limit
let dnheld = dnmax lt limit
let held = upheld*dnheld
echo "hold_outputs_low = $&held"
alter @vrst[pulse] = [ $high 0 1.5n 40p 40p 1u 2u ]

* ------------------------------------------------------------------------------
* acquisition, lim low with ref missing
* ------------------------------------------------------------------------------
alter @vref[pulse] = [ 0 $high 100n 40p 40p 9.96n 20n ]
alter @vlim[pulse] = [ 0 $high 100n 40p 40p 1u 2u ]
tran 5p 9n 0 10p uic
meas tran dnend find v(dn) at=8.9n
let uncapped = dnend gt $half
echo "lim_low_dn_still_high = $&uncapped"

* ------------------------------------------------------------------------------
* wide on the DN side
* ------------------------------------------------------------------------------
alter @vref[pulse] = [ 0 $high 3.3n 40p 40p 9.96n 20n ]
alter @vlim[pulse] = [ 0 $high 0.1n 40p 40p 1u 2u ]
alter @vfb[pulse] = [ 0 $high 2.5n 40p 40p 9.96n 20n ]
tran 5p 5.5n 0 10p uic
meas tran widelong find v(wide) at=5.4n
let longhit = widelong gt $half
set widelonghit = "$&longhit"
alter @vref[pulse] = [ 0 $high 2.7n 40p 40p 9.96n 20n ]
tran 5p 5.5n 0 10p uic
meas tran wideshort find v(wide) at=5.4n
let shortclear = wideshort lt $half
let dnwide = $widelonghit*shortclear
echo "wide_dn_800ps_set_200ps_clear = $&dnwide"
.endc
.end
