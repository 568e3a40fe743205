* ==============================================================================
* ring.spice  pseudo-differential ring oscillator with band
* ==============================================================================

.subckt ring vring vdd vss bnd3 bnd2 bnd1 bnd0 ckvco ckvcob

* ------------------------------------------------------------------------------
* Ring stages
* ------------------------------------------------------------------------------
* L is the kit minimum because at twice the minimum the stages need vring
* near 0.95 V for 800 MHz, leaving the slow-corner current source no headroom.

* stage 1
XNa1     a1     a3     vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u        $ drive for about 0.9 mA at vring 0.8 V
XPa1     a1     a3     vring  vring  sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u       $ twice the NMOS for equal edges, well at vring
XNb1     b1     b3     vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u        $ same as stage 1
XPb1     b1     b3     vring  vring  sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u       $ same as stage 1
XKNa1    a1     b1     vss    vss    sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.816p ps=6.16u pd=6.16u      $ keeper at 0.3 of the driver, locks a and b
XKPa1    a1     b1     vring  vring  sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.632p ad=1.632p ps=12.32u pd=12.32u    $ keeper, PMOS at twice the NMOS
XKNb1    b1     a1     vss    vss    sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.816p ps=6.16u pd=6.16u      $ keeper
XKPb1    b1     a1     vring  vring  sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.632p ad=1.632p ps=12.32u pd=12.32u    $ keeper

* stage 2
XNa2     a2     a1     vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u        $ same as stage 1
XPa2     a2     a1     vring  vring  sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u       $ same as stage 1
XNb2     b2     b1     vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u        $ same as stage 1
XPb2     b2     b1     vring  vring  sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u       $ same as stage 1
XKNa2    a2     b2     vss    vss    sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.816p ps=6.16u pd=6.16u      $ keeper
XKPa2    a2     b2     vring  vring  sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.632p ad=1.632p ps=12.32u pd=12.32u    $ keeper
XKNb2    b2     a2     vss    vss    sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.816p ps=6.16u pd=6.16u      $ keeper
XKPb2    b2     a2     vring  vring  sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.632p ad=1.632p ps=12.32u pd=12.32u    $ keeper

* stage 3
XNa3     a3     a2     vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u        $ same as stage 1
XPa3     a3     a2     vring  vring  sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u       $ same as stage 1
XNb3     b3     b2     vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u        $ same as stage 1
XPb3     b3     b2     vring  vring  sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u       $ same as stage 1
XKNa3    a3     b3     vss    vss    sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.816p ps=6.16u pd=6.16u      $ keeper
XKPa3    a3     b3     vring  vring  sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.632p ad=1.632p ps=12.32u pd=12.32u    $ keeper
XKNb3    b3     a3     vss    vss    sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.816p ps=6.16u pd=6.16u      $ keeper
XKPb3    b3     a3     vring  vring  sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.632p ad=1.632p ps=12.32u pd=12.32u    $ keeper

* supply decoupling
XCS      vring  vss    cap_cmim w=15u l=15u                                                             $ 0.34 pF smooths the stage current pulses

* ------------------------------------------------------------------------------
* Band capacitor bank
* ------------------------------------------------------------------------------
* A high band bit opens its switches, so code 15 is the fastest band.

* bit inversion
XI3      select3 bnd3 vdd vss sg13g2_inv_1                                           $ gate drive for the bit 3 switches
XI2      select2 bnd2 vdd vss sg13g2_inv_1                                           $ gate drive for the bit 2 switches
XI1      select1 bnd1 vdd vss sg13g2_inv_1                                           $ gate drive for the bit 1 switches
XI0      select0 bnd0 vdd vss sg13g2_inv_1                                           $ gate drive for the bit 0 switches

* bank on a1
XFa1     a1     vss    cap_cmim w=5.2u l=5.2u                                                                    $ 41 fF fixed, limits the band span to about 2.2:1
XCa1_3   a1     a1_3   cap_cmim w=4u l=16u                                                                       $ 96 fF, binary weight 8
XSa1_3   a1_3   select3 vss    vss    sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u      $ Ron about 125 ohm, RC under 15 ps
XCa1_2   a1     a1_2   cap_cmim w=4u l=8u                                                                        $ 48 fF, binary weight 4
XSa1_2   a1_2   select2 vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u       $ Ron about 250 ohm, RC under 15 ps
XCa1_1   a1     a1_1   cap_cmim w=4u l=4u                                                                        $ 24 fF, binary weight 2
XSa1_1   a1_1   select1 vss    vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u         $ Ron about 500 ohm, RC under 15 ps
XCa1_0   a1     a1_0   cap_cmim w=4u l=2u                                                                        $ 12 fF, binary weight 1
XSa1_0   a1_0   select0 vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ Ron about 1000 ohm, RC under 15 ps

* bank on b1
XFb1     b1     vss    cap_cmim w=5.2u l=5.2u                                                                    $ as on a1
XCb1_3   b1     b1_3   cap_cmim w=4u l=16u                                                                       $ as on a1
XSb1_3   b1_3   select3 vss    vss    sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u      $ as on a1
XCb1_2   b1     b1_2   cap_cmim w=4u l=8u                                                                        $ as on a1
XSb1_2   b1_2   select2 vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u       $ as on a1
XCb1_1   b1     b1_1   cap_cmim w=4u l=4u                                                                        $ as on a1
XSb1_1   b1_1   select1 vss    vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u         $ as on a1
XCb1_0   b1     b1_0   cap_cmim w=4u l=2u                                                                        $ as on a1
XSb1_0   b1_0   select0 vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as on a1

* bank on a2
XFa2     a2     vss    cap_cmim w=5.2u l=5.2u                                                                    $ as on a1
XCa2_3   a2     a2_3   cap_cmim w=4u l=16u                                                                       $ as on a1
XSa2_3   a2_3   select3 vss    vss    sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u      $ as on a1
XCa2_2   a2     a2_2   cap_cmim w=4u l=8u                                                                        $ as on a1
XSa2_2   a2_2   select2 vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u       $ as on a1
XCa2_1   a2     a2_1   cap_cmim w=4u l=4u                                                                        $ as on a1
XSa2_1   a2_1   select1 vss    vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u         $ as on a1
XCa2_0   a2     a2_0   cap_cmim w=4u l=2u                                                                        $ as on a1
XSa2_0   a2_0   select0 vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as on a1

* bank on b2
XFb2     b2     vss    cap_cmim w=5.2u l=5.2u                                                                    $ as on a1
XCb2_3   b2     b2_3   cap_cmim w=4u l=16u                                                                       $ as on a1
XSb2_3   b2_3   select3 vss    vss    sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u      $ as on a1
XCb2_2   b2     b2_2   cap_cmim w=4u l=8u                                                                        $ as on a1
XSb2_2   b2_2   select2 vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u       $ as on a1
XCb2_1   b2     b2_1   cap_cmim w=4u l=4u                                                                        $ as on a1
XSb2_1   b2_1   select1 vss    vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u         $ as on a1
XCb2_0   b2     b2_0   cap_cmim w=4u l=2u                                                                        $ as on a1
XSb2_0   b2_0   select0 vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as on a1

* bank on a3
XFa3     a3     vss    cap_cmim w=5.2u l=5.2u                                                                    $ as on a1
XCa3_3   a3     a3_3   cap_cmim w=4u l=16u                                                                       $ as on a1
XSa3_3   a3_3   select3 vss    vss    sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u      $ as on a1
XCa3_2   a3     a3_2   cap_cmim w=4u l=8u                                                                        $ as on a1
XSa3_2   a3_2   select2 vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u       $ as on a1
XCa3_1   a3     a3_1   cap_cmim w=4u l=4u                                                                        $ as on a1
XSa3_1   a3_1   select1 vss    vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u         $ as on a1
XCa3_0   a3     a3_0   cap_cmim w=4u l=2u                                                                        $ as on a1
XSa3_0   a3_0   select0 vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as on a1

* bank on b3
XFb3     b3     vss    cap_cmim w=5.2u l=5.2u                                                                    $ as on a1
XCb3_3   b3     b3_3   cap_cmim w=4u l=16u                                                                       $ as on a1
XSb3_3   b3_3   select3 vss    vss    sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u      $ as on a1
XCb3_2   b3     b3_2   cap_cmim w=4u l=8u                                                                        $ as on a1
XSb3_2   b3_2   select2 vss    vss    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u       $ as on a1
XCb3_1   b3     b3_1   cap_cmim w=4u l=4u                                                                        $ as on a1
XSb3_1   b3_1   select1 vss    vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u         $ as on a1
XCb3_0   b3     b3_0   cap_cmim w=4u l=2u                                                                        $ as on a1
XSb3_0   b3_0   select0 vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as on a1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* Each rail is AC coupled into a self-biased inverter at vdd. The inverter
* slices at the mean of the ring swing, so duty does not follow vring.

* ckvco
XCCb     b3     inb    cap_cmim w=5u l=5u                                                               $ 38 fF against a 4 fF gate
XRFb     inb    slb    vss rppd w=0.5u l=200u                                                         $ about 100 kOhm, time constant 4 ns against a 1.6 ns period
XNSb     slb    inb    vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ slicer, small to limit its class-A current
XPSb     slb    inb    vdd    vdd    sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u      $ P/N ratio trimmed for 50 % duty at ckvco
XB1b     drb    slb    vdd vss sg13g2_inv_2                                                      $ first buffer
XB2b     ckvco  drb    vdd vss sg13g2_inv_4                                                      $ drives 30 fF of clock inputs plus route

* ckvcob
XCCa     a3     ina    cap_cmim w=5u l=5u                                                               $ same as ckvco
XRFa     ina    sla    vss rppd w=0.5u l=200u                                                         $ same as ckvco
XNSa     sla    ina    vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ slicer
XPSa     sla    ina    vdd    vdd    sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u      $ slicer
XB1a     dra    sla    vdd vss sg13g2_inv_2                                                      $ same as ckvco
XB2a     ckvcob dra    vdd vss sg13g2_inv_4                                                      $ same as ckvco

* stopped ring
* With vring discharged the slicers would sit at their trip points. They are
* forced instead, ckvco high and ckvcob low, which also ends their current.
XOP      stop   vring  vdd    vdd    sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ weak, a few uA while running
XON      stop   vring  vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ strong against XOP at vring 0.6 V and up
XIS      run    stop   vdd vss sg13g2_inv_1                                                      $ complement for the PMOS clamp
XCLb     inb    stop   vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ small, holds inb at vss
XCLa     ina    run    vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ small, holds ina at vdd

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWa1     a1     vss    4f
CWb1     b1     vss    4f
CWa2     a2     vss    4f
CWb2     b2     vss    4f
CWa3     a3     vss    4f
CWb3     b3     vss    4f
CWvring  vring  vss    15f
CWsla    sla    vss    2f
CWdra    dra    vss    3f
CWslb    slb    vss    2f
CWdrb    drb    vss    3f

.ends ring
