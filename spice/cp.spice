* ==============================================================================
* cp.spice  cascoded current-steering charge pump with hold ladder
* ==============================================================================

.subckt cp vdd vss ibias up upb dn dnb en pre3 pre2 pre1 pre0 icp2 icp1 icp0 vctrl

* ------------------------------------------------------------------------------
* Control decode
* ------------------------------------------------------------------------------
xinven  enb    en     vdd    vss    sg13g2_inv_1    $ static
xinv0   icp0b  icp0   vdd    vss    sg13g2_inv_1    $ static
xinv1   icp1b  icp1   vdd    vss    sg13g2_inv_1    $ static
xinv2   icp2b  icp2   vdd    vss    sg13g2_inv_1    $ static

* Switch drive
* Every switch is a transmission gate. Each side takes the same four gate
* paths (nand2 then inverter for the NMOS gates, nor2 then inverter for the
* PMOS gates) on its vctrl and its dummy gate, so both ends of a pulse pass
* the same edges. The inverters are skewed to close fast and open slowly,
* so one gate of a pair always conducts and pout and nout never float. With
* en low every gate of a side is open.
xnupv   upvp   up     en     vdd    vss    sg13g2_nand2_1  $ loads equal on every output
xrupv   upvn   upb    enb    vdd    vss    sg13g2_nor2_1   $ loads equal on every output
xnupd   updp   upb    en     vdd    vss    sg13g2_nand2_1  $ loads equal on every output
xrupd   updn   up     enb    vdd    vss    sg13g2_nor2_1   $ loads equal on every output
xndnv   dnvp   dn     en     vdd    vss    sg13g2_nand2_1  $ loads equal on every output
xrdnv   dnvn   dnb    enb    vdd    vss    sg13g2_nor2_1   $ loads equal on every output
xndnd   dndp   dnb    en     vdd    vss    sg13g2_nand2_1  $ loads equal on every output
xrdnd   dndn   dn     enb    vdd    vss    sg13g2_nor2_1   $ loads equal on every output

XKUPNP  gupn   upvp   vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1  as=0.51p   ad=0.51p   ps=3.68u    pd=3.68u    $ strong, NMOS gate closes fast
XKUPNN  gupn   upvp   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u    $ weak, NMOS gate opens late
XKUPPN  gupp   upvn   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ strong, PMOS gate closes fast
XKUPPP  gupp   upvn   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1  as=0.153p  ad=0.153p  ps=1.58u    pd=1.58u    $ weak, PMOS gate opens late
XKUDNP  gudn   updp   vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1  as=0.51p   ad=0.51p   ps=3.68u    pd=3.68u    $ strong, NMOS gate closes fast
XKUDNN  gudn   updp   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u    $ weak, NMOS gate opens late
XKUDPN  gudp   updn   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ strong, PMOS gate closes fast
XKUDPP  gudp   updn   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1  as=0.153p  ad=0.153p  ps=1.58u    pd=1.58u    $ weak, PMOS gate opens late
XKDVNP  gdvn   dnvp   vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1  as=0.51p   ad=0.51p   ps=3.68u    pd=3.68u    $ strong, NMOS gate closes fast
XKDVNN  gdvn   dnvp   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u    $ weak, NMOS gate opens late
XKDVPN  gdvp   dnvn   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ strong, PMOS gate closes fast
XKDVPP  gdvp   dnvn   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1  as=0.153p  ad=0.153p  ps=1.58u    pd=1.58u    $ weak, PMOS gate opens late
XKDDNP  gddn   dndp   vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1  as=0.51p   ad=0.51p   ps=3.68u    pd=3.68u    $ strong, NMOS gate closes fast
XKDDNN  gddn   dndp   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u    $ weak, NMOS gate opens late
XKDDPN  gddp   dndn   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ strong, PMOS gate closes fast
XKDDPP  gddp   dndn   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1  as=0.153p  ad=0.153p  ps=1.58u    pd=1.58u    $ weak, PMOS gate opens late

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
XNRS    nrep   vdd    nrx    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  as=0.51p   ad=0.51p   ps=3.68u    pd=3.68u    $ half of XMNDV, clips as it does
XPRT    nrep   vss    nrx    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1  as=0.51p   ad=0.51p   ps=3.68u    pd=3.68u    $ half of XMPDV, clips as it does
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
XMPUV   vctrl  gupp   pout   vdd  sg13_lv_pmos w=3u    l=0.13u ng=1  as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ narrow for gate leakage
XMNUV   vctrl  gupn   pout   vss  sg13_lv_nmos w=3u    l=0.13u ng=1  as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ equal to the PMOS, carries the low window
XMPUD   dummy  gudp   pout   vdd  sg13_lv_pmos w=3u    l=0.13u ng=1  as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ matches XMPUV
XMNUD   dummy  gudn   pout   vss  sg13_lv_nmos w=3u    l=0.13u ng=1  as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ matches XMNUV
XMPDV   vctrl  gdvp   nout   vdd  sg13_lv_pmos w=3u    l=0.13u ng=1  as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ same gate as the UP side
XMNDV   vctrl  gdvn   nout   vss  sg13_lv_nmos w=3u    l=0.13u ng=1  as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ same gate as the UP side
XMPDD   dummy  gddp   nout   vdd  sg13_lv_pmos w=3u    l=0.13u ng=1  as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ matches XMPDV
XMNDD   dummy  gddn   nout   vss  sg13_lv_nmos w=3u    l=0.13u ng=1  as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ matches XMNDV
XMNC    nout   vcn    ns1    vss  sg13_lv_nmos w=96u   l=0.5u  ng=16 as=32.64p  ad=32.64p  ps=202.88u  pd=202.88u  $ weak inversion for vctrl 0.3 V
XMNS    ns1    ndac   vss    vss  sg13_lv_nmos w=64u   l=1u    ng=16 as=21.76p  ad=21.76p  ps=138.88u  pd=138.88u  $ twice XN1

* XMNC has far less drain capacitance than XMPC. The added plate makes the
* sink node answer the switch edges like pout does, which cuts the net
* charge left by every UP and DN pair.
XCNOUT  nout   vss    cap_cmim w=16.3u l=16.3u $ 400 fF

* With en low both stacks are parked on the dummy, which the buffer keeps at
* vctrl, so the open vctrl switches see no drain-source voltage.
XPPK    dummy  en     pout   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ minimum, static
XNPK    dummy  enb    nout   vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ minimum, static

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
* A folded cascode with both input pairs feeds a PMOS common-source stage.
* The first stage output stays near its mirror node whatever vctrl is, which
* keeps the systematic offset under 0.1 mV. Every millivolt between the dummy
* and vctrl moves about 0.15 fC a cycle through the pout and nout capacitance.
XBNT    bnt    ibias  vss    vss  sg13_lv_nmos w=1u    l=1u    ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ 5 uA tail
XBN1    ft1    dummy  bnt    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ NMOS pair, upper part of the window
XBN2    ft2    vctrl  bnt    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ matches XBN1, gate only on vctrl
XBPT    bpt    pref   vdd    vdd  sg13_lv_pmos w=16u   l=2u    ng=8  as=5.44p   ad=5.44p   ps=37.44u   pd=37.44u   $ 8 units, 4 uA tail
XBP1    fb1    dummy  bpt    vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ PMOS pair, lower part of the window
XBP2    fb2    vctrl  bpt    vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ matches XBP1, gate only on vctrl
XBM1    ft1    ba1    vdd    vdd  sg13_lv_pmos w=8u    l=1u    ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ mirror
XBM2    ft2    ba1    vdd    vdd  sg13_lv_pmos w=8u    l=1u    ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ mirror
XBC1    ba1    vcasp  ft1    vdd  sg13_lv_pmos w=16u   l=0.5u  ng=4  as=5.44p   ad=5.44p   ps=34.72u   pd=34.72u   $ cascode, weak inversion
XBC2    bo     vcasp  ft2    vdd  sg13_lv_pmos w=16u   l=0.5u  ng=4  as=5.44p   ad=5.44p   ps=34.72u   pd=34.72u   $ cascode, weak inversion
XBD1    ba1    vcasn  fb1    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ cascode
XBD2    bo     vcasn  fb2    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ cascode
XBS1    fb1    ibias  vss    vss  sg13_lv_nmos w=1u    l=1u    ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ 5 uA, above the PMOS pair share
XBS2    fb2    ibias  vss    vss  sg13_lv_nmos w=1u    l=1u    ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ 5 uA, above the PMOS pair share
XBCP    vcasn  pref   vdd    vdd  sg13_lv_pmos w=2u    l=2u    ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ one unit, 0.5 uA
XBCN    vcasn  vcasn  vss    vss  sg13_lv_nmos w=1u    l=16u   ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ holds XBS near 0.13 V
XBCS    vcasp  ibias  vss    vss  sg13_lv_nmos w=1u    l=4u    ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ about 1.2 uA
XBCD    vcasp  vcasp  vdd    vdd  sg13_lv_pmos w=1u    l=2u    ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ cascode gate
XBO     dummy  bo     vdd    vdd  sg13_lv_pmos w=16u   l=1u    ng=4  as=5.44p   ad=5.44p   ps=34.72u   pd=34.72u   $ density of XBM, so bo sits at ba1
XBOS    dummy  ibias  vss    vss  sg13_lv_nmos w=2u    l=1u    ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ 10 uA
XCBO    bo     dummy  cap_cmim w=18u   l=18u   $ 0.5 pF Miller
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
* Hold ladder
* ------------------------------------------------------------------------------
xinvq0  pre0b  pre0   vdd    vss    sg13g2_inv_1    $ static
xinvq1  pre1b  pre1   vdd    vss    sg13g2_inv_1    $ static
xinvq2  pre2b  pre2   vdd    vss    sg13g2_inv_1    $ static
xinvq3  pre3b  pre3   vdd    vss    sg13g2_inv_1    $ static
xnoridl idle   pre3   pre2   pre1   pre0   vdd    vss    sg13g2_nor4_1   $ static
xinvon  pon    idle   vdd    vss    sg13g2_inv_1    $ static

XPLH    ltop   idle   vdd    vdd  sg13_lv_pmos w=72u   l=0.13u ng=18 as=24.48p  ad=24.48p  ps=156.24u  pd=156.24u  $ same drop as XNLF
XNLF    lbot   pon    vss    vss  sg13_lv_nmos w=24u   l=0.13u ng=6  as=8.16p   ad=8.16p   ps=52.08u   pd=52.08u   $ drop small against the ladder
XRL1    t1     lbot   vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL2    t2     t1     vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL3    t3     t2     vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL4    t4     t3     vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL5    t5     t4     vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL6    t6     t5     vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL7    t7     t6     vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL8    t8     t7     vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL9    t9     t8     vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL10   t10    t9     vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL11   t11    t10    vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL12   t12    t11    vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL13   t13    t12    vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL14   t14    t13    vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL15   t15    t14    vss    rppd w=2u    l=5.95u  $ 800 ohm units
XRL16   ltop   t15    vss    rppd w=2u    l=5.95u  $ 800 ohm units

* Binary tree, one level per bit, pre0 next to the taps
XNA0L   a0     pre0b  lbot   vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA0L   a0     pre0   lbot   vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA0H   a0     pre0   t1     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA0H   a0     pre0b  t1     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA1L   a1     pre0b  t2     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA1L   a1     pre0   t2     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA1H   a1     pre0   t3     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA1H   a1     pre0b  t3     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA2L   a2     pre0b  t4     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA2L   a2     pre0   t4     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA2H   a2     pre0   t5     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA2H   a2     pre0b  t5     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA3L   a3     pre0b  t6     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA3L   a3     pre0   t6     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA3H   a3     pre0   t7     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA3H   a3     pre0b  t7     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA4L   a4     pre0b  t8     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA4L   a4     pre0   t8     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA4H   a4     pre0   t9     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA4H   a4     pre0b  t9     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA5L   a5     pre0b  t10    vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA5L   a5     pre0   t10    vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA5H   a5     pre0   t11    vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA5H   a5     pre0b  t11    vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA6L   a6     pre0b  t12    vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA6L   a6     pre0   t12    vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA6H   a6     pre0   t13    vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA6H   a6     pre0b  t13    vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA7L   a7     pre0b  t14    vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA7L   a7     pre0   t14    vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNA7H   a7     pre0   t15    vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPA7H   a7     pre0b  t15    vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNB0L   b0     pre1b  a0     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPB0L   b0     pre1   a0     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNB0H   b0     pre1   a1     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPB0H   b0     pre1b  a1     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNB1L   b1     pre1b  a2     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPB1L   b1     pre1   a2     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNB1H   b1     pre1   a3     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPB1H   b1     pre1b  a3     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNB2L   b2     pre1b  a4     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPB2L   b2     pre1   a4     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNB2H   b2     pre1   a5     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPB2H   b2     pre1b  a5     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNB3L   b3     pre1b  a6     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPB3L   b3     pre1   a6     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNB3H   b3     pre1   a7     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPB3H   b3     pre1b  a7     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNC0L   c0     pre2b  b0     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPC0L   c0     pre2   b0     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNC0H   c0     pre2   b1     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPC0H   c0     pre2b  b1     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNC1L   c1     pre2b  b2     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPC1L   c1     pre2   b2     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNC1H   c1     pre2   b3     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPC1H   c1     pre2b  b3     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNDL    tsel   pre3b  c0     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPDL    tsel   pre3   c0     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps
XNDH    tsel   pre3   c1     vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ carries the low taps
XPDH    tsel   pre3b  c1     vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p   ad=2.72p   ps=17.36u   pd=17.36u   $ twice the NMOS, carries the high taps

* One narrow PMOS faces vctrl, because an off lv PMOS with its gate at vdd
* leaks about 0.08 nA per um of width into its drain at 125 C. The NMOS has
* no such leakage, so it is made wide and carries the low taps.
XNPRE   vctrl  pon    tsel   vss  sg13_lv_nmos w=64u   l=0.13u ng=16 as=21.76p  ad=21.76p  ps=138.88u  pd=138.88u  $ wide, settles the low taps
XPPRE   vctrl  idle   tsel   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ narrow for gate leakage
XNTIE   tsel   idle   dummy  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ holds tsel at vctrl when idle
XPTIE   tsel   pon    dummy  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ holds tsel at vctrl when idle

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWVCTRL vctrl  vss    20f    $ route to the filter and vcobias
CWDUMMY dummy  vss    10f    $ short local route
CWPOUT  pout   vss    5f     $ short local route
CWNOUT  nout   vss    5f     $ short local route
CWTSEL  tsel   vss    10f    $ tree output route
.ends cp
