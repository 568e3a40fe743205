* ==============================================================================
* dtc.spice  constant-slope DTC with capacitor start level
* ==============================================================================

.subckt dtc vdd vss ibias ref in code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 out late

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
xcfix  ramp  vss   cap_cmim w=26u l=26u            $ 1.0 pF, holds the code-0 start above the trip point

* ------------------------------------------------------------------------------
* ramp sink
* ------------------------------------------------------------------------------
* Every finger is four units (0.5u/0.5u, 80 kohm of degeneration, about
* 2.4 uA at tt) behind a series switch, so trim moves no gate node. The base
* switch is always on to match the others. Fingers = 16 + trim.
xms0   tail   vdd   md0   vss  sg13_lv_nmos w=32u l=0.13u ng=32 as=10.88p ad=10.88p ps=85.76u pd=85.76u  $ base, 16 fingers
xmi0   md0    nbias ms0   vss  sg13_lv_nmos w=32u l=0.5u  ng=64 as=10.88p ad=10.88p ps=107.5u pd=107.5u
xmr0   ms0    vss   vss   rppd w=8u l=38.4u                                                           $ 1.25 kohm
xms5   tail   tr4   md5   vss  sg13_lv_nmos w=32u l=0.13u ng=32 as=10.88p ad=10.88p ps=85.76u pd=85.76u  $ trim4, 16 fingers
xmi5   md5    nbias ms5   vss  sg13_lv_nmos w=32u l=0.5u  ng=64 as=10.88p ad=10.88p ps=107.5u pd=107.5u
xmr5   ms5    vss   vss   rppd w=8u l=38.4u
xms4   tail   tr3   md4   vss  sg13_lv_nmos w=16u l=0.13u ng=16 as=5.44p  ad=5.44p  ps=42.88u pd=42.88u  $ trim3, 8 fingers
xmi4   md4    nbias ms4   vss  sg13_lv_nmos w=16u l=0.5u  ng=32 as=5.44p  ad=5.44p  ps=53.76u pd=53.76u
xmr4   ms4    vss   vss   rppd w=4u l=38.4u                                                           $ 2.5 kohm
xms3   tail   tr2   md3   vss  sg13_lv_nmos w=8u  l=0.13u ng=8  as=2.72p  ad=2.72p  ps=21.44u pd=21.44u  $ trim2, 4 fingers
xmi3   md3    nbias ms3   vss  sg13_lv_nmos w=8u  l=0.5u  ng=16 as=2.72p  ad=2.72p  ps=26.88u pd=26.88u
xmr3   ms3    vss   vss   rppd w=2u l=38.4u                                                           $ 5 kohm
xms2   tail   tr1   md2   vss  sg13_lv_nmos w=4u  l=0.13u ng=4  as=1.36p  ad=1.36p  ps=10.72u pd=10.72u  $ trim1, 2 fingers
xmi2   md2    nbias ms2   vss  sg13_lv_nmos w=4u  l=0.5u  ng=8  as=1.36p  ad=1.36p  ps=13.44u pd=13.44u
xmr2   ms2    vss   vss   rppd w=1u l=38.4u                                                           $ 10 kohm
xms1   tail   tr0   md1   vss  sg13_lv_nmos w=2u  l=0.13u ng=2  as=0.68p  ad=0.68p  ps=5.36u  pd=5.36u   $ trim0, 1 finger
xmi1   md1    nbias ms1   vss  sg13_lv_nmos w=2u  l=0.5u  ng=4  as=0.68p  ad=0.68p  ps=6.72u  pd=6.72u
xmr1   ms1    vss   vss   rppd w=1u l=76.7u                                                           $ 20 kohm

* trim buffers
xtb4   tr4   trim4 vdd vss sg13g2_buf_1            $ static, light load on the logic
xtb3   tr3   trim3 vdd vss sg13g2_buf_1
xtb2   tr2   trim2 vdd vss sg13g2_buf_1
xtb1   tr1   trim1 vdd vss sg13g2_buf_1
xtb0   tr0   trim0 vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* sink bias
* ------------------------------------------------------------------------------
xmref  pbias ibias vss  vss  sg13_lv_nmos w=1u  l=1u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ half the ibias diode, about 5 uA
xmpd   pbias pbias vdd  vdd  sg13_lv_pmos w=8u  l=2u  ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* Every ramp edge kicks nbias through the sink's overlap, and the mean of
* those kicks follows the code and the reference activity. The diode is eight
* units, so nbias sits low enough in impedance that a pause or a hold moves
* code 127 by less than 2 ps.
xmpn   nbias pbias vdd  vdd  sg13_lv_pmos w=28u  l=2u  ng=8 as=9.52p ad=9.52p ps=61.44u pd=61.44u  $ eight units' current, about 18 uA
xmnd   nbias nbias nds  vss  sg13_lv_nmos w=4u   l=0.5u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u  $ eight sink units
xrnd   nds   vss   vss  rppd w=1u l=38.4u          $ 10 kohm
xcnb   vss   nbias cap_cmim w=25.8u l=25.8u        $ 1.0 pF, plus plate on vss

* The replica's gate has a mirror and a diode of its own. A reference that
* stopped high in a run let the replica collapse, and through a shared pbias
* that moved code 127 by 1.3 ps at tt.
xmref2 pcopy ibias vss  vss  sg13_lv_nmos w=1u  l=1u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ matches xmref
xmpd2  pcopy pcopy vdd  vdd  sg13_lv_pmos w=8u  l=2u  ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  $ matches xmpd
xmpc   ncopy pcopy vdd  vdd  sg13_lv_pmos w=3.5u l=2u  ng=1 as=1.19p ad=1.19p ps=7.68u  pd=7.68u   $ one eighth of xmpn
xmcd   ncopy ncopy cds  vss  sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ one sink unit
xrcd   cds   vss   vss  rppd w=1u l=307.7u         $ 80 kohm
xccp   vss   ncopy cap_cmim w=14.1u l=14.1u        $ 0.3 pF

* ------------------------------------------------------------------------------
* replica ramp
* ------------------------------------------------------------------------------
* One unit for each ramp finger, switched by the same trim. The replica runs
* from one rising edge of ref to the next and is reset over the following
* period, so every judgement spans a whole reference period.
xrefb  refb  ref   vdd vss sg13g2_inv_1            $ one light load on ref
xrefi  refi  refb  vdd vss sg13g2_inv_2            $ clocks both flops
xphase phase phaseb refi phaseb vdd vdd vss sg13g2_dfrbp_1
xrunb  runb  phase vdd vss sg13g2_inv_2
xrun   run   runb  vdd vss sg13g2_inv_2

xmrr   rr    run   vdd  vdd  sg13_lv_pmos w=4u  l=0.13u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u  $ back at vdd within 2 ns of the run's end
xmrw   rr    run   rtail vss sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u  $ 150 uA at most
xmrd   vdd   runb  rtail vss sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u  $ same as xmrw, rtail stays put
xcr    rr    vss   cap_cmim w=41u l=41u            $ 2.52 pF, sets the LSB against the 7.8 fF unit

xrs0   rtail vdd   rd0   vss  sg13_lv_nmos w=8u  l=0.13u ng=8  as=2.72p ad=2.72p ps=21.44u pd=21.44u  $ base, 16 units
xri0   rd0   ncopy rs0   vss  sg13_lv_nmos w=8u  l=0.5u  ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u
xrr0   rs0   vss   vss   rppd w=2u l=38.4u                                                          $ 5 kohm
xrs5   rtail tr4   rd5   vss  sg13_lv_nmos w=8u  l=0.13u ng=8  as=2.72p ad=2.72p ps=21.44u pd=21.44u  $ trim4, 16 units
xri5   rd5   ncopy rs5   vss  sg13_lv_nmos w=8u  l=0.5u  ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u
xrr5   rs5   vss   vss   rppd w=2u l=38.4u
xrs4   rtail tr3   rd4   vss  sg13_lv_nmos w=4u  l=0.13u ng=4  as=1.36p ad=1.36p ps=10.72u pd=10.72u  $ trim3, 8 units
xri4   rd4   ncopy rs4   vss  sg13_lv_nmos w=4u  l=0.5u  ng=8  as=1.36p ad=1.36p ps=13.44u pd=13.44u
xrr4   rs4   vss   vss   rppd w=1u l=38.4u                                                          $ 10 kohm
xrs3   rtail tr2   rd3   vss  sg13_lv_nmos w=2u  l=0.13u ng=2  as=0.68p ad=0.68p ps=5.36u  pd=5.36u   $ trim2, 4 units
xri3   rd3   ncopy rs3   vss  sg13_lv_nmos w=2u  l=0.5u  ng=4  as=0.68p ad=0.68p ps=6.72u  pd=6.72u
xrr3   rs3   vss   vss   rppd w=1u l=76.7u                                                          $ 20 kohm
xrs2   rtail tr1   rd2   vss  sg13_lv_nmos w=1u  l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ trim1, 2 units
xri2   rd2   ncopy rs2   vss  sg13_lv_nmos w=1u  l=0.5u  ng=2  as=0.34p ad=0.34p ps=3.36u  pd=3.36u
xrr2   rs2   vss   vss   rppd w=1u l=153.8u                                                         $ 40 kohm
xrs1   rtail tr0   rd1   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u   $ trim0, 1 unit
xri1   rd1   ncopy rs1   vss  sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xrr1   rs1   vss   vss   rppd w=1u l=307.7u                                                         $ 80 kohm

* judgement
xmtn   rtrip rr    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ trips near vdd/2
xmtp   rtrip rr    vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtrb   rtripb rtrip vdd vss sg13g2_inv_1           $ high while the replica has not tripped
xhold  judge rlate rtripb phase vdd vss sg13g2_mux2_1
xjudge rlate rlateb refi judge vdd vdd vss sg13g2_dfrbp_1
xlout  late  rlate vdd vss sg13g2_buf_1            $ drives the route to the logic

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
cwtail tail  vss 8f
cwb6   bot6  vss 8f
cwb5   bot5  vss 5f
cwb4   bot4  vss 4f
cwb3   bot3  vss 3f
cwb2   bot2  vss 2f
cwb1   bot1  vss 2f
cwb0   bot0  vss 2f
cwtrip trip  vss 2f
cwout  out   vss 5f
cwnb   nbias vss 5f
cwncp  ncopy vss 2f
cwpcp  pcopy vss 2f
cwtr4  tr4   vss 4f
cwtr3  tr3   vss 3f
cwtr2  tr2   vss 2f
cwtr1  tr1   vss 2f
cwtr0  tr0   vss 2f
cwrefi refi  vss 3f
cwrun  run   vss 3f
cwrunb runb  vss 2f
cwrr   rr    vss 10f
cwrtl  rtail vss 4f
cwrtr  rtrip vss 2f
cwlate late  vss 2f
.ends dtc
