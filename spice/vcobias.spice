* ==============================================================================
* vcobias.spice  bias reference and ring current source
* ==============================================================================

.subckt vcobias vdd vss en vctrl ibias vring

XIEN     enb    en     vdd    vss    sg13g2_inv_1                                                        $ local enable inversion, drives gates only

* ------------------------------------------------------------------------------
* Floor core
* ------------------------------------------------------------------------------
* This constant-gm core sets only the ring's floor current, the precharge
* timer and the replica. XMN1 and the PMOS mirror run in strong inversion,
* XMN2 is in triode at every corner but fast, and XMP2 leaves saturation at
* slow and fast_hot_low, so the branch current follows the supply (about 9 %
* for a 5 % step). The oscillator bench is measured with it as it is.

XMN1     core   core   vss    vss    sg13_lv_nmos w=1u l=2.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ unit device, strong inversion at 21 uA
XMN2     mirror core   degen  vss    sg13_lv_nmos w=8u l=2.3u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u        $ eight units, K = 8, triode
XR1      degen  vss    vss    rppd w=1u l=46u                                                            $ about 12 kOhm, sets 21 uA in each branch
XMP1     mirror mirror vdd    vdd    sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u            $ two 2 um units, long against channel-length modulation
XMP2     core   mirror vdd    vdd    sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u            $ matches XMP1

* start-up
XSP1     start1 enb    vdd    vdd    sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ weak pull-up, a few uA at most
XSP2     kick   core   start1 vdd    sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ weak pull-up, releases once core rises
XSN1     kick   core   vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ strong against XSP2, kick stays low in operation
XSN2     kick   enb    vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ no kick while disabled
XSN3     mirror kick   vss    vss    sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ limits the kick current to tens of uA

* disable
XEP1     mirror en     vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ turns the PMOS mirrors off
XEN1     core   enb    vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ turns the NMOS mirrors off

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------
* ibias is set by the gate-source voltage of XVN1 across XVR. XVN1 is long and
* narrow, so it runs in strong inversion near its zero-temperature-coefficient
* point, and its Vgs over an rppd holds I*R within a few percent over corners.
* XVN2 closes the loop as a follower. It and the PMOS load are wide and run
* near threshold, which leaves every device of the loop in saturation at
* 1.14 V.

XVN1     sense    drop     vss      vss    sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ strong inversion, Vgs near 0.5 V at 3.4 uA
XVN2     refdiode sense    drop     vss    sg13_lv_nmos w=64u l=0.5u ng=32 as=21.76p ad=21.76p ps=149.76u pd=149.76u $ near threshold, small Vgs for headroom
XVR      drop     vss      vss      rppd w=1u l=550u                                                         $ about 140 kOhm, Vgs of XVN1 over it sets 3.4 uA
XVP1     refdiode refdiode vdd      vdd    sg13_lv_pmos w=64u l=2u ng=32 as=21.76p ad=21.76p ps=149.76u pd=149.76u  $ near threshold, raises refdiode for XVN2
XVP2     sense    refdiode vdd      vdd    sg13_lv_pmos w=64u l=2u ng=32 as=21.76p ad=21.76p ps=149.76u pd=149.76u  $ matches XVP1

* start-up
XVS1     refstart enb      vdd      vdd    sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ weak pull-up
XVS2     refkick  sense    refstart vdd    sg13_lv_pmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ weak, releases once sense rises
XVS3     refkick  sense    vss      vss    sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ strong, holds refkick low in operation
XVS4     refkick  enb      vss      vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ no kick while disabled
XVS5     refdiode refkick  vss      vss    sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ limits the kick current

* disable
XEP3     refdiode en       vdd      vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ turns the reference PMOS off
XEN3     sense    enb      vss      vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ turns XVN2 off

* ------------------------------------------------------------------------------
* Bias output
* ------------------------------------------------------------------------------

XVO      ibias    refdiode vdd      vdd    sg13_lv_pmos w=188u l=2u ng=94 as=63.92p ad=63.92p ps=439.92u pd=439.92u $ 94 units of 2 um, about three times XVP1, 10 uA
XMN3     ibias    ibias    vss      vss    sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ the size every consumer mirrors

* ------------------------------------------------------------------------------
* Ring current
* ------------------------------------------------------------------------------
* Floor and control currents are summed in XMPV and copied twice into vring.
* The low copy ratio and the area of XMPV keep the mirror's flicker and thermal
* noise low, and the pole at sum stays above 200 MHz.

XMNF     sum    fgate  vss    vss    sg13_lv_nmos w=16u l=2.3u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u      $ sixteen units, band floor of 0.7 mA after the copy
XMNV     sum    vctrl  source vss    sg13_lv_nmos w=40u l=0.5u ng=20 as=13.6p ad=13.6p ps=93.6u pd=93.6u        $ wide for a small Vgs, keeps headroom at vctrl 0.9 V
XRV      source ground vss    rppd w=2u l=19u                                                            $ about 2.5 kOhm, sets K_vco near 350 MHz/V
XENV     ground en     vss    vss    sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u      $ about 50 Ohm on, cuts the control path when disabled
XMPV     sum    sum    vdd    vdd    sg13_lv_pmos w=96u l=0.75u ng=48 as=32.64p ad=32.64p ps=224.64u pd=224.64u $ 72 um2 against flicker, 48 units of 2 um
XMPO     vring  sum    vdd    vdd    sg13_lv_pmos w=192u l=0.75u ng=96 as=65.28p ad=65.28p ps=449.28u pd=449.28u $ twice XMPV, about 0.3 V of headroom at slow

* disable
XEP2     sum    en     vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ turns the vring source off
XEN2     vring  enb    vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ discharges vring when disabled

* ------------------------------------------------------------------------------
* Floor filter
* ------------------------------------------------------------------------------
* The floor gate is static, so the core noise is filtered there at about 30 kHz.
* That time constant would still be settling during band search, so a replica
* of the core diode precharges fgate until the timer opens XBP, 1 to 2 us after
* en rises. XBP must open before the replica turns off, or fgate loses about
* 10 mV (3 % of the ring current).

XRF      core       fgate      vss        rppd w=0.5u l=960u                                                               $ about 500 kOhm
XCF      fgate      vss        cap_cmim w=80u l=80u                                                                        $ 9.6 pF, large so the XRF noise stays small

* precharge timer
XTP      timer      mirror     vdd        vdd        sg13_lv_pmos w=0.3u l=16u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ a fraction of a uA from the core mirror
XTN      timer      enb        vss        vss        sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears the timer while disabled
XTC      timer      vss        cap_cmim w=18u l=18u                                                                        $ 0.49 pF
XIT1     charging   timer      vdd        vss        sg13g2_inv_1                                                          $ squares the timer ramp
XIT2     hold       charging   vdd        vss        sg13g2_inv_1                                                          $ opens XBP first
XIT3     replica_on hold       vdd        vss        sg13g2_inv_1                                                          $ then turns the replica off

* core replica
XSW1     rgate      replica_on mirror     vss        sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ passes the mirror gate, 0.3 to 0.5 V
XSW3     rgate      replica_on vdd        vdd        sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ turns the replica off
XRP      replica    rgate      vdd        vdd        sg13_lv_pmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u    $ four times XMP2 at the same drain voltage
XRN      replica    replica    vss        vss        sg13_lv_nmos w=4u l=2.3u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u   $ four times XMN1, charges XCF in under 1 us
XRD      replica    hold       vss        vss        sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ parks the replica at ground
XBP      fgate      hold       replica    vdd        sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u  $ wide, because its gate drive is only 0.7 V at slow_cold

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

CWcore   core   vss    5f
CWmirror mirror vss    5f
CWibias  ibias  vss    20f
CWsense  sense  vss    2f
CWdrop   drop   vss    5f
CWsum    sum    vss    20f
CWvring  vring  vss    20f
CWfgate  fgate  vss    5f
CWtimer  timer  vss    2f

.ends vcobias
