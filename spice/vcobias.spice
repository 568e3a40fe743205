* ==============================================================================
* vcobias.spice  constant-gm reference and ring current source
* ==============================================================================

.subckt vcobias vdd vss en vctrl ibias vring

XIEN     enb    en     vdd    vss    sg13g2_inv_1                                                        $ local enable inversion, drives gates only

* ------------------------------------------------------------------------------
* Constant-gm reference
* ------------------------------------------------------------------------------
* The core runs in moderate inversion (K = 8, L = 2.3 um), where the weak- and
* strong-inversion temperature slopes of I*R largely cancel. What remains is
* mostly process, with I*R about 16 % lower at ss than at tt.

XMN1     core   core   vss    vss    sg13_lv_nmos w=1u l=2.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ unit device, long for moderate inversion at 21 uA
XMN2     mirror core   degen  vss    sg13_lv_nmos w=8u l=2.3u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u        $ eight units, sets K = 8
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
* Bias output
* ------------------------------------------------------------------------------

XMP3     ibias  mirror vdd    vdd    sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ half of XMP1, 10 uA
XMN3     ibias  ibias  vss    vss    sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ the size every consumer mirrors

* ------------------------------------------------------------------------------
* Ring current
* ------------------------------------------------------------------------------
* Floor and control currents are summed in XMPV and copied eight times into
* vring. The control path is a degenerated NMOS, so vctrl sees only a gate.

XMNF     sum    core   vss    vss    sg13_lv_nmos w=4u l=2.3u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u        $ four units, band floor of 0.7 mA after the copy
XMNV     sum    vctrl  source vss    sg13_lv_nmos w=10u l=0.5u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u           $ wide for a small Vgs, keeps headroom at vctrl 0.9 V
XRV      source ground vss    rppd w=0.5u l=19u                                                          $ about 10 kOhm, sets K_vco near 300 MHz/V
XENV     ground en     vss    vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u         $ about 200 Ohm on, cuts the control path when disabled
XMPV     sum    sum    vdd    vdd    sg13_lv_pmos w=16u l=0.5u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u       $ wide for a small Vsg, eight 2 um units
XMPO     vring  sum    vdd    vdd    sg13_lv_pmos w=128u l=0.5u ng=64 as=43.52p ad=43.52p ps=299.5u pd=299.5u   $ eight times XMPV, leaves 0.3 V of headroom at slow

* disable
XEP2     sum    en     vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ turns the vring source off
XEN2     vring  enb    vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ discharges vring when disabled

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

CWcore   core   vss    5f
CWmirror mirror vss    5f
CWibias  ibias  vss    20f
CWsum    sum    vss    10f
CWvring  vring  vss    10f

.ends vcobias
