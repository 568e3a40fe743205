* fulcrum-strobe closed loop, every block on transistors
* ==============================================================================
* loop_template.sp  closed loop on transistors at full supply
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fulcrum_core.spice
.include @LOGIC_INCLUDE@

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
* The run starts with uic at full supply, because the whole core has no DC
* operating point at slow and fast. A supply ramp under preset nodes would
* hold every kit gate output near the ramping supply and open the precharge
* bypass of vcobias, which leaves the floor gate low behind its filter.
vdd      vdd   0  {vdd}
vss      vss   0  0

* ------------------------------------------------------------------------------
* reference: 50 MHz generator behind 50 ohm and a receiver buffer
* ------------------------------------------------------------------------------
* The generator runs from 5 ns, as the chip's reference would, and clocks
* the DTC's replica, which the frozen trim leaves without effect on the
* delay. The PFD ignores it while held in reset. At the placement the pulse
* is moved, so the generator stays low until the placed edge.
vrefgen  refgen  0  pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
rrefgen  refgen  refpad  50
xrefrx   ref refpad vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* PFD release and logic reset
* ------------------------------------------------------------------------------
* The PFD is held in reset until half a reference period before the feedback
* edge that the first reference edge is paired with, so no feedback edge
* reaches it unpaired. The series pulse, placed at the release, ends the
* hold. The logic's own pfd_reset is ORed in through kit gates.
vpfdrst  pfd_hold   0          {vdd}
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
* and the bias, pump and DTC at their DC point. Under uic ngspice keeps an
* .ic only on a node with a capacitor of its own, and the PSP devices start
* from their own state, so every preset node is also held at its value
* through 1 ohm until @HOLD_END@ s, while the rest of the core settles.
@IC@
@HOLD@
.model hold_switch sw vt={vdd / 2} vh=0 ron=1 roff=1e12
.options method=trap klu @TOLERANCE@

.control
if @FREE_RUN@
  tran @STEP@ @STOP@ 0 @STEP@ uic
else
* The run stops at the track entry, then two reference periods later, so
* that the last feedback edge closes a count of the channel, and predicts
* the feedback edges from that one. The paired edge is the first whose half
* period before it lies 1 ns or more past the stop: the PFD leaves reset
* there, and the first reference edge follows the paired edge by @PHASE@.
* The run ends @TAIL@ s after that reference edge, and fails at
* @ENTRY_LIMIT@ s if the logic has not entered track.
  stop when v(pump_enable) > @HALF@
  stop when time > @ENTRY_LIMIT@
  tran @STEP@ @STOP@ 0 @STEP@ uic
  meas tran track_entry when v(pump_enable)=@HALF@ rise=1
  let placement = track_entry + 2 * @TREF@
  delete all
  stop when time > $&placement
  resume
  meas tran feedback_grid when v(xcore.fbdtc)=@HALF@ rise=2 td=$&track_entry
  meas tran feedback_last when v(xcore.fbdtc)=@HALF@ rise=last
  let feedback_paired = feedback_last + @TREF@
  while feedback_paired - @TREF@ / 2 lt placement + 1n
    let feedback_paired = feedback_paired + @TREF@
  end
  let pfd_release = feedback_paired - @TREF@ / 2
  let reference_delay = feedback_paired + @PHASE@ - 25p
  let run_end = reference_delay + @TAIL@
  alter @vpfdrel[pulse] = [ 0 @VDD@ $&pfd_release 50p 50p 1 2 ]
  alter @vrefgen[pulse] = [ 0 @VDD@ $&reference_delay 50p 50p 9.95n 20n ]
  delete all
  stop when time > $&run_end
  resume
end
wrdata @DATA@ v(ref) v(xcore.fbdtc) v(xcore.ckvco) v(vctrl) v(xcore.reload) v(n3) v(n2) v(n1) v(n0) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(pfd_reset) v(pump_enable)
wrdata @SLOW_DATA@ @SLOW_NODES@
.endc
.end
