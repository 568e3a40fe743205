* ==============================================================================
* div2.spice  TSPC divide-by-2 prescaler
* ==============================================================================

.subckt div2 vdd vss ck ckp ckpb

* ------------------------------------------------------------------------------
* TSPC toggle flip-flop
* ------------------------------------------------------------------------------

* input latch, transparent while ck is low
XM1  in1   qb    vdd   vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  $ twice the NMOS width to balance the series PMOS stack
XM2  s1    ck    in1   vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  $ matches XM1 in the series stack
XM3  s1    qb    vss   vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  $ small, s1 only needs to fall within half a period

* precharged stage, evaluates on the ck rising edge
XM4  s2    ck    vdd   vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  $ precharges s2 within the ck low phase at 1.3 GHz, slow corner
XM5  s2    s1    mid2  vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  $ two-high stack sets the ck-to-qb delay
XM6  mid2  ck    vss   vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  $ matches XM5

* output stage, qb holds while ck is low
XM7  qb    s2    vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ drives the feedback gates and both output paths
XM8  qb    ck    mid3  vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ two-high stack, double width to match XM7
XM9  mid3  s2    vss   vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ matches XM8

* ------------------------------------------------------------------------------
* complementary outputs
* ------------------------------------------------------------------------------

* The ckpb path has an always-on transmission gate in place of an inverter, so
* both outputs are two stages from qb and their edges cross within 15 ps.
XM10 qp    vdd   qb    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  $ minimum pass device, delay close to one inverter
XM11 qp    vss   qb    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  $ passes the high level that XM10 clips
XM12 ckpb  qp    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ ckpb is lightly loaded, sized for equal delay
XM13 ckpb  qp    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice XM12
XM14 qn    qb    vss   vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  $ sized with XM12 so both outputs switch together
XM15 qn    qb    vdd   vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 as=0.5712p ad=0.5712p ps=4.04u pd=4.04u  $ twice XM14
XM16 ckp   qn    vss   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the 20 fF counter clock
XM17 ckp   qn    vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice XM16

* weak cross-coupled pair pulls the two edges together
XM18 ckpb  ckp   vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long and narrow, aligns without fighting the drivers
XM19 ckpb  ckp   vdd   vdd  sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ twice XM18
XM20 ckp   ckpb  vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ same as XM18
XM21 ckp   ckpb  vdd   vdd  sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as XM19

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------

Cw_s1    s1    vss  0.3f
Cw_s2    s2    vss  0.3f
Cw_qb    qb    vss  0.8f
Cw_qp    qp    vss  0.3f
Cw_qn    qn    vss  0.3f
Cw_ckp   ckp   vss  1.5f
Cw_ckpb  ckpb  vss  1.0f
.ends div2
