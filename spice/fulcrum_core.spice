* ==============================================================================
* fulcrum_core.spice  analog core of the clock generator
* ==============================================================================
* Included by benches; never listed as a cell.

.subckt fulcrum_core vdd vss ref bias_enable pump_enable pfd_reset limit
+ pre3 pre2 pre1 pre0 icp2 icp1 icp0 bnd3 bnd2 bnd1 bnd0 n3 n2 n1 n0 sync
+ code6 code5 code4 code3 code2 code1 code0 m2 m1 m0 mld oe
+ vctrl ckdiv wide bbq ckfwd

* bias and oscillator
xbias  vdd vss bias_enable vctrl ibias vring vcobias
xring  vring vdd vss bnd3 bnd2 bnd1 bnd0 ckvco ckvcob ring

* feedback path
xdiv2  vdd vss ckvco ckp ckpb div2
xdummy ckvcob_dummy ckvcob vdd vss sg13g2_inv_2  $ same 3.72 um of clock gate as div2, loads ckvcob like ckvco
xfbdiv vdd vss ckp n3 n2 n1 n0 sync ref reload ckdiv fbdiv
xdtc   vdd vss ibias reload code6 code5 code4 code3 code2 code1 code0 fbdtc dtc

* detectors, pump and filter
xpfd   vdd vss ref fbdtc pfd_reset limit up upb dn dnb wide pfd
xbbpd  vdd vss ref fbdtc bbq bbpd
xcp    vdd vss ibias up upb dn dnb pump_enable pre3 pre2 pre1 pre0 icp2 icp1 icp0 vctrl cp
xlf    vctrl vss lf

* forwarded clock
xodiv  vdd vss ckvco ckvcob m2 m1 m0 mld ckodiv odiv
xckbuf vdd vss ckodiv oe ckfwd ckbuf
.ends fulcrum_core
