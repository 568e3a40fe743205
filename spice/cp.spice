* ==============================================================================
* cp.spice  cascoded current-steering charge pump
* ==============================================================================

.subckt cp vdd vss ibias up upb dn dnb en pre1 pre0 icp2 icp1 icp0 vctrl

* ------------------------------------------------------------------------------
* Control decode
* ------------------------------------------------------------------------------
xinven  enb    en     vdd    vss    sg13g2_inv_1    $ static
xinv0   icp0b  icp0   vdd    vss    sg13g2_inv_1    $ static
xinv1   icp1b  icp1   vdd    vss    sg13g2_inv_1    $ static
xinv2   icp2b  icp2   vdd    vss    sg13g2_inv_1    $ static

* Switch drive
* With en low both stacks are steered into the dummy, which the buffer keeps at
* vctrl, so the open vctrl switches see no drain-source voltage. The off
* output stacks leak about 100 nA at 125 C and would otherwise reach vctrl.
xnandu  upsb   up     en     vdd    vss    sg13g2_nand2_1  $ drives one 4 um switch
xnoru   upsd   upb    enb    vdd    vss    sg13g2_nor2_1   $ drives one 4 um switch
xnord   dns    dnb    enb    vdd    vss    sg13g2_nor2_1   $ drives one 2 um switch
xnandd  dnsd   dn     en     vdd    vss    sg13g2_nand2_1  $ drives one 2 um switch

* ------------------------------------------------------------------------------
* Reference copy
* ------------------------------------------------------------------------------
XMREF   refx   ibias  vss    vss  sg13_lv_nmos w=2u    l=1u    ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ same size as the vcobias diode, 10 uA
XMRC    pref   vrc    refx   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ holds XMREF Vds near its Vgs

* The lv NMOS copies its reference badly when Vds differs, so XMREF is
* cascoded from two stacked diodes at its own current density.
XPRS    vrc    vss    vdd    vdd  sg13_lv_pmos w=1u    l=20u   ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ about 1 uA, self-starting
XNRD1   vrc    vrc    vrm    vss  sg13_lv_nmos w=1u    l=6u    ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ XMREF density at 1 uA
XNRD2   vrm    vrm    vss    vss  sg13_lv_nmos w=1u    l=6u    ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ XMREF density at 1 uA
XPREF   pref   pref   vdd    vdd  sg13_lv_pmos w=40u   l=2u    ng=20 as=13.6p   ad=13.6p   ps=93.6u    pd=93.6u    $ 20 units of 0.5 uA

* ------------------------------------------------------------------------------
* Geometric DAC, 0.5 uA units
* ------------------------------------------------------------------------------
* Legs follow (1 + 0.22 b0)(1 + 0.4884 b1)(1 + 1.2153 b2) expanded into
* cross terms, so series switches form the products and no decoder is needed.
XPD0    d0     pref   vdd    vdd  sg13_lv_pmos w=20u   l=2u    ng=10 as=6.8p    ad=6.8p    ps=46.8u    pd=46.8u    $ base, 10 units
XPD0S   ndac   vss    d0     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ always on, matches leg switches
XPD1    d1     pref   vdd    vdd  sg13_lv_pmos w=4u    l=2u    ng=2  as=1.36p   ad=1.36p   ps=9.36u    pd=9.36u    $ b0, 2 units
XPD1S   ndac   icp0b  d1     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch
XPD2    d2     pref   vdd    vdd  sg13_lv_pmos w=10u   l=2u    ng=5  as=3.4p    ad=3.4p    ps=23.4u    pd=23.4u    $ b1, 5 units
XPD2S   ndac   icp1b  d2     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch
XPD4    d4     pref   vdd    vdd  sg13_lv_pmos w=24u   l=2u    ng=12 as=8.16p   ad=8.16p   ps=56.16u   pd=56.16u   $ b2, 12 units
XPD4S   ndac   icp2b  d4     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch
XPD3    d3     pref   vdd    vdd  sg13_lv_pmos w=2u    l=2u    ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ b0 b1, 1 unit
XPD3S   d3a    icp0b  d3     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch
XPD3T   ndac   icp1b  d3a    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch
XPD5    d5     pref   vdd    vdd  sg13_lv_pmos w=6u    l=2u    ng=3  as=2.04p   ad=2.04p   ps=14.04u   pd=14.04u   $ b0 b2, 3 units
XPD5S   d5a    icp0b  d5     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch
XPD5T   ndac   icp2b  d5a    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch
XPD6    d6     pref   vdd    vdd  sg13_lv_pmos w=12u   l=2u    ng=6  as=4.08p   ad=4.08p   ps=28.08u   pd=28.08u   $ b1 b2, 6 units
XPD6S   d6a    icp1b  d6     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch
XPD6T   ndac   icp2b  d6a    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch
XPD7    d7     pref   vdd    vdd  sg13_lv_pmos w=2u    l=2u    ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ b0 b1 b2, 1 unit
XPD7S   d7a    icp0b  d7     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch
XPD7T   d7b    icp1b  d7a    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch
XPD7U   ndac   icp2b  d7b    vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ leg switch

* ------------------------------------------------------------------------------
* NMOS wide-swing mirror, half of I_cp
* ------------------------------------------------------------------------------
XN1C    ndac   vcn    n1s    vss  sg13_lv_nmos w=48u   l=0.5u  ng=8  as=16.32p  ad=16.32p  ps=101.44u  pd=101.44u  $ half of XMNC
XN1     n1s    ndac   vss    vss  sg13_lv_nmos w=32u   l=1u    ng=8  as=10.88p  ad=10.88p  ps=69.44u   pd=69.44u   $ half of XMNS

* Replica of the sink for the PMOS bias
* The replica drain is held at vctrl, so the source current follows the sink's
* own loss of output resistance at low vctrl. The lv NMOS has an Early voltage
* near 1 V even at long L, and the cascode alone leaves a 2 % droop.
XNP     npx    ndac   vss    vss  sg13_lv_nmos w=32u   l=1u    ng=8  as=10.88p  ad=10.88p  ps=69.44u   pd=69.44u   $ half of XMNS
XNPC    nrx    vcn    npx    vss  sg13_lv_nmos w=48u   l=0.5u  ng=8  as=16.32p  ad=16.32p  ps=101.44u  pd=101.44u  $ half of XMNC
XNRS    nrep   vdd    nrx    vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ half of XMNDN, clips as it does
XNR     vbp    rgate  nrep   vss  sg13_lv_nmos w=16u   l=0.13u ng=4  as=5.44p   ad=5.44p   ps=34.72u   pd=34.72u   $ low Vgs so nrep reaches 0.7 V
XPB1C   vbp    vcp    pbs    vdd  sg13_lv_pmos w=128u  l=0.5u  ng=16 as=43.52p  ad=43.52p  ps=266.88u  pd=266.88u  $ half of XMPC
XPB1    pbs    vbp    vdd    vdd  sg13_lv_pmos w=128u  l=0.5u  ng=16 as=43.52p  ad=43.52p  ps=266.88u  pd=266.88u  $ half of XMPS

* Cascode gate bias
XNCP    vcp    ndac   vss    vss  sg13_lv_nmos w=4u    l=1u    ng=2  as=1.36p   ad=1.36p   ps=9.36u    pd=9.36u    $ eighth of the DAC current
XPCB    vcp    vcp    vdd    vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ sets XMPS Vds near 0.12 V
XPCN    vcn    vcp    vdd    vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ copy of XPCB
XNCB    vcn    vcn    vss    vss  sg13_lv_nmos w=1u    l=1u    ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ sets XMNS Vds near 0.15 V

* ------------------------------------------------------------------------------
* Output stacks
* ------------------------------------------------------------------------------
XMPS    ps1    vbp    vdd    vdd  sg13_lv_pmos w=256u  l=0.5u  ng=32 as=87.04p  ad=87.04p  ps=533.76u  pd=533.76u  $ weak inversion for vctrl 0.9 V at 1.14 V
XMPC    pout   vcp    ps1    vdd  sg13_lv_pmos w=256u  l=0.5u  ng=32 as=87.04p  ad=87.04p  ps=533.76u  pd=533.76u  $ weak inversion for vctrl 0.9 V at 1.14 V
XMPUP   vctrl  upsb   pout   vdd  sg13_lv_pmos w=4u    l=0.13u ng=2  as=1.36p   ad=1.36p   ps=9.36u    pd=9.36u    $ fast, small drop
XMPUD   dummy  upsd   pout   vdd  sg13_lv_pmos w=4u    l=0.13u ng=2  as=1.36p   ad=1.36p   ps=9.36u    pd=9.36u    $ matches XMPUP
XMNDN   vctrl  dns    nout   vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ fast, small drop
XMNDD   dummy  dnsd   nout   vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ matches XMNDN
XMNC    nout   vcn    ns1    vss  sg13_lv_nmos w=96u   l=0.5u  ng=16 as=32.64p  ad=32.64p  ps=202.88u  pd=202.88u  $ weak inversion for vctrl 0.3 V
XMNS    ns1    ndac   vss    vss  sg13_lv_nmos w=64u   l=1u    ng=16 as=21.76p  ad=21.76p  ps=138.88u  pd=138.88u  $ twice XN1

* ------------------------------------------------------------------------------
* Replica regulator
* ------------------------------------------------------------------------------
XRAT    rat    ibias  rax    vss  sg13_lv_nmos w=1u    l=1u    ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ about 5 uA tail
XRATS   rax    en     vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ enable
XRA1    ral    vctrl  rat    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ input, gate only on vctrl
XRA2    rgate  nrep   rat    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ matches XRA1
XRAL1   ral    ral    vdd    vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ mirror load
XRAL2   rgate  ral    vdd    vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ mirror load
XRBT    rbt    pref   vdd    vdd  sg13_lv_pmos w=16u   l=2u    ng=8  as=5.44p   ad=5.44p   ps=37.44u   pd=37.44u   $ 8 units, 4 uA tail
XRB1    rbl    vctrl  rbt    vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ input, gate only on vctrl
XRB2    rgate  nrep   rbt    vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ matches XRB1
XRBL1   rbl    rbl    vss    vss  sg13_lv_nmos w=2u    l=1u    ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ mirror load
XRBL2   rgate  rbl    vss    vss  sg13_lv_nmos w=2u    l=1u    ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ mirror load
XCRG    rgate  vss    cap_cmim w=10u   l=10u   $ dominant pole of the regulator

* ------------------------------------------------------------------------------
* Dummy buffer
* ------------------------------------------------------------------------------
* Two five-transistor followers with opposite input pairs share the dummy
* node, because neither pair alone covers vctrl from 0.3 to 0.9 V.
XOAT    oat    ibias  oax    vss  sg13_lv_nmos w=1u    l=1u    ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ about 5 uA tail
XOATS   oax    vdd    vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ always on, holds the dummy with en low
XOA1    oal    vctrl  oat    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ input, gate only on vctrl
XOA2    dummy  dummy  oat    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ matches XOA1
XOAL1   oal    oal    vdd    vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ mirror load
XOAL2   dummy  oal    vdd    vdd  sg13_lv_pmos w=4u    l=1u    ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ mirror load
XOBT    obt    pref   vdd    vdd  sg13_lv_pmos w=16u   l=2u    ng=8  as=5.44p   ad=5.44p   ps=37.44u   pd=37.44u   $ 8 units, 4 uA tail
XOB1    obl    vctrl  obt    vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ input, gate only on vctrl
XOB2    dummy  dummy  obt    vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ matches XOB1
XOBL1   obl    obl    vss    vss  sg13_lv_nmos w=2u    l=1u    ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ mirror load
XOBL2   dummy  obl    vss    vss  sg13_lv_nmos w=2u    l=1u    ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ mirror load
XCDUM   dummy  vss    cap_cmim w=18u   l=18u   $ 0.5 pF holds the dummy through pulses

* ------------------------------------------------------------------------------
* Disable clamps
* ------------------------------------------------------------------------------
XNEDAC  ndac   enb    vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ minimum, static
XPEBP   vbp    en     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ minimum, static
XNERG   rgate  enb    vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ minimum, static
XPECP   vcp    en     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ minimum, static
XNECN   vcn    enb    vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ minimum, static

* ------------------------------------------------------------------------------
* Preset ladder
* ------------------------------------------------------------------------------
xinvp0  pre0b  pre0   vdd    vss    sg13g2_inv_1    $ static
xinvp1  pre1b  pre1   vdd    vss    sg13g2_inv_1    $ static
xnoridl idle   pre1   pre0   vdd    vss    sg13g2_nor2_1   $ static
xinvon  pon    idle   vdd    vss    sg13g2_inv_1    $ static
xnor45  sel45  pre1   pre0b  vdd    vss    sg13g2_nor2_1   $ static
xnor60  sel60  pre1b  pre0   vdd    vss    sg13g2_nor2_1   $ static
xnor75  sel75  pre1b  pre0b  vdd    vss    sg13g2_nor2_1   $ static
xinv45  sel45b sel45  vdd    vss    sg13g2_inv_1    $ static
xinv60  sel60b sel60  vdd    vss    sg13g2_inv_1    $ static
xinv75  sel75b sel75  vdd    vss    sg13g2_inv_1    $ static

XPLH    ltop   idle   vdd    vdd  sg13_lv_pmos w=72u   l=0.13u ng=18 as=24.48p  ad=24.48p  ps=156.24u  pd=156.24u  $ same drop as XNLF
XNLF    lbot   pon    vss    vss  sg13_lv_nmos w=24u   l=0.13u ng=6  as=8.16p   ad=8.16p   ps=52.08u   pd=52.08u   $ drop small against the ladder
XRL1    ltop   la     vss    rppd w=2u    l=2.88u  $ 400 ohm units
XRL2    la     lb     vss    rppd w=2u    l=2.88u  $ 400 ohm units
XRL3    lb     t75    vss    rppd w=2u    l=2.88u  $ 400 ohm units
XRL4    t75    t60    vss    rppd w=2u    l=2.88u  $ 400 ohm units
XRL5    t60    t45    vss    rppd w=2u    l=2.88u  $ 400 ohm units
XRL6    t45    lc     vss    rppd w=2u    l=2.88u  $ 400 ohm units
XRL7    lc     ld     vss    rppd w=2u    l=2.88u  $ 400 ohm units
XRL8    ld     lbot   vss    rppd w=2u    l=2.88u  $ 400 ohm units

XNT45   tsel   sel45  t45    vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ low on-resistance
XPT45   tsel   sel45b t45    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4  as=5.44p   ad=5.44p   ps=34.72u   pd=34.72u   $ low on-resistance
XNT60   tsel   sel60  t60    vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ low on-resistance
XPT60   tsel   sel60b t60    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4  as=5.44p   ad=5.44p   ps=34.72u   pd=34.72u   $ low on-resistance
XNT75   tsel   sel75  t75    vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ low on-resistance
XPT75   tsel   sel75b t75    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4  as=5.44p   ad=5.44p   ps=34.72u   pd=34.72u   $ low on-resistance

* One narrow PMOS faces vctrl, because an off lv PMOS with its gate at vdd
* leaks about 0.1 nA per um of width per volt into its drain at 125 C. The
* NMOS has no such leakage, so it is made wide and carries the low levels.
XNPRE   vctrl  pon    tsel   vss  sg13_lv_nmos w=64u   l=0.13u ng=16 as=21.76p  ad=21.76p  ps=138.88u  pd=138.88u  $ settles 0.57 V at slow_cold
XPPRE   vctrl  idle   tsel   vdd  sg13_lv_pmos w=4u    l=0.13u ng=2  as=1.36p   ad=1.36p   ps=9.36u    pd=9.36u    $ narrow for gate leakage
XNTIE   tsel   idle   dummy  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ holds tsel at vctrl when idle
XPTIE   tsel   pon    dummy  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ holds tsel at vctrl when idle

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWVCTRL vctrl  vss    20f    $ route to the filter and vcobias
CWDUMMY dummy  vss    10f    $ short local route
CWPOUT  pout   vss    5f     $ short local route
CWNOUT  nout   vss    5f     $ short local route
.ends cp
