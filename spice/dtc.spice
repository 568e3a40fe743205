* ==============================================================================
* dtc.spice  constant-slope DTC with capacitor start level
* ==============================================================================

.subckt dtc vdd vss ibias in code6 code5 code4 code3 code2 code1 code0 out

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
xmsrc  tail  nbias deg  vss  sg13_lv_nmos w=31u l=0.5u  ng=31 as=10.54p ad=10.54p ps=83.08u  pd=83.08u  $ 31 replica fingers, 310 uA for a 29 ps LSB at tt
xrsrc  deg   vss   vss  rppd w=8u l=19.6u          $ 645 ohm, 0.2 V of degeneration against sink noise
xcfix  ramp  vss   cap_cmim w=26u l=26u            $ 1.0 pF, holds the code-0 start above the trip point

* ------------------------------------------------------------------------------
* sink bias
* ------------------------------------------------------------------------------
* The 10 uA copy is cascoded so that its drain sits at the ibias diode's own
* gate voltage. Left at vdd - Vsg it sat up to 0.3 V above the diode, and the
* copy drifted by several percent because it runs in weak inversion.
xmref  cref  ibias vss  vss  sg13_lv_nmos w=2u  l=1u    ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ equal to the ibias diode
xmcas  pref  vcas  cref vss  sg13_lv_nmos w=2u  l=1u    ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ equal to xmd2
xmpd   pref  pref  vdd  vdd  sg13_lv_pmos w=32u l=2u    ng=4  as=10.88p ad=10.88p ps=66.72u  pd=66.72u  $ low Vsg for output headroom
xmpm   nbias pref  vdd  vdd  sg13_lv_pmos w=32u l=2u    ng=4  as=10.88p ad=10.88p ps=66.72u  pd=66.72u  $ 1:1 into the replica
xmps   vcas  pref  vdd  vdd  sg13_lv_pmos w=32u l=2u    ng=4  as=10.88p ad=10.88p ps=66.72u  pd=66.72u  $ 1:1 into the cascode stack

* cascode gate
xmd2   vcas  vcas  mid  vss  sg13_lv_nmos w=2u  l=1u    ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ matches xmcas
xmd1   mid   mid   vss  vss  sg13_lv_nmos w=2u  l=1u    ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ matches the ibias diode

* The cascode loop also has an all-off state. A leak of under 0.5 uA into
* vcas pulls it out, and mid stays within 4 mV of ibias.
xmsu   vcas  vss   vdd  vdd  sg13_lv_pmos w=0.15u l=8u  ng=1  as=0.05p  ad=0.05p  ps=0.98u   pd=0.98u   $ long and narrow for a small leak

* replica of one sink finger
xmrep  nbias nbias rdeg vss  sg13_lv_nmos w=1u  l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   $ one xmsrc finger
xrrep  rdeg  vss   vss  rppd w=1u l=76.7u          $ 31 times xrsrc

xcbias nbias vss   cap_cmim w=25.8u l=25.8u        $ 1.0 pF against switching kicks on the sink gate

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
.ends dtc
