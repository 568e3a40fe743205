* fulcrum-strobe closed loop, every block on transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fulcrum_core.spice
.include @ROOT@/bench/logic_cosim.inc

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
vdd      vdd   0  {vdd}
vss      vss   0  0

* ------------------------------------------------------------------------------
* reference: 50 MHz generator behind 50 ohm and a receiver buffer
* ------------------------------------------------------------------------------
vrefgen  refgen  0  pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
rrefgen  refgen  refpad  50
xrefrx   ref refpad vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* register bits that stay put through the run
* ------------------------------------------------------------------------------
* PFD held in reset until the preset phase error is in place
vpfdrst  pfd_reset 0  pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
vlogrst  rst_n     0  pwl(0 0 4n 0 4.05n {vdd})

@STATIC_BITS@

* ------------------------------------------------------------------------------
* core, logic and link load
* ------------------------------------------------------------------------------
xcore vdd vss ref bias_enable pump_enable pfd_reset limit
+ pre1 pre0 icp2 icp1 icp0 bnd3 bnd2 bnd1 bnd0 n3 n2 n1 n0 sync
+ code6 code5 code4 code3 code2 code1 code0 m2 m1 m0 mld oe
+ vctrl ckdiv wide bbq ckfwd fulcrum_core
xlogic vdd vss ckdiv rst_n n3 n2 n1 n0 code6 code5 code4 code3 code2 code1 code0 loop_logic_cosim
cload ckfwd 0 0.5p

.ic v(vctrl)=@VCTRL@ v(xcore.xlf.vzero)=@VCTRL@
.options method=trap

.control
* Feedback edges before the release do not depend on the reference, so the
* run stops there, places the reference edge @PHASE@ after the next feedback
* edge, and goes on.
stop when time > @RELEASE@
tran @STEP@ @STOP@ 0 @STEP@
meas tran feedback_last when v(xcore.fbdtc)=@HALF@ rise=last
let reference_edge = feedback_last + @TREF@ + @PHASE@
while reference_edge lt @RELEASE@ + 2n
  let reference_edge = reference_edge + @TREF@
end
let reference_delay = reference_edge - 25p - @TREF@ * floor((reference_edge - 2n) / @TREF@)
alter @vrefgen[pulse] = [ 0 @VDD@ $&reference_delay 50p 50p 9.95n 20n ]
delete all
resume
wrdata @DATA@ v(ref) v(xcore.fbdtc) v(xcore.ckvco) v(vctrl)
.endc
.end
