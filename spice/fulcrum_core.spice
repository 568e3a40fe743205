* ==============================================================================
* fulcrum_core.spice  analog core of the clock generator
* ==============================================================================
* Included by benches; never listed as a cell.

.subckt fulcrum_core vdd vss ref bias_enable pump_enable pfd_reset limit
+ pre3 pre2 pre1 pre0 icp2 icp1 icp0 bnd3 bnd2 bnd1 bnd0 n3 n2 n1 n0 sync
+ code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
+ m2 m1 m0 mld oe vctrl ckdiv wide bbq late ckfwd

* bias and oscillator
xbias  vdd vss bias_enable vctrl ibias vring vcobias
xring  vring vdd vss bnd3 bnd2 bnd1 bnd0 ckvco ckvcob ring

* feedback path
xdiv2  vdd vss ckvco ckp ckpb div2
xdummy ckvcob_dummy ckvcob vdd vss sg13g2_inv_2  $ same 3.72 um of clock gate as div2, loads ckvcob like ckvco
xfbdiv vdd vss ckp n3 n2 n1 n0 sync ref reload ckdiv fbdiv
xdtc   vdd vss ibias ref reload code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 fbdtc late dtc

* detectors, pump and filter
xpfd   vdd vss ref fbdtc pfd_reset limit up upb dn dnb wide pfd
xbbpd  vdd vss ref fbdtc bbq bbpd
xcp    vdd vss ibias up upb dn dnb pump_enable pre3 pre2 pre1 pre0 icp2 icp1 icp0 vctrl cp
xlf    vctrl vss lf

* forwarded clock
xodiv  vdd vss ckvco ckvcob m2 m1 m0 mld ckodiv odiv
xckbuf vdd vss ckodiv oe ckfwd ckbuf

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
* Routes between blocks at about 0.2 fF/um, lengths estimated from a floorplan
* with the blocks around the C1 plate.
cwckvco  ckvco  vss 20f  $ ring to div2 and odiv, about 100 um
cwckvcob ckvcob vss 20f  $ ring to odiv and its dummy, equal to ckvco
cwckp    ckp    vss 8f   $ div2 to fbdiv, about 40 um
cwreload reload vss 12f  $ fbdiv to the DTC, about 60 um
cwfbdtc  fbdtc  vss 12f  $ DTC to pfd and bbpd, about 60 um
cwref    ref    vss 24f  $ core edge to pfd, bbpd, fbdiv and the DTC, about 120 um
cwup     up     vss 10f  $ pfd to cp, about 50 um, all four equal
cwupb    upb    vss 10f
cwdn     dn     vss 10f
cwdnb    dnb    vss 10f
cwibias  ibias  vss 30f  $ vcobias to cp and the DTC, about 150 um
cwckodiv ckodiv vss 10f  $ odiv to ckbuf, about 50 um
cwckdiv  ckdiv  vss 20f  $ fbdiv to the logic at the core edge, about 100 um
cwlate   late   vss 20f  $ DTC to the logic at the core edge, about 100 um
.ends fulcrum_core
