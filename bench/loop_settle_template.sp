* fulcrum-strobe settling run, behavioural oscillator and dividers
* ==============================================================================
* loop_settle_template.sp  settling run with a behavioural oscillator
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/settle_cosim.inc

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
* Started at full supply with uic, like the transistor runs.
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
* register bits
* ------------------------------------------------------------------------------
* The PFD is held in reset until half a reference period before the feedback
* edge that the first reference edge is paired with, so no feedback edge
* reaches it unpaired. The series pulse, placed at the release, ends the
* reset. The logic is held in reset for a few cycles of the counter, so the
* DTC's code-0 delay can be checked before the codes start.
vpfdrst  pfd_hold  0          {vdd}
vpfdrel  pfd_hold  pfd_reset  pulse(0 {vdd} 1 50p 50p 1 2)
vlogrst  rst_n     0  pwl(0 0 @LOGIC_START@ 0 @LOGIC_START_END@ {vdd})
vcntrst  start_n   0  pwl(0 0 4n 0 4.05n {vdd})

@STATIC_BITS@

* ------------------------------------------------------------------------------
* transistor blocks
* ------------------------------------------------------------------------------
* The ring is behavioural here, so a resistor draws its supply current from
* vring, as in the DTC bench, and keeps the bias where the core has it.
xbias  vdd vss bias_enable vctrl ibias vring vcobias
rring  vring 0 700
@DTC@
cwlate late  0 20f  $ route to the logic, as in the core
xpfd   vdd vss ref fbdtc pfd_reset limit up upb dn dnb wide pfd
xbbpd  vdd vss ref fbdtc bbq bbpd
@PUMP@
xlf    vctrl vss lf

* ------------------------------------------------------------------------------
* behavioural oscillator and dividers, fitted to the oscillator bench
* ------------------------------------------------------------------------------
* phase counts ckp periods; the reload window opens at the rise target and
* closes at the fall target, like the counter's 3-period reload pulse
bckp    fckp   0  v = pwl(v(vctrl), @FIT@) / 2
bphase  0  phase  i = v(fckp) * 1n
cphase  phase  0  1n
breload reloadb 0 v = {vdd} * 0.5 * (1 + tanh(200 * (v(phase) - v(rise))))
+ * 0.5 * (1 - tanh(200 * (v(phase) - v(fall))))
xrldbuf reload reloadb vdd vss sg13g2_buf_2
xckdbuf ckdiv  reloadb vdd vss sg13g2_buf_1
* ckvco is only observed, for the frequency figure
bckvco  ckvco  0  v = {vdd} * 0.5 * (1 + sin(4 * pi * v(phase)))

xlogic vdd vss ckdiv start_n rst_n rise fall code6 code5 code4 code3 code2 code1 code0
+ settle_logic_cosim

* Preset voltages: the filter at vctrl, with the inner plate of every
* cap_cmim (a node of its own behind 55 mohm, which uic would start at zero),
* and the bias, pump and DTC at their DC point. Under uic ngspice keeps an
* .ic only on a node with a capacitor of its own, and the PSP devices start
* from their own state, so every preset node is also held at its value
* through 1 ohm until @HOLD_END@ s, while the rest of the core settles.
@IC@
@HOLD@
.model hold_switch sw vt={vdd / 2} vh=0 ron=1 roff=1e12
.ic v(phase)=0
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
  meas tran feedback_last when v(fbdtc)=@HALF@ rise=last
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
wrdata @DATA@ v(ref) v(fbdtc) v(ckvco) v(vctrl) v(reload) v(pfd_reset)
wrdata @SLOW_DATA@ @SLOW_NODES@
.endc
.end
