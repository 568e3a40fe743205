* fulcrum-strobe closed loop, every block on transistors
* ==============================================================================
* loop_template.sp  closed loop on transistors from power-up
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fulcrum_core.spice
.include @LOGIC_INCLUDE@

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
* The supply ramps from zero and the run starts with uic, because the whole
* core has no DC operating point at slow and fast.
vdd      vdd   0  pwl(0 0 @RAMP@ {vdd})
vss      vss   0  0

* ------------------------------------------------------------------------------
* reference: 50 MHz generator behind 50 ohm and a receiver buffer
* ------------------------------------------------------------------------------
* The generator stays low until the release, where its first edge is placed.
vrefgen  refgen  0  pulse(0 {vdd} 1 50p 50p 9.95n 20n)
rrefgen  refgen  refpad  50
xrefrx   ref refpad vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* PFD release and logic reset
* ------------------------------------------------------------------------------
* The PFD is held in reset until half a reference period before the feedback
* edge that the first reference edge is paired with, so no feedback edge
* reaches it unpaired; the series pulse, placed at the release, ends the
* hold. The logic's own pfd_reset is ORed in through kit gates.
vpfdrst  pfd_hold   0          pwl(0 0 @RAMP@ {vdd})
vpfdrel  pfd_hold   pfd_deck   pulse(0 {vdd} 1 50p 50p 1 2)
xpfdnor  pfd_resetb pfd_deck logic_pfd_reset vdd vss sg13g2_nor2_1
xpfdinv  pfd_reset  pfd_resetb vdd vss sg13g2_inv_1
vlogrst  rst_n      0          pwl(0 0 @LOGIC_START@ 0 @LOGIC_START_END@ {vdd})

@STATIC_BITS@

* ------------------------------------------------------------------------------
* core, logic and link load
* ------------------------------------------------------------------------------
@CORE@
@LOGIC@
cload ckfwd 0 0.5p

* Preset voltages: the filter at vctrl, with the inner plate of every
* cap_cmim (a node of its own behind 55 mohm, which uic would start at zero),
* and the bias and DTC at their DC point.
@IC@
.options method=trap klu

.control
if @FREE_RUN@
  tran @STEP@ @STOP@ 0 @STEP@ uic
else
* The run stops at the release and predicts the feedback edges from the last
* one. The paired edge is the first whose half period before it lies 1 ns or
* more past the release: the PFD leaves reset there, and the first reference
* edge follows the paired edge by @PHASE@.
  stop when time > @RELEASE@
  tran @STEP@ @STOP@ 0 @STEP@ uic
  meas tran feedback_last when v(xcore.fbdtc)=@HALF@ rise=last
  let feedback_paired = feedback_last + @TREF@
  while feedback_paired - @TREF@ / 2 lt @RELEASE@ + 1n
    let feedback_paired = feedback_paired + @TREF@
  end
  let pfd_release = feedback_paired - @TREF@ / 2
  let reference_delay = feedback_paired + @PHASE@ - 25p
  alter @vpfdrel[pulse] = [ 0 @VDD@ $&pfd_release 50p 50p 1 2 ]
  alter @vrefgen[pulse] = [ 0 @VDD@ $&reference_delay 50p 50p 9.95n 20n ]
  delete all
  resume
end
wrdata @DATA@ v(ref) v(xcore.fbdtc) v(xcore.ckvco) v(vctrl) v(xcore.reload) v(n3) v(n2) v(n1) v(n0) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(pfd_reset) v(pump_enable)
.endc
.end
