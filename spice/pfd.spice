* ==============================================================================
* pfd.spice  tristate phase-frequency detector
* ==============================================================================

.subckt pfd vdd vss ref fb rst lim up upb dn dnb wide

* ------------------------------------------------------------------------------
* edge flops
* ------------------------------------------------------------------------------
xupflop  upq upq_n ref vdd reset_n vdd vss sg13g2_dfrbp_1     $ kit flop, D tied high
xdnflop  dnq dnq_n fb vdd reset_n vdd vss sg13g2_dfrbp_1      $ same cell as UP for matched clock loads

* ------------------------------------------------------------------------------
* reset
* ------------------------------------------------------------------------------
* both flops set
xboth    both upq_n dnq_n vdd vss sg13g2_nor2_2               $ double drive so the resistor sets the delay
xrboth   both both_slow vss rppd w=0.5u l=15.5u               $ reset delay with less spread than gates
xcboth   both_slow vss cap_cmim w=3.6u l=3.6u                 $ reset delay with less spread than gates

* width cap in track
xany     any upq_n dnq_n vdd vss sg13g2_nand2_1               $ either flop set
xcapd1   cap1 any vdd vss sg13g2_dlygate4sd3_1                $ long-channel stages swallow short pulses
xcapd2   cap2 cap1 vdd vss sg13g2_dlygate4sd3_1               $ about 2 ns in five cells
xcapd3   cap3 cap2 vdd vss sg13g2_dlygate4sd3_1               $ about 2 ns in five cells
xcapd4   cap4 cap3 vdd vss sg13g2_dlygate4sd3_1               $ about 2 ns in five cells
xcapd5   any_late cap4 vdd vss sg13g2_dlygate4sd3_1           $ about 2 ns in five cells
xcap     cap lim any any_late vdd vss sg13g2_and3_1           $ clears itself once the flops clear

* reset to both flops
xreset   reset_n both_slow rst cap vdd vss sg13g2_nor3_2      $ drives two reset pins and four output gates

* ------------------------------------------------------------------------------
* output gating
* ------------------------------------------------------------------------------
* UP and DN end when the reset is asserted, not when the flops have cleared.
* This keeps the slow reset-to-Q path of the kit flop out of the pulse width,
* and the flops still see a full reset because it is held until they clear.
xupgate  upgate_n upq reset_n vdd vss sg13g2_nand2_1          $ drives one pass gate and one inverter
xdngate  dngate_n dnq reset_n vdd vss sg13g2_nand2_1          $ same as UP

* ------------------------------------------------------------------------------
* wide flag
* ------------------------------------------------------------------------------
* The sample edge passes copies of the reset cells, then about 0.5 ns more,
* so the threshold follows the reset pulse over corners. The margin is split
* into three short RC stages, because one long RC would swallow the 0.3 ns
* pulse of a cycle with zero phase error and leave the flag stale.
xout     out upgate_n dngate_n vdd vss sg13g2_nand2_1         $ UP or DN high, sampled as data
xwinv    out_n out vdd vss sg13g2_inv_1                       $ polarity for the copy of the set detector
xwboth   wide_both out_n out_n vdd vss sg13g2_nor2_2          $ copy of the set detector
xwr      wide_both wide_slow vss rppd w=0.5u l=15.5u          $ copy of the reset delay
xwc      wide_slow vss cap_cmim w=3.6u l=3.6u                 $ copy of the reset delay
xwreset  wide_reset wide_slow vss vss vdd vss sg13g2_nor3_2   $ copy of the reset driver
xwr1     wide_reset wide_s1 vss rppd w=0.5u l=8.5u            $ margin stage, short enough to pass 0.3 ns
xwc1     wide_s1 vss cap_cmim w=3.6u l=3.6u                   $ margin stage, short enough to pass 0.3 ns
xwi1     wide_s1b wide_s1 vdd vss sg13g2_inv_1                $ restores the edge
xwr2     wide_s1b wide_s2 vss rppd w=0.5u l=8.5u              $ margin stage, short enough to pass 0.3 ns
xwc2     wide_s2 vss cap_cmim w=3.6u l=3.6u                   $ margin stage, short enough to pass 0.3 ns
xwi2     wide_s2b wide_s2 vdd vss sg13g2_inv_1                $ restores the edge
xwr3     wide_s2b wide_s3 vss rppd w=0.5u l=8.5u              $ margin stage, short enough to pass 0.3 ns
xwc3     wide_s3 vss cap_cmim w=3.6u l=3.6u                   $ margin stage, short enough to pass 0.3 ns
xwi3     wide_clock wide_s3 vdd vss sg13g2_inv_1              $ restores the edge
xrstinv  rst_n rst vdd vss sg13g2_inv_1                       $ clears the flag in hold
xwide    wide wide_n wide_clock out rst_n vdd vss sg13g2_dfrbp_1 $ holds until the next sample

* ------------------------------------------------------------------------------
* complementary outputs
* ------------------------------------------------------------------------------
* Each output of a pair passes two stages, a pass gate and an inverter for the
* true one and two inverters for the complement, so the edges cross together.

* up pair
xupt1n  uppass vdd upgate_n vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u  $ pass gate matches one inverter
xupt1p  uppass vss upgate_n vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u  $ pass gate matches one inverter
xupm1n  upmid upgate_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u  $ light load on the gate
xupm1p  upmid upgate_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u  $ light load on the gate
xupo1n  up uppass vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.503p ad=0.503p ps=3.64u pd=3.64u  $ 10 fF switch gate plus wire
xupo1p  up uppass vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.762p ad=0.762p ps=5.16u pd=5.16u  $ 10 fF switch gate plus wire
xupo2n  upb upmid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.503p ad=0.503p ps=3.64u pd=3.64u  $ equal to the true driver
xupo2p  upb upmid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.762p ad=0.762p ps=5.16u pd=5.16u  $ equal to the true driver
xupk1n  upb up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper pulls the crossing together
xupk1p  upb up vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  $ weak keeper pulls the crossing together
xupk2n  up upb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper pulls the crossing together
xupk2p  up upb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  $ weak keeper pulls the crossing together

* dn pair
xdnt1n  dnpass vdd dngate_n vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u  $ pass gate matches one inverter
xdnt1p  dnpass vss dngate_n vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u  $ pass gate matches one inverter
xdnm1n  dnmid dngate_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u  $ light load on the gate
xdnm1p  dnmid dngate_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u  $ light load on the gate
xdno1n  dn dnpass vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.503p ad=0.503p ps=3.64u pd=3.64u  $ 10 fF switch gate plus wire
xdno1p  dn dnpass vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.762p ad=0.762p ps=5.16u pd=5.16u  $ 10 fF switch gate plus wire
xdno2n  dnb dnmid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.503p ad=0.503p ps=3.64u pd=3.64u  $ equal to the true driver
xdno2p  dnb dnmid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.762p ad=0.762p ps=5.16u pd=5.16u  $ equal to the true driver
xdnk1n  dnb dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper pulls the crossing together
xdnk1p  dnb dn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  $ weak keeper pulls the crossing together
xdnk2n  dn dnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper pulls the crossing together
xdnk2p  dn dnb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  $ weak keeper pulls the crossing together

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
cw_upq_n   upq_n     vss 2f
cw_dnq_n   dnq_n     vss 2f
cw_any     any       vss 2f
cw_out     out       vss 2f
cw_both    both_slow vss 1f
cw_reset   reset_n   vss 4f
cw_wide    wide_slow vss 1f
cw_upgate  upgate_n  vss 1f
cw_dngate  dngate_n  vss 1f
cw_uppass  uppass    vss 1f
cw_upmid   upmid     vss 1f
cw_dnpass  dnpass    vss 1f
cw_dnmid   dnmid     vss 1f
.ends pfd
