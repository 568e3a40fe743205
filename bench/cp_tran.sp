cp_tran  charge per reference cycle and power at lock
* ==============================================================================
* cp_tran.sp  charge per cycle and power at lock
* ==============================================================================
.include ../spice/cp.spice

.param tref=20n tpulse=0.4n tedge=40p

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vddp   vddp 0 {vdd}
vddd   vddd 0 {vdd}
iref   vdd  ibias 10u
xmb    ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Pump drive, up and dn together at lock
* ------------------------------------------------------------------------------
vups   ups  0 pulse(0 {vdd} 5n {tedge} {tedge} {tpulse} {tref})
vupbs  upbs 0 pulse({vdd} 0 5n {tedge} {tedge} {tpulse} {tref})
xbup   up   ups  vddd 0 sg13g2_buf_2
xbupb  upb  upbs vddd 0 sg13g2_buf_2
xbdn   dn   ups  vddd 0 sg13g2_buf_2
xbdnb  dnb  upbs vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------------------
vhi    hi   0 {vdd}
xbhi   on   hi  vddd 0 sg13g2_buf_2
xblo   off  0   vddd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Pumps held at 0.3, 0.6 and 0.9 V, code 4
* ------------------------------------------------------------------------------
vq3    vq3  0 0.3
vq6    vq6  0 0.6 ac 1
vq9    vq9  0 0.9
xcp3   vdd  0 ibias up upb dn dnb on off off on off off vq3 cp
xcp6   vddp 0 ibias up upb dn dnb on off off on off off vq6 cp
xcp9   vdd  0 ibias up upb dn dnb on off off on off off vq9 cp

.control
tran 10p 125n 0 20p

* net charge into vctrl over one reference cycle at lock
meas tran q3 integ i(vq3) from=104n to=124n
meas tran q6 integ i(vq6) from=104n to=124n
meas tran q9 integ i(vq9) from=104n to=124n
let qc3 = q3 * 1e15
let qc6 = q6 * 1e15
let qc9 = q9 * 1e15
echo qcycle_030_fc = $&qc3
echo qcycle_060_fc = $&qc6
echo qcycle_090_fc = $&qc9

* pump power while pulsing
meas tran ipump avg i(vddp) from=104n to=124n
meas tran vsup avg v(vddp) from=104n to=124n
let pwr = -ipump * vsup * 1e6
echo power_code4_uw = $&pwr

* capacitance the pump adds to vctrl
ac lin 1 1meg 1meg
let cvc = imag(i(vq6)) / (2 * pi * 1e6) * 1e15
let cvcabs = abs(cvc)
echo cvctrl_ff = $&cvcabs
.endc
.end
