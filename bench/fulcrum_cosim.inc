* ==============================================================================
* fulcrum_cosim.inc  whole control logic in Icarus, bridged to the core
* ==============================================================================
* Needs fulcrum_cosim.vvp in the folder ngspice runs in:
*   make -f rtl/rtl.mk cosim_vvp VVP_DIR=FOLDER N_INT=7 FRAC=47104
*     K_PRESET=5120 BAND=8 ICP=4 M=2 IVERILOG="iverilog -P fulcrum_cosim.TRIM=16"

.subckt fulcrum_logic_cosim vdd vss rst_n refclk ckdiv wide bbq late
+ bias_enable pump_enable pfd_reset limit sync pre3 pre2 pre1 pre0
+ icp2 icp1 icp0 bnd3 bnd2 bnd1 bnd0 n3 n2 n1 n0
+ code6 code5 code4 code3 code2 code1 code0 m2 m1 m0 mld oe lock ref_lost
+ trim4 trim3 trim2 trim1 trim0

* ------------------------------------------------------------------------------
* inputs
* ------------------------------------------------------------------------------
* Both thresholds sit at vdd/2. The bridge delays are set to 1 ps because
* the XSPICE default of 1 ns would shift every edge the logic sees.
ain [%vd(rst_n vss) %vd(refclk vss) %vd(ckdiv vss) %vd(wide vss) %vd(bbq vss)
+ %vd(late vss)]
+ [drst_n drefclk dckdiv dwide dbbq dlate] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* logic
* ------------------------------------------------------------------------------
* The output vector runs over dout and then status, MSB first. The register
* read data of status is left on open digital nets.
alogic [drst_n drefclk dckdiv dwide dbbq dlate]
+ [dbias_enable dpump_enable dpfd_reset dlimit dsync dpre3 dpre2 dpre1 dpre0
+ dicp2 dicp1 dicp0 dbnd3 dbnd2 dbnd1 dbnd0 dn3 dn2 dn1 dn0
+ dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dm2 dm1 dm0 dmld doe
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dlock dref_lost
+ dread15 dread14 dread13 dread12 dread11 dread10 dread9 dread8
+ dread7 dread6 dread5 dread4 dread3 dread2 dread1 dread0] fulcrum_logic
.model fulcrum_logic d_cosim simulation="ivlng" sim_args=["fulcrum_cosim.vvp"] delay=10p

* ------------------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------------------
aout [dbias_enable dpump_enable dpfd_reset dlimit dsync dpre3 dpre2 dpre1 dpre0
+ dicp2 dicp1 dicp0 dbnd3 dbnd2 dbnd1 dbnd0 dn3 dn2 dn1 dn0
+ dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dm2 dm1 dm0 dmld doe
+ dlock dref_lost dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [abias_enable apump_enable apfd_reset alimit async apre3 apre2 apre1 apre0
+ aicp2 aicp1 aicp0 abnd3 abnd2 abnd1 abnd0 an3 an2 an1 an0
+ acode6 acode5 acode4 acode3 acode2 acode1 acode0 am2 am1 am0 amld aoe
+ alock aref_lost atrim4 atrim3 atrim2 atrim1 atrim0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p

* Every bit leaves through a kit buffer, as it would from placed logic.
xbbias_enable bias_enable abias_enable vdd vss sg13g2_buf_1
xbpump_enable pump_enable apump_enable vdd vss sg13g2_buf_1
xbpfd_reset   pfd_reset   apfd_reset   vdd vss sg13g2_buf_1
xblimit       limit       alimit       vdd vss sg13g2_buf_1
xbsync        sync        async        vdd vss sg13g2_buf_1
xbpre3        pre3        apre3        vdd vss sg13g2_buf_1
xbpre2        pre2        apre2        vdd vss sg13g2_buf_1
xbpre1        pre1        apre1        vdd vss sg13g2_buf_1
xbpre0        pre0        apre0        vdd vss sg13g2_buf_1
xbicp2        icp2        aicp2        vdd vss sg13g2_buf_1
xbicp1        icp1        aicp1        vdd vss sg13g2_buf_1
xbicp0        icp0        aicp0        vdd vss sg13g2_buf_1
xbbnd3        bnd3        abnd3        vdd vss sg13g2_buf_1
xbbnd2        bnd2        abnd2        vdd vss sg13g2_buf_1
xbbnd1        bnd1        abnd1        vdd vss sg13g2_buf_1
xbbnd0        bnd0        abnd0        vdd vss sg13g2_buf_1
xbn3          n3          an3          vdd vss sg13g2_buf_1
xbn2          n2          an2          vdd vss sg13g2_buf_1
xbn1          n1          an1          vdd vss sg13g2_buf_1
xbn0          n0          an0          vdd vss sg13g2_buf_1
xbcode6       code6       acode6       vdd vss sg13g2_buf_1
xbcode5       code5       acode5       vdd vss sg13g2_buf_1
xbcode4       code4       acode4       vdd vss sg13g2_buf_1
xbcode3       code3       acode3       vdd vss sg13g2_buf_1
xbcode2       code2       acode2       vdd vss sg13g2_buf_1
xbcode1       code1       acode1       vdd vss sg13g2_buf_1
xbcode0       code0       acode0       vdd vss sg13g2_buf_1
xbm2          m2          am2          vdd vss sg13g2_buf_1
xbm1          m1          am1          vdd vss sg13g2_buf_1
xbm0          m0          am0          vdd vss sg13g2_buf_1
xbmld         mld         amld         vdd vss sg13g2_buf_1
xboe          oe          aoe          vdd vss sg13g2_buf_1
xblock        lock        alock        vdd vss sg13g2_buf_1
xbref_lost    ref_lost    aref_lost    vdd vss sg13g2_buf_1
xbtrim4       trim4       atrim4       vdd vss sg13g2_buf_1
xbtrim3       trim3       atrim3       vdd vss sg13g2_buf_1
xbtrim2       trim2       atrim2       vdd vss sg13g2_buf_1
xbtrim1       trim1       atrim1       vdd vss sg13g2_buf_1
xbtrim0       trim0       atrim0       vdd vss sg13g2_buf_1
.ends fulcrum_logic_cosim
