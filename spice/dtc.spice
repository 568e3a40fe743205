* ==============================================================================
* dtc.spice  constant-slope DTC with capacitor start level
* ==============================================================================

.subckt dtc vdd vss ibias ref in code6 code5 code4 code3 code2 code1 code0 out

* ------------------------------------------------------------------------------
* input drive
* ------------------------------------------------------------------------------
xinb   inb   in    vdd vss sg13g2_inv_1            $ one light load on in
xinp   inp   inb   vdd vss sg13g2_inv_4            $ drives the 8u reset gate

* The DAC and the ramp start two gate delays after the reset PMOS is driven
* off. A step taken while it still conducts is partly restored and gives a
* code-dependent start level.
xdel   del   inb   vdd vss sg13g2_inv_1            $ delay only
xindb  indb  del   vdd vss sg13g2_inv_2            $ fans out to eight gates

* ------------------------------------------------------------------------------
* ramp
* ------------------------------------------------------------------------------
xmrst  ramp  inp   vdd  vdd  sg13_lv_pmos w=8u  l=0.13u ng=4  as=2.72p  ad=2.72p  ps=18.72u  pd=18.72u  $ ramp back at vdd 3.5 ns after in falls
xsw    sw    indb  fired vdd vss sg13g2_nor2_2     $ drives the 24u switch gate
xmsw   ramp  sw    tail vss  sg13_lv_nmos w=24u l=0.13u ng=12 as=8.16p  ad=8.16p  ps=56.16u  pd=56.16u  $ low Vgs leaves the sink 0.4 V at the trip point

* The sink never stops. Outside the ramp, from the trip point until the next
* ramp start, its current is dumped to vdd. A sink that collapsed while in
* was low took about 25 ns to recover, so the delay followed the length of
* the previous count.
xdump  dump  sw    vdd vss sg13g2_inv_2            $ dump follows sw, so the two overlap at the ramp start
xmdump vdd   dump  tail vss  sg13_lv_nmos w=24u l=0.13u ng=12 as=8.16p  ad=8.16p  ps=56.16u  pd=56.16u  $ same as xmsw, tail stays put
xmsrc  tail  nbias deg  vss  sg13_lv_nmos w=31u l=0.5u  ng=31 as=10.54p ad=10.54p ps=83.08u  pd=83.08u  $ 31 fingers of the servo copy, about 300 uA
xrsrc  deg   vss   vss  rppd w=8u l=19.6u          $ 645 ohm, 0.2 V of degeneration against sink noise
xcfix  ramp  vss   cap_cmim w=26u l=26u            $ 1.0 pF, holds the code-0 start above the trip point

* ------------------------------------------------------------------------------
* reference phases
* ------------------------------------------------------------------------------
* track  ref and its delayed copy both high, the sample follows the servo ramp
* move   both low, the sample is passed to the held node
* rstb   low between the fall of ref and the fall of the delayed copy
xrefb  refb  ref   vdd vss sg13g2_inv_1            $ one light load on ref
xrefi  refi  refb  vdd vss sg13g2_inv_1
xdly1  refm  refi  vdd vss sg13g2_dlygate4sd3_1    $ two cells, about 0.8 ns at tt
xdly2  refd  refm  vdd vss sg13g2_dlygate4sd3_1
xrefdb refdb refd  vdd vss sg13g2_inv_1
xtrack track refb  refdb spent vdd vss sg13g2_nor3_1
xmove  move  refi  refd  vdd vss sg13g2_nor2_1

* The reset starts one buffer later than the end of track, so the sampling
* switch is open before the servo ramp is pulled back to vdd.
xlate  late  refb  vdd vss sg13g2_buf_1
xrst   rstb  late  refd  vdd vss sg13g2_nand2_1

* ------------------------------------------------------------------------------
* servo ramp
* ------------------------------------------------------------------------------
* One sink finger with its share of the ramp switch discharges its own cap
* from vdd over a reference period less the reset. The servo holds its end
* level at vdd/3, so the finger current is 2/3 vdd times xcs over that time
* and the LSB is set by the ratio of the unit to xcs.
xmfr   sramp rstb  vdd  vdd  sg13_lv_pmos w=4u  l=0.13u ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u   $ restores 0.8 V within 0.3 ns
xmfw   sramp vdd   ftail vss sg13_lv_nmos w=0.78u l=0.13u ng=1 as=0.27p ad=0.27p  ps=2.24u   pd=2.24u   $ one finger's share of xmsw, always on
xmfs   ftail ncopy fdeg vss  sg13_lv_nmos w=1u  l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ one xmsrc finger
xrfs   fdeg  vss   vss  rppd w=1u l=76.7u          $ 31 times xrsrc
xcs    sramp vss   cap_cmim w=12.1u l=12.1u        $ 0.22 pF, sets the LSB against the 7.8 fF unit

* After a pause of ref the servo ramp has run down to vss. A flop checks it
* at the rising edge of ref and skips that sample. The first sample after a
* 340 ns pause once moved code 127 by 360 ps.
xmsp   spentx sramp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p  ad=0.1p   ps=1.28u   pd=1.28u   $ trips near 0.47 V at tt, the ramp is near 0.8 V at the check
xmsn   spentx sramp vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p  ad=0.1p   ps=1.28u   pd=1.28u
xspent spent spentb refi spentx vdd vdd vss sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* sample and hold
* ------------------------------------------------------------------------------
* Both hold caps have their plus plate on vss. The plate node inside
* cap_cmim then sits on vss, and an .ic on sample or held is kept under uic.
xms1   sample track sramp vss sg13_lv_nmos w=1u  l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ the sample lags the ramp by about 0.2 ns
xch1   vss   sample cap_cmim w=8.16u l=8.16u       $ 0.1 pF
xms2   held  move  sample vss sg13_lv_nmos w=1u  l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ matches xms1
xch2   vss   held  cap_cmim w=5.77u l=5.77u        $ 0.05 pF, two thirds of the sample passed each period

* The reference input of the amplifier passes an equal switch and caps. xms2
* kicked held by 13 mV whenever move fell, and the servo then rippled at the
* reference rate, so the delay followed the phase of in against ref.
xcref  vss   vref  cap_cmim w=8.16u l=8.16u        $ matches xch1
xms3   vrefh move  vref  vss sg13_lv_nmos w=1u  l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ matches xms2
xch3   vss   vrefh cap_cmim w=5.77u l=5.77u        $ matches xch2

* ------------------------------------------------------------------------------
* servo amplifier
* ------------------------------------------------------------------------------
xrv1   vdd   vtop  vss  rppd w=1u l=100u           $ three equal units, 15 uA
xrv2   vtop  vref  vss  rppd w=1u l=100u
xrv3   vref  vss   vss  rppd w=1u l=100u

* tail and base current from ibias
xmref  pbias ibias vss  vss  sg13_lv_nmos w=1u  l=1u    ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ half the ibias diode, about 5 uA
xmpd   pbias pbias vdd  vdd  sg13_lv_pmos w=8u  l=2u    ng=2  as=2.72p  ad=2.72p  ps=17.36u  pd=17.36u
xmtail common pbias vdd vdd  sg13_lv_pmos w=0.8u l=2u   ng=1  as=0.27p  ad=0.27p  ps=2.28u   pd=2.28u   $ 0.5 uA, sets gm near 5 uS
xmbase nbias pbias vdd  vdd  sg13_lv_pmos w=6u  l=2u    ng=2  as=2.04p  ad=2.04p  ps=13.36u  pd=13.36u  $ 3.8 uA, the converter adds the rest and stays on at fast_hot_low

* integrating amplifier
xmpa   oa    held common vdd  sg13_lv_pmos w=2u  l=1u    ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ small gate on the 0.05 pF held node
xmpb   servo vrefh common vdd  sg13_lv_pmos w=2u  l=1u    ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmna   oa    oa    vss  vss  sg13_lv_nmos w=1u  l=2u    ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ long for gain
xmnb   servo oa    vss  vss  sg13_lv_nmos w=1u  l=2u    ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* The resistor adds a step to the integrated error. Without it the lag of the
* sink bias made the servo ring for more than 600 ns.
xrz    servo integ vss  rppd w=0.5u l=96u          $ 50 kohm
xcint  vss   integ cap_cmim w=23.1u l=23.1u        $ 0.8 pF, the servo settles in about 20 periods
xcp    vss   servo cap_cmim w=14.1u l=14.1u        $ 0.3 pF, 15 ns against the ripple that the step passes

* ------------------------------------------------------------------------------
* sink bias
* ------------------------------------------------------------------------------
xmcv   pmir  servo cdeg vss  sg13_lv_nmos w=4u  l=1u    ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u   $ wide, a low gate leaves the amplifier headroom at slow_cold
xrcv   cdeg  vss   vss  rppd w=1u l=104u           $ 27 kohm, 0.2 V at the top of the range
xmpc   pmir  pmir  vdd  vdd  sg13_lv_pmos w=8u  l=1u    ng=2  as=2.72p  ad=2.72p  ps=17.36u  pd=17.36u
xmpr   nbias pmir  vdd  vdd  sg13_lv_pmos w=8u  l=1u    ng=2  as=2.72p  ad=2.72p  ps=17.36u  pd=17.36u  $ 1:1 into the replica

* replica of one sink finger
xmrep  nbias nbias rdeg vss  sg13_lv_nmos w=1u  l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ one xmsrc finger
xrrep  rdeg  vss   vss  rppd w=1u l=76.7u          $ 31 times xrsrc
xcbias vss   nbias cap_cmim w=25.8u l=25.8u        $ 1.0 pF against switching kicks, plus plate on vss as for the holds

* The servo finger has its own gate node, a second copy of the replica. Its
* drain jumps by 0.2 V at each servo reset, and on nbias that kick moved the
* delay by up to 2 ps whenever the reference fell during a ramp.
xmpr2  ncopy pmir  vdd  vdd  sg13_lv_pmos w=8u  l=1u    ng=2  as=2.72p  ad=2.72p  ps=17.36u  pd=17.36u  $ matches xmpr
xmbas2 ncopy pbias vdd  vdd  sg13_lv_pmos w=6u  l=2u    ng=2  as=2.04p  ad=2.04p  ps=13.36u  pd=13.36u  $ matches xmbase
xmrep2 ncopy ncopy rdeg2 vss sg13_lv_nmos w=1u  l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ matches xmrep
xrrep2 rdeg2 vss   vss  rppd w=1u l=76.7u          $ matches xrrep
xccopy vss   ncopy cap_cmim w=14.1u l=14.1u        $ 0.3 pF, a 7 ns pole inside the servo loop

* ------------------------------------------------------------------------------
* start-level DAC
* ------------------------------------------------------------------------------
* A bit at 0 pulls its bottom plate from vdd to vss when the ramp starts, so
* the ramp begins lower and trips sooner. The unit is 7.8 fF.
xc6    ramp  bot6  cap_cmim w=18.24u l=18.24u      $ 64 units
xc5    ramp  bot5  cap_cmim w=9.12u  l=18.24u      $ 32 units
xc4    ramp  bot4  cap_cmim w=9.12u  l=9.12u       $ 16 units
xc3    ramp  bot3  cap_cmim w=4.56u  l=9.12u       $ 8 units
xc2    ramp  bot2  cap_cmim w=4.56u  l=4.56u       $ 4 units
xc1    ramp  bot1  cap_cmim w=2.28u  l=4.56u       $ 2 units
xc0    ramp  bot0  cap_cmim w=2.28u  l=2.28u       $ 1 unit, 5.2 um2

* bit gating
xg6    sel6  indb  code6 vdd vss sg13g2_nor2_2     $ drives the inv_16 input
xg5    sel5  indb  code5 vdd vss sg13g2_nor2_1     $ small loads from here down
xg4    sel4  indb  code4 vdd vss sg13g2_nor2_1
xg3    sel3  indb  code3 vdd vss sg13g2_nor2_1
xg2    sel2  indb  code2 vdd vss sg13g2_nor2_1
xg1    sel1  indb  code1 vdd vss sg13g2_nor2_1
xg0    sel0  indb  code0 vdd vss sg13g2_nor2_1

* bottom-plate drivers
xb6    bot6  sel6  vdd vss sg13g2_inv_16           $ sized to the plate load
xb5    bot5  sel5  vdd vss sg13g2_inv_8            $ of each bit
xb4    bot4  sel4  vdd vss sg13g2_inv_4
xb3    bot3  sel3  vdd vss sg13g2_inv_2
xb2    bot2  sel2  vdd vss sg13g2_inv_1
xb1    bot1  sel1  vdd vss sg13g2_inv_1
xb0    bot0  sel0  vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* trip point and output
* ------------------------------------------------------------------------------
xmcn   trip  ramp  vss  vss  sg13_lv_nmos w=4u  l=0.13u ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u   $ 4:1 skew puts the trip point near 0.45 V
xmcp   trip  ramp  vdd  vdd  sg13_lv_pmos w=1u  l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ weak pull-up of the skewed inverter
xo1    tripb trip  vdd vss sg13g2_inv_2            $ sharpens the slow trip edge
xo2    out   tripb vdd vss sg13g2_inv_4            $ 15 fF plus wire
xo3    fired tripb vdd vss sg13g2_inv_2            $ ends the ramp current
xmlat  ramp  trip  vss  vss  sg13_lv_nmos w=1u  l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ latches the ramp low, weak against xmrst

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
cwramp ramp  vss 30f
cwinp  inp   vss 3f
cwsw   sw    vss 3f
cwdump dump  vss 3f
cwfire fired vss 2f
cwindb indb  vss 8f
cwtail tail  vss 3f
cwb6   bot6  vss 8f
cwb5   bot5  vss 5f
cwb4   bot4  vss 4f
cwb3   bot3  vss 3f
cwb2   bot2  vss 2f
cwb1   bot1  vss 2f
cwb0   bot0  vss 2f
cwtrip trip  vss 2f
cwout  out   vss 5f
cwref  refb  vss 2f
cwrefd refd  vss 2f
cwtrk  track vss 2f
cwspnt spent vss 2f
cwmove move  vss 2f
cwrst  rstb  vss 3f
cwsrmp sramp vss 5f
cwsmp  sample vss 2f
cwheld held  vss 2f
cwvrfh vrefh vss 2f
cwserv servo vss 3f
cwint  integ vss 2f
cwnb   nbias vss 5f
cwncp  ncopy vss 2f
.ends dtc
