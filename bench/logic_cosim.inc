* ==============================================================================
* logic_cosim.inc  loop logic in Icarus, bridged to the analog core
* ==============================================================================
* The compiled logic must be loop_logic.vvp in the folder ngspice runs in:
*   iverilog -g2012 -Wall -s loop_logic -P loop_logic.N_INT=7
*     -P loop_logic.FRAC=63488 -P loop_logic.K_PRESET=5120
*     -o FOLDER/loop_logic.vvp rtl/modulator.sv rtl/dtc_code.sv rtl/loop_logic.sv
* or: make -f rtl/rtl.mk loop_logic_vvp VVP_DIR=FOLDER N_INT=7 FRAC=63488 K_PRESET=5120

.subckt loop_logic_cosim vdd vss ckdiv rst_n n3 n2 n1 n0
+ code6 code5 code4 code3 code2 code1 code0

* ------------------------------------------------------------------------------
* inputs
* ------------------------------------------------------------------------------
* Both thresholds sit at vdd/2. The bridge delays are set to 1 ps because
* the XSPICE default of 1 ns would shift every edge the logic sees.
ain [%vd(rst_n vss) %vd(ckdiv vss)] [drst_n dckdiv] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* logic
* ------------------------------------------------------------------------------
* Vectors map MSB first onto din = {rst_n, ckdiv} and dout = {n, code}.
alogic [drst_n dckdiv]
+ [dn3 dn2 dn1 dn0 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=10p

* ------------------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------------------
aout [dn3 dn2 dn1 dn0 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [an3 an2 an1 an0 acode6 acode5 acode4 acode3 acode2 acode1 acode0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p

* Every bit leaves through a kit buffer, as it would from placed logic.
xbn3    n3    an3    vdd vss sg13g2_buf_1
xbn2    n2    an2    vdd vss sg13g2_buf_1
xbn1    n1    an1    vdd vss sg13g2_buf_1
xbn0    n0    an0    vdd vss sg13g2_buf_1
xbcode6 code6 acode6 vdd vss sg13g2_buf_1
xbcode5 code5 acode5 vdd vss sg13g2_buf_1
xbcode4 code4 acode4 vdd vss sg13g2_buf_1
xbcode3 code3 acode3 vdd vss sg13g2_buf_1
xbcode2 code2 acode2 vdd vss sg13g2_buf_1
xbcode1 code1 acode1 vdd vss sg13g2_buf_1
xbcode0 code0 acode0 vdd vss sg13g2_buf_1
.ends loop_logic_cosim
