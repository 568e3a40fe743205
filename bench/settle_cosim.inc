* ==============================================================================
* settle_cosim.inc  loop logic and behavioural counter for the settling run
* ==============================================================================
* Needs settle_logic.vvp in the run folder (make settle_logic_vvp VVP_DIR=...).

.subckt settle_logic_cosim vdd vss ckdiv start_n rst_n rise fall
+ code6 code5 code4 code3 code2 code1 code0

* ------------------------------------------------------------------------------
* inputs
* ------------------------------------------------------------------------------
ain [%vd(start_n vss) %vd(rst_n vss) %vd(ckdiv vss)] [dstart_n drst_n dckdiv] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* logic
* ------------------------------------------------------------------------------
alogic [dstart_n drst_n dckdiv]
+ [dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0
+ dn3 dn2 dn1 dn0 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ settle_logic
.model settle_logic d_cosim simulation="ivlng" sim_args=["settle_logic.vvp"] delay=10p

* ------------------------------------------------------------------------------
* phase targets, in ckp periods
* ------------------------------------------------------------------------------
* These are the behavioural counter's state, so ideal bridges serve here.
atarget [dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0]
+ [ar11 ar10 ar9 ar8 ar7 ar6 ar5 ar4 ar3 ar2 ar1 ar0] target_out
.model target_out dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=50p t_fall=50p
brise rise 0 v = 1*v(ar0) + 2*v(ar1) + 4*v(ar2) + 8*v(ar3) + 16*v(ar4) + 32*v(ar5) + 64*v(ar6) + 128*v(ar7) + 256*v(ar8) + 512*v(ar9) + 1024*v(ar10) + 2048*v(ar11)
* The fall target is the rise target 1 ns late plus the 3-period pulse, so
* the window never opens while the rise target is still moving. A matched
* line gives the delay.
brisesrc risesrc 0 v = v(rise)
rrisesrc risesrc risein 50
tdelay risein 0 riseout 0 z0=50 td=1n
rriseout riseout 0 50
bfall fall 0 v = 2 * v(riseout) + 3

* ------------------------------------------------------------------------------
* code to the DTC through kit buffers
* ------------------------------------------------------------------------------
acode [dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [acode6 acode5 acode4 acode3 acode2 acode1 acode0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p
xbcode6  code6  acode6  vdd vss sg13g2_buf_1
xbcode5  code5  acode5  vdd vss sg13g2_buf_1
xbcode4  code4  acode4  vdd vss sg13g2_buf_1
xbcode3  code3  acode3  vdd vss sg13g2_buf_1
xbcode2  code2  acode2  vdd vss sg13g2_buf_1
xbcode1  code1  acode1  vdd vss sg13g2_buf_1
xbcode0  code0  acode0  vdd vss sg13g2_buf_1
.ends settle_logic_cosim
