==================================
fulcrum-strobe design notes
==================================

Each note below records a design failure met while building the blocks and the closed loop, with its cause and its fix. Figures are from schematic runs at the corner named.

1. Ring oscillator and bias
===========================

With L = 0.26 µm in the ring stages, the ring needed vring of 0.9 to 1.0 V to
reach 800 MHz at the current the bank loading requires. That leaves the PMOS
current source in vcobias almost no drain voltage at the slow corner
(1.14 V supply). The stages were moved to the kit minimum of 0.13 µm, which
brings vring to 0.75 to 0.8 V at every corner. Flicker noise of the ring is
therefore higher than with the doubled length, and the jitter estimate must
use the 0.13 µm devices.

The first constant-gm core (K = 4, L = 1 µm, 10 µA) ran in weak inversion.
Its I·R product rose about 2:1 from slow and cold to fast and hot, which is
the PTAT behaviour of a weak-inversion core. The core was moved to moderate
inversion (K = 8, L = 2.3 µm, 21 µA per branch), where the temperature slopes
of the weak- and strong-inversion terms largely cancel. The remaining spread
is process-driven and is listed as open in the bias figures.

The bank alone gave a 2.5:1 span at fixed vctrl, so band 15 reached about
1.78 GHz at the fast corner and the divide-by-2 would have had to work near
2 GHz. A fixed 41 fF cap_cmim was added on every ring node and the floor
current was raised to keep the centre, which brings the fast band top to
about 1.5 GHz while the slow corner still reaches 880 MHz.

In the V-to-I path, the control NMOS fell into triode at vctrl = 0.9 V
because the diode-connected PMOS took 0.65 V of the supply. The PMOS diode
was widened to 16 µm so its source-gate voltage drops, and the 8:1 copy into
vring was kept.

With en low, the ring stopped but its AC-coupled slicers sat at their trip
points. They drew about 90 µA and left ckvco at mid-supply, which downstream
TSPC and divider stages would also burn current on. A small inverter senses
vring and clamps the slicer inputs, so a stopped ring gives ckvco high and
ckvcob low. About 20 µA still flows through the two feedback resistors in
that state.

The first bench computed its figures with let inside the sweep, and every
figure came out empty. Vectors made with let belong to the plot that is
current, and each new tran or op hides them. The bench now creates all of
its results in the constants plot before the first run.

At the slow corner band 0 runs near 300 MHz, and three periods plus the wait
for the first edge no longer fitted in a 10 ns level, so the window check
failed. The levels were lengthened to 12 ns, and the bench times two periods
where three do not fit in a level.

At slow_cold the ring stays at its DC operating point for about 10 ns before
the oscillation grows, and the slicer bias then settles with its 4 ns time
constant. Measured from 10 ns, the first level read up to 30 % high and five
bands looked non-monotonic in vctrl. The first level is now measured from
20 ns, which costs about 10 % more CPU time per corner.

With eight simulations sharing the machine, the bench took up to 203 s of CPU
time at the fast corner, above its 3 minute budget. The sweep now uses the
KLU solver and drives the static enable and band inputs through resistors
instead of kit buffers, which removes a sixth of the transistors from every
run.

The noise stage estimated 22.9 ps of random jitter at slow and 41.6 ps at fast, and almost all of it was noise current from vcobias into vring. At slow the flicker noise of XMPV dominated, multiplied by its eightfold copy into XMPO. At fast the constant-gm core dominated and reached vring through the floor mirror XMNF. The gate of XMNF now takes the core voltage through a 500 kΩ rppd and a 9.6 pF cap_cmim, a pole near 30 kHz, and XMPV copies into XMPO two to one with L = 0.75 µm. The vcobias share of the jitter fell to 7.5 ps at slow and 8.9 ps at fast. The reference branch now carries half of the ring current, which raises the oscillator bench power from 1.04 to 1.31 mW at slow.

A first version of that change with a copy ratio of 4 and L = 1 µm put a pole at the sum node near 70 MHz at slow. The oscillator bench reads K_vco 1.3 ns after each vctrl step, so it read 209 MHz/V instead of about 330 MHz/V. The ratio of 2 with L = 0.75 µm moved the pole to 213 MHz, and the bench reads 378 MHz/V.

A 5 µs time constant on the floor gate would leave the ring current low through band search. A replica of the core diode precharges the filter node through a bypass switch, which a timer opens 1 to 2 µs after en rises. In the first version the replica turned off together with the bypass and the node lost 10 to 13 mV, which left the ring current 3 % low for 5 µs. The bypass now opens one gate delay earlier, and it was widened from 2 to 8 µm because at slow_cold it reached only 0.68 V of 0.71 V in time. From the release on, the ring current stays within 0.36 % of its final value at all five corners (``bench/vcobias_start.sp``).

The I·R of the constant-gm core read 151.5 mV at tt, 16.3 % low at slow and 16.0 % low at slow_cold (``bench/vcobias_dc.sp``). XMN2 ran in triode at every corner but fast, XMP2 was out of saturation at slow and fast_hot_low, and the core was in strong inversion, not moderate, so I·R moved 3 to 10 % for a 5 % supply step. Of 123 sizings of that core, none held ±15 % at every corner. ibias now comes from a loop of its own. The gate-source voltage of a long NMOS (XVN1, 2/8 µm) is held across a 550-square rppd by a follower (XVN2) and a wide PMOS mirror, and XVO copies three times the 3.4 µA loop current into XMN3. XVN1 runs at 0.22 to 0.39 V of overdrive, near its zero-temperature-coefficient point, and every device of the loop keeps at least 0.12 V above saturation at 1.14 V.

I·R is now 143.6 mV at tt and within −3.5 % (fast) to +5.9 % (slow) at the other four corners, a 5 % supply step moves it by 0.7 to 1.7 %, and ibias is 9.64 to 11.15 µA (``bench/vcobias_dc.sp``, schematic, five corners). The constant-gm core still sets the ring floor, the precharge timer and the replica and is unchanged, so the ring current and the precharge release match the earlier netlist (0.834 mA and 1.24 µs at tt, ``bench/vcobias_start.sp``). The oscillator bench then covered 441.9 to 1203.6 MHz at tt, 309.9 to 893.9 MHz at slow and 570.0 to 1489.7 MHz at fast, with at least 76 % overlap. From a ramped supply, ibias is within 0.004 % of its final value after 1 µs at all five corners.

In a first trial of that loop, a single-finger sg13_lv_pmos of 64 µm carried 0.61 µA where a single-finger 32 µm device on the same gate carried 2.91 µA. The wide devices of the reference are drawn as 2 µm fingers.

With 20 fF of route added to each oscillator output, to match the core's wire loads, the oscillator bench at slow failed in a model bench run (schematic): band 14 at vctrl 0.3 V ran past its measuring window, because the balanced ring rested at its DC point beyond the 20 ns start, as the duty bench's ring had at slow. The oscillator bench now starts every run with the same 3 fC kick into a1, and at slow it covers 310.1 to 893.9 MHz with at least 75.9 % overlap.


2. Charge pump and loop filter
==============================

The first cascode gate bias used narrow diodes fed with a share of the DAC current. At code 7 they sat in strong inversion, so vcn reached 0.78 V and vcp fell to 0.19 V. Both output cascodes then ran in triode and the mismatch reached 7 % at typical. The diodes were widened (XPCB and XPCN 4/1, XNCB 1/1) until the source devices held about 0.12 V (PMOS) and 0.15 V (NMOS) of drain-source voltage at the slow corner.

With output devices of 64/1 (PMOS) and 16/1 (NMOS) the stacks were in moderate inversion at 40 µA. At the slow corner (1.14 V, 125 °C) the PMOS cascode lost saturation above vctrl = 0.8 V and the mismatch at code 7 reached 3.2 %. The PMOS source and cascode were widened to 256/0.5, which brings them into weak inversion, so both fit in the 0.24 V left at vctrl = 0.9 V.

The sink current still fell by 2 to 3 % between vctrl = 0.5 and 0.3 V at every corner, whatever the cascode length. A single lv NMOS in weak inversion changes its current by 26 to 56 % between Vds = 0.15 and 0.55 V, even at L = 2 µm, so a cascode gains only about 30. The PMOS bias is now taken from a replica of the sink whose drain is held at vctrl by a small complementary amplifier (XRA and XRB) and a pass device (XNR). The source current then follows the sink over the whole window, and the worst mismatch fell to 0.3 % at typical and 1.0 % at slow.

With en low the first netlist leaked 121 nA at 125 °C. The off output stacks (256 µm and 96 µm wide) reached vctrl through whichever vctrl switch the pump inputs left closed. The enable is now merged into the switch drive with one nand2 and one nor2 per side, which opens both vctrl switches and steers both stacks into the dummy. The dummy buffer stays powered with en low, so the open switches see almost no drain-source voltage.

The preset switches then left 2 nA at 0.3 V. The current was proportional to PMOS width and independent of length, so it is gate tunnelling from an off PMOS gate at vdd into its drain (about 0.1 nA per µm of width per volt at 125 °C), not subthreshold conduction. The three tap switches now feed a common node behind one switch pair whose PMOS is only 4 µm wide, and that node is tied to the dummy while pre is 00. The slow corner leakage is 0.64 nA, of which the up switch (XMPUP) causes half.

The reference copy of ibias gave 10.9 µA at typical and 11.5 µA at fast instead of 10 µA. Its drain sat near 0.7 V while the vcobias diode sits at its own Vgs of about 0.28 V. XMREF is now cascoded by XMRC, whose gate comes from two stacked diodes at the current density of XMREF, which holds its drain near its Vgs. The code 0 current is now 10.3 µA at typical and 10.6 µA at fast.

The first preset ladder gave 0.735 V for the 0.75 V level and needed 700 ns to settle within 2 mV into 50 pF. The head PMOS had about 145 Ω and the foot NMOS about 90 Ω, and the tap switches added about 1.5 kΩ. The units were cut to 400 Ω, the head and foot were widened to equal drops, and the tap and output switches were widened on the NMOS side, which gives levels within 3 mV at typical and settling within 0.5 µs.

The first sweep deck lost its loop variables, because a vector made by let belongs to the current plot and disappears when the next analysis opens a new plot. The deck also printed a whole waveform where a power figure was expected, because {vdd} inside a control block is not the deck parameter. Loop counters are now foreach variables, results from earlier sweeps are read through their plot names (dc1 to dc8), and supply voltages are measured from the node.

The absolute pump current is still high at fast_hot_low (ff, 1.14 V, 125 °C), where code 0 gives 12.1 µA and code 4 gives 24.6 µA. At that corner the gate of XN1 sits at only 0.1 V, so XN1 runs with less drain-source voltage than XMNS and the mirror gains about 15 %. Lengthening XN1, XNP, XNCP and XMNS to 2 µm reduced code 0 only to 11.7 µA in a trial, so the fix is not yet in the netlist.

With equal 0.4 ns UP and DN pulses the pump left up to −1.67 fC a cycle at tt and −2.83 fC at slow, a lock point that moved by about 100 ps over the window. Three causes were found in trial decks. The dummy followers had up to 10 mV of offset, and the output nodes moved by it at every edge (about 0.15 fC per millivolt). Each single-device switch barely conducted at one end of the window, so its node floated at each edge and recovered through about 15 kΩ. The two switches of a pair were driven by different cells. The dummy is now driven by a folded cascode with both input pairs and a common-source stage (offset within 0.1 mV), every switch is a transmission gate with four equal gate paths a side, each a nand2 or nor2 and an inverter skewed to close fast and open slowly, and a 400 fF plate on nout matches it to pout. The lock point at code 4 is now −6 to +12 ps at tt and −12 to +7 ps at slow (``bench/cp_tran.sp``).

At fast the lock point is still −38 to −27 ps, an almost fixed net UP charge of 0.6 to 0.9 fC a cycle, and at slow_cold it reaches +56 ps at 0.6 V, where both halves of a transmission gate are weakest at −40 °C. The skew of the drivers, the nout plate, the tie and the NMOS width were each ruled out at fast in trial runs. The cause is not found.

The pump benches biased the pump from an ideal 10 µA into a diode, while the core mirrors vcobias. With the earlier bias the code-4 current in the core was 18.4 µA at slow and 28.1 µA at fast, against 22.1 and 23.3 µA in ``bench/cp_dc.sp``. Every pump bench now takes ibias from a vcobias of its own, with 700 Ω on vring and the bias vctrl at 0.6 V, and each pump of a multi-pump deck has its own, so no pump's edges reach another through ibias. With the reference of section 1 the code-4 current is 22.9 µA at tt, 22.2 µA at slow, 24.4 µA at fast, 20.6 µA at slow_cold and 27.1 µA at fast_hot_low. The pump decks take about 45 % more CPU time. The code-7 run of ``bench/cp_tran_codes.sp`` at fast, which stopped at its operating point under the ideal source, now completes (−22.8 to −15.0 ps).

At fast_hot_low code 0 gives 13.3 µA against 10.5 µA at tt. ibias is 11.15 µA there while the rppd is 10 % low, and the pump's mirror input in triode adds the rest.

At fast the lock point at code 4 is still −36.6 to −25.5 ps (``bench/cp_tran.sp``, biased by vcobias), a net charge of +0.61 to +0.89 fC a cycle. In three-pump copies of the deck the charge comes from the switch edges. It changes by 0.09 to 0.23 fC when the pulse is doubled, by at most 0.02 fC when the cap corner alone goes from bcs to typ, so the nout plate is not the cause, and it persists at 27 °C. The parked offsets of pout and nout (+25 and −23 mV at fast, +50 and −41 mV at tt) do not follow it. Moving the PMOS gates onto the NMOS gate path reverses the sign of the fast-to-tt difference, so the relative timing of the NMOS and PMOS gate edges is taken to set the residual. The trials below were run and none is in the netlist. A drive whose NMOS and PMOS gate edges stay aligned at every corner is the next step.

The following table gives the net charge of each trial at vctrl = 0.3, 0.6 and 0.9 V (fC a cycle, code 4, three-pump copies of ``bench/cp_tran.sp``).

=================================  ====================  ====================  ====================
Change                             tt                    slow                  fast
=================================  ====================  ====================  ====================
none                               −0.19, −0.27, +0.07   +0.03, −0.15, +0.15   +0.61, +0.89, +0.78
vctrl-switch PMOS 4 µm             –                     –                     −0.62, −0.23, −1.78
half-size cancelling dummies       −0.15, −0.08, +0.18   +0.34, +0.18, +0.43   +1.22, +1.12, +0.90
all switches 1.5 µm                −0.32, −0.71, −0.29   −0.05, −0.53, −0.18   +0.62, +0.79, +1.06
dummy switches 6 µm                −0.39, +0.51, +1.75   –                     −0.33, +1.91, +2.89
PMOS gates from the NMOS gates     +0.49, +0.78, −0.38   +0.23, +0.65, −1.08   −0.10, −0.20, −0.94
=================================  ====================  ====================  ====================

The NMOS-only replica of the sink switch clipped where the real DN switch conducts through its PMOS, which raised the mismatch at slow to 2.9 %. The replica is now a half-size transmission gate, and the mismatch at slow is 2.4 %.

The three-tap ladder left a 0.19 V step when a vctrl held near 0.9 V was tied at slow, and it drew 0.40 to 0.59 mW. The preset is now a 4-bit code whose taps are k/16 of vdd, from 16 rppd units of about 800 Ω through a tree of transmission gates. The taps cover 0.3 to 0.9 V at every corner within 1.9 mV, and the ladder draws 90 to 140 µW. Settling into the filter is set by R1 and C1 (the ladder and tree add about 7 kΩ to R1), 4.3 to 9.6 µs to 2 mV at the zero node.

The first seven-point charge deck shared its drivers between the pumps, and the slower edges moved the charge at 0.6 V from −0.29 to −0.50 fC. Each pump now has its own buffers. The ladder power first read 7 µW at slow_cold because vctrl floated at the idle reference point, and vctrl is now held at 0.6 V through 1 Ω for that point only.


The time loop applied the pump's code-4 lock point at every icp code, while the sequencer picks codes 1 to 3 on the cold-start channels at fast and every code somewhere over the bands. ``bench/cp_tran.sp`` now measures the charge of one cycle and the lock point at every code at vctrl 0.3, 0.6 and 0.9 V, each pump biased by its own vcobias, and the time loop takes the table of the code in use. A first version stepped the code inside one transient, three cycles a code, but the pump's bias rang for more than three reference cycles after each step (±3 to ±10 fC a cycle against a settled 0.8 fC). Every code now starts from its own operating point and its third pulse is measured. A 200 ps maximum step put the charge 0.3 to 0.6 fC off, so the deck keeps 20 ps, and the deck takes about twice the CPU of the code-4 deck.

The following table gives the lock point in ps at vctrl 0.3, 0.6 and 0.9 V (``bench/cp_tran.sp``, schematic).

======  =====================  =====================  =====================
Code    tt                     slow                   fast
======  =====================  =====================  =====================
0       +21.9, +25.5, +3.9     +2.5, +10.2, −6.3      −48.3, −66.3, −69.8
2       +13.7, +16.0, −0.6     −0.2, +7.8, −6.8       −33.1, −46.0, −48.6
4       +8.6, +10.6, −3.5      −1.7, +6.8, −6.4       −23.3, −32.7, −35.0
7       +3.9, +6.2, −6.8       −2.2, +5.8, −2.2       −13.8, −18.7, −22.0
======  =====================  =====================  =====================

The net charge at 0.6 V is −0.24 to −0.27 fC at tt and +0.74 to +0.83 fC at fast over the eight codes. Its sign flips between the corners, so a fixed cancelling charge that nulls fast would double the error at tt, and the edge charge was not cancelled.


3. Phase detector and sampling flip-flop
========================================

The first PFD took UP and DN from the Q outputs of the kit flops and delayed the reset through a nand2, a dlygate4sd1 and an and3. Its reset pulse was 0.60 ns at tt, 0.84 ns at slow and 0.43 ns at fast, because the reset-to-Q path of sg13g2_dfrbp_1 alone takes about 0.3 ns at tt and the whole loop spreads by a factor of 1.93 from fast to slow. No gate delay could then fit the 0.3 to 0.6 ns window. UP and DN are now gated by the reset itself, so each pulse ends when the reset is asserted and the flop's own reset-to-Q time drops out of the width. The remaining delay is an rppd and cap_cmim RC, which spreads less over corners than gates do. The flops still see a complete reset, because reset_n is held until both flops have cleared.

The wide flag was set in a cycle with zero phase error. Its sample clock passed copies of the reset gates but nothing for the flop's reset-to-Q time, so it sampled UP before the reset had cleared it. The flag now samples the gated outputs, whose end follows the reset directly, and its clock passes copies of the set detector, the RC and the reset driver before the 0.5 ns margin.

The margin of five dlygate4sd1 cells put the wide threshold at 0.35 ns at fast and 0.71 ns at slow. Three rppd and cap_cmim stages with inverters replaced it, but the spread stayed about the same (0.37 to 0.73 ns), because the inverters and the switching threshold still follow the corner. A single long RC was not used, because it would swallow the 0.3 ns pulse of a zero-error cycle and leave the flag at its old value.

The lim cap was 1.25 ns at tt with three dlygate4sd3 cells. Five cells give about 1.9 ns.

The first bisection in the testbench moved its bounds by the measured voltage instead of by a 0 or 1. In the ngspice control language, > and < inside a let redirect output to a file, so `let hit = v > 0.6` wrote a file named 0.6 and copied the voltage. The testbenches use gt and lt.

At slow the first version of the widths testbench lost the fb edge of the −100 ps case, because the edge reached the flop while reset_n was still low after rst had been released 0.4 ns earlier. rst is now released 1 ns before the first edge. Values measured in one run are kept in shell variables, because every tran opens a new plot and the vectors of the previous one are out of scope.

Each run with alterparam and reset took about 8 s, of which a reparse of the PDK models took about 4 s and the operating point, where gmin stepping fails and source stepping is needed, about 3 s. The testbenches change sources with alter and start every run from uic with rst held high for 2 ns, so the delay chains flush their start-up pulse before the first edge.

The bbpd as a bare sg13g2_dfrbp_1 needed d about 80 ps ahead of ck at tt. Its decision also moves by 15 to 30 ps with the previous state of q, because the slave node is connected to the master as the clock rises. A buf_1 and a 5 fF cap_cmim in the clock path bring the mean of the two decision points to within a few picoseconds of zero skew at tt, slow and fast. The hysteresis remains.

4. Divide-by-2 and feedback counter
===================================

The first counter gave every period one ckp period too long (8 for n = 7 at tt
in the fbdiv_count testbench). The clear that holds the counter at 13 was ended
by a NOR decode of the ripple timer that also sets the reload length. When the
timer stepped from one to two, bit 0 fell before bit 1 rose, so the decode read
zero for about 250 ps and cleared the counter a second time. The clear now ends
on a flip-flop of its own (started), which sets on the first ckp edge of reload.
The timer still reaches the clear through its all-ones decode for the 16-period
cap, which cannot glitch, because the ripple of an up counter only passes
through lower values.

In the first prescaler the loaded ckp output came through the transmission gate
path and the light ckpb output through two inverters, and ckpb switched 33 ps
ahead of ckp at tt and 52 ps ahead at slow (div2_tran). The paths were swapped,
so ckp is now driven through two inverters with a wider first stage, and ckpb
falls within 5 ps of the rising ckp edge at tt, slow and fast.

The whole core had no operating point at slow and fast, so the closed-loop decks now start from ramped supplies with ``uic``. ``bench/fbdiv_start.sp`` runs div2 and fbdiv from a 2 ns supply ramp. At tt, slow and fast ckp ran at exactly half the clock and six periods were exactly 7 ckp, so neither divider can hang. The first count after power-up lasted about 15.5 ckp, because the counter comes up in a random state and wraps once. No divider netlist changed.


5. Digital-to-time converter
============================

The first sink was a 64 µm mirror of the ibias diode, gated by a series switch. At each ramp start the sink drain rose from ground, and the change of gate charge kicked the ibias node up by 78 mV, which decayed over several nanoseconds. The ramp current fell by a factor of about 2.6 between the earliest and the latest trip points, and the INL was 7.9 LSB at tt. The sink is now a degenerated copy of a local replica, and ibias only drives the gate of one 2 µm copy transistor.

With the local replica, the sink still dropped out of saturation once the ramp ran past the trip point, at a time set by the code. The charge this moved on nbias depended on the previous codes, and in a development run two consecutive periods at code 127 read up to 116 ps apart, part of it from the start-up settling described below. The sink length was halved to 0.5 µm to reduce its gate charge, and after the trip point the sink current is dumped to vdd through a second switch, so the sink changes state at the same times in every period. In a development run of the final circuit at tt, code 127 after codes 126, 0 and 127 and code 0 after codes 127 and 0 each spread by less than 2.5 ps.

The remaining gate charge sets a periodic ripple on nbias, and its mean takes about six periods to settle after the DC operating point. The testbench therefore alternates codes 0 and 127 for six periods before it measures anything. The LSB that the testbench reports is for a DTC running at 50 MHz with in high for 7.5 ns. A different reload period or duty will shift the LSB slightly.

The uncascoded 10 µA copy had its drain at vdd minus a PMOS Vsg, up to 0.3 V above the ibias diode (0.39 to 0.48 V over corners). In weak inversion this changed the copy by several percent, and the range spread between fast and slow (3.40 to 4.54 ns) did not fit the window. The copy is now cascoded with a gate from two stacked diodes like the ibias diode, the PMOS mirror is longer and wider, and the ramp switch was widened to give the sink more drain voltage. The loop has an all-off state, which a leak of under 0.5 µA into the cascode gate removes.

At slow_cold the INL was 2.0 LSB. The code-0 start level sat only 70 mV above the trip point, inside the transition region of the skewed inverter, while the MSB plate was still settling. The ramp now starts with the DAC step instead of with the reset release, and the fixed capacitance was raised to 1.0 pF. The INL at slow_cold is now 0.48 LSB, at the cost of a longer t0.

The range at fast_hot_low is 3.38 ns, below the 3.5 ns limit, and stays unmet. The LSB equals the unit capacitance times vdd divided by the sink current. Capacitor and supply corners alone give 0.855 of typical at fast_hot_low and 1.045 at slow and slow_cold, which is a ratio of 1.22 against the window's 1.31. In a DC check with in held high, the sink current still varies by −5 % to +3 % around typical over the corners, which is enough to exceed the window. Centering the range for tt, slow and fast leaves fast_hot_low short. A step or current derived from the reference clock and a capacitor, instead of from vdd and ibias, would remove the passive and supply terms.

The ramp noise limit of 0.5 ps rms is unmet by estimate. The slope at the trip point cannot exceed the span of start levels divided by the range, which is about 0.6 V over 4 ns. The reported slope is 0.12 to 0.17 V/ns. A hand estimate for code 127 at 25 °C, with kT/C on 2.1 pF (44 µV) and the degenerated sink noise integrated over the ramp (about 100 µV), gives 0.8 ps rms before the comparator's own noise is added. Meeting 0.5 ps would need about 5 pF of ramp capacitance, and recharging it at 50 MHz alone takes 0.36 mW. No transient noise simulation was run.

While ``in`` was low the sink dropped out of saturation and its gate recovered with a time constant near 25 ns, so the delay at a fixed code followed the length of the previous count. At 796.875 MHz with the reload high for three ckp periods (``bench/dtc_memory.sp``), code 127 read 12.8 ps late after a single N = 7 among N = 8 at tt, and the delays at one code spread by 18.7 ps at tt and 16.6 ps at slow. The sink now conducts all the time, and from the trip point to the next ramp start its current flows into vdd through the dump switch, whose gate is the complement of the ramp switch. The spread fell to 0.50 ps at tt, 0.99 ps at slow and 0.48 ps at fast. Without the kick that the collapsing sink gave its gate, the ramp current fell by about 6 % and code 127 no longer fired within 7.5 ns at slow, so the sink was raised from 28 to 31 replica fingers. The DTC now draws 0.52 mW at tt against its 0.4 mW budget.

Biased by vcobias, the range is 3.66 ns at tt, 5.07 ns at slow, 3.00 ns at fast and 3.01 ns at fast_hot_low, and at slow_cold code 127 takes 7.56 ns, past the time that ``in`` is high. The committed netlist before the memory repair gave 3.80, 5.33 and 3.05 ns, so slow and fast were already outside 3.5 to 4.6 ns. The LSB is the unit capacitance times vdd over the sink current, and the bias current follows 1/R and the constant-gm core's own spread, so the capacitor, resistor and supply corners put the LSB at 1.15 of typical at slow and 0.85 at fast. At fast the LSB of 23.6 ps then asks for K of 132 at channel 6.4, beyond its bound of 126.

A sink servo was tried against this. A copy of one sink finger discharged a 79 fF cap_cmim from vdd while ``in`` was high, and a PMOS pair trimmed the sink current until that ramp ended near vdd/3, so the capacitor, supply and bias corners cancelled. The range became 3.97, 4.28 and 3.80 ns at tt, slow and fast (3.68 ns at fast_hot_low, 4.31 ns at slow_cold) with memory within 1.1 ps. It was not taken into the design, for two reasons. The servo timed the high time of ``in`` (three ckp periods), so the LSB scaled with the prescaled period and K became the same on every channel, which the logic's scaling of K between channels does not expect. From ramped supplies it also missed four to nine pulses and settled within 2 ps only after 240 to 440 ns, which the transistor loop runs would have to wait for. A servo on the reference period instead would change with every count of 7 or 8. The DTC range at fast stays unmet.

Two servos timed by the reference were then tried in bench runs (schematic, outside the committed netlist, with an added ``ref`` input). In both, a copy of one sink finger discharges its own cap_cmim from vdd over each reference period less 0.7 ns, the end level is sampled and held on 0.1 pF on the falling edge of ref, and an integrating amplifier sets the sink current until the held level equals a resistor-divider fraction of vdd, so the LSB follows only a capacitor ratio and the reference period. With the target at vdd/2 and an NMOS-input amplifier, the range was 4.04, 4.01 and 4.02 ns at tt, slow and fast and 3.86 ns at fast_hot_low, but at slow_cold the sampling switch at mid-supply barely conducted, the servo rang, and the INL reached 3.8 LSB. With the target at vdd/3 and a PMOS-input amplifier driving a degenerated converter, the range was 4.01, 3.95, 4.01, 4.08 and 3.84 ns at tt, slow, fast, slow_cold and fast_hot_low, with INL within 0.52 LSB, a memory spread within 1.5 ps and 0.50 to 0.54 mW, while start-up from ramped supplies took about 580 ns at slow. That second servo is not in the design yet: it needs the ``ref`` port in the core and the decks, a start for the held sample that no DC point gives, and loop runs at every corner. Until then the range at fast, and cold_start there, stay unmet.

The memory-repaired DTC also starts slowly from ramped supplies: at tt it misses five pulses and settles within 2 ps after 360 ns (``bench/dtc_settle.sp``), because the 1 pF on the sink gate charges from 0 V at the diode current. The loop decks therefore preset the bias and DTC nodes from a DC point of those two blocks.

The reference-timed servo at vdd/3 is now in the DTC. A copy of one sink finger discharges 0.22 pF from vdd over each reference period less about 0.8 ns. Its end level is tracked while ref is high and held at the falling edge. A PMOS-input amplifier integrates the held level against vdd/3 from a rppd divider and sets the sink current through a degenerated converter. The LSB then follows the ratio of the unit capacitor to that cap and the reference period. The DTC has a ``ref`` port, and the loop decks preset its slow nodes from the ``preset_*_v`` figures of ``bench/dtc.sp``.

In the first run the amplifier inputs were swapped and the servo ran away. With the input pair degenerated by 200 kΩ, the amplifier's gain was near 8, so the held level settled 25 mV off, and the loop rang with a period near 400 ns. The pair now runs undegenerated at 0.5 µA. A 50 kΩ step resistor in series with the 0.8 pF integrator damps the lag of the sink bias, and the servo settles in about 20 reference periods.

The first complete servo gave a range of 3.82, 3.73, 3.82, 3.82 and 3.72 ns at tt, slow, fast, slow_cold and fast_hot_low, with INL within 0.59 LSB, but the memory spread at tt was 3.07 ps. The held node's switch kicked it by 13 mV whenever ref rose, so the servo rippled at the reference rate and the delay followed the phase of ``in`` against ref. A matching switch and matching caps on the amplifier's reference input cancel the kick. With that, tt read 4.61 ps, because the step resistor passed the remaining ripple. Then 0.3 pF on the converter gate and 1 pF on nbias brought tt to 2.05 ps. The remaining spread came from the servo finger itself. Its drain jumps by 0.2 V at every servo reset, and through its gate-drain capacitance that kick reached nbias. The servo finger now has its own gate node from a second replica, and the memory spread at tt fell to 0.83 ps.

In a start with ref held low for 340 ns, as the loop decks do, the servo ramp ran down to vss, and the first sample after the pause moved code 127 by +360 ps. Presets alone did not help (+350 ps). A kit flip-flop now checks the servo ramp at each rising edge of ref and skips the sample of a period whose ramp has run down. With that, the same start shows no jump. The integrator still drifts about 1 ps per reference period at code 127 while ref is absent, and after the restart the servo recovers in about 5 periods with about 5 ps of overshoot.

The following table gives the final DTC at the five corners (``bench/dtc.sp`` biased by vcobias and ``bench/dtc_memory.sp``, schematic).

==============  ========  ======  =======  ==========  =========
Corner          Range     LSB     INL      Memory      Power
==============  ========  ======  =======  ==========  =========
tt              3.900 ns  30.71   0.35     1.45 ps     0.54 mW
slow            3.821 ns  30.09   0.36     1.46 ps     0.52 mW
fast            3.888 ns  30.62   0.41     2.77 ps     0.56 mW
slow_cold       3.908 ns  30.78   0.14     1.43 ps     0.51 mW
fast_hot_low    3.794 ns  29.87   0.52     1.61 ps     0.46 mW
==============  ========  ======  =======  ==========  =========

The LSB is in ps and the INL in LSB. The memory spread at fast misses its 2 ps. At the deck's 25 ps step a delay reads up to 3 ps off whenever a ref edge falls within 0.2 ns of ``in``, and the same deck at fast with a 5 ps step reads 0.68 ps (0.83 ps at slow against 3.46 ps at 25 ps, on the previous netlist). The finer step costs about 3.5 times the CPU, so the bench keeps 25 ps and the figure stays listed.

From ramped supplies the DTC misses 50 pulses and settles within 2 ps after 1.44 µs at tt (``bench/dtc_settle.sp``), because the integrator slews from 0 V at about 0.45 V/µs. The servo also raised the bench cost: ``bench/dtc.sp`` now takes 135 to 167 s of CPU against 31 s, because the servo needs a warm-up, and ``bench/dtc_memory.sp`` 232 to 260 s. The DTC noise deck settles the servo in a 700 ns transient and then holds the servo node through a 1 Ω bench resistor for the operating point and ``.noise``, so it leaves out the servo amplifier's own noise and counts the converter and replica noise without the loop's suppression.


The analog servo could not hold the DTC's gain through a stopped reference. Its held sample leaked through the off switch, and at the DC end state of a long hold the sink carried 130 µA (tt) against about 305 µA, so the gain was about 2.5 times too high and the top codes did not fire. A reference that stopped high left the servo tracking a ramp that ran down, and code 127 jumped by 368 ps at the return. Holding 2 ps over 100 ms on the held node would need at most 1.5 fA of leakage, against 5 to 7 fA of junction leakage at 125 °C. The servo's state is therefore now a digital code.

The sink is 16 + trim fingers, each of four units (sg13_lv_nmos 0.5/0.5 µm behind 80 kΩ of rppd, about 2.3 µA at tt), switched by series NMOS devices at the buffered trim bits, so a change of trim moves no gate node. A replica ramp has one unit for each finger, switched by the same bits, and discharges 2.52 pF from vdd from one rising edge of ref to the next. A kit flip-flop toggled by ref lets the replica run on alternate periods and reset over the others, and a second flip-flop samples at the judging edge whether the replica has tripped (late = 1 when it has not). The LSB then follows the ratio of the unit capacitor to the replica capacitor and the reference period, within one finger step. The logic trains trim by a binary search on late in reset and freezes it in every other state (section 10).

The following table gives the trained DTC (``bench/dtc.sp``, schematic). The tt column is from the final netlist. Slow and fast come from the same design before the replica got its own mirror, which moved no tt figure by more than 0.01 ps.

==========  =====  ========  ======  =====  ========  =====================  =====================
Corner      Trim   Range     LSB     INL    Power     K at -40 °C            K at 125 °C
==========  =====  ========  ======  =====  ========  =====================  =====================
tt          17     3.977 ns  31.32   0.35   0.59 mW   95.8, 76.6             106.7, 85.3
slow        22     3.871 ns  30.48   0.29   0.57 mW   89.9, 71.9             102.4, 81.9
fast        11     4.063 ns  31.99   0.38   0.59 mW   97.7, 78.1             107.0, 85.6
==========  =====  ========  ======  =====  ========  =====================  =====================

The LSB is in ps and the INL in LSB. K is T_ckp over the LSB at the channels 6.4 and 8 + 0 with trim frozen at the corner's trained code and the DTC run at the other end of the temperature range. It stays within 71.9 to 107.0, inside 8 to 118, so trim needs no tracking in track. Scaled from ibias alone the LSB spread 28.0 to 37.4 ps over the corners, and trained it spreads 30.5 to 32.0 ps.

``bench/dtc_recovery.sp`` trains trim and then checks code 127 after the reference pauses high and low for 300 ns with the replica running through the pause. The first period after the return moved 0.26, 0.44 and 0.09 ps (high) and 0.005, 0.014 and 0.068 ps (low) at tt, slow and fast. With the replica's mirror shared with the ramp's sink, a replica that ran down during a pause collapsed its tail and moved code 127 by 1.3 ps, so the replica now has a mirror of its own from ibias. The same deck started from DC reads code 127 6.06, 7.87 and 5.27 ps long in the first period at tt, slow and fast, 1.3 ps in the second (tt) and within 0.2 ps from the fourth. The ramp's own activity holds nbias about 0.23 mV above its DC level, and code 127 moves about 26 ps per mV. An eight-unit sink diode, 3 pF of decoupling, a 40 kΩ isolation resistor and cascoded trim switches (an ideal-source trial) left 5.3 to 8.0, 4.2, 7.3 and 3.2 ps. In a hold the ring and the counter keep running, so the ramp stays active, but the DC start misses its 2 ps and stays listed. The same effect sets the memory spread of ``bench/dtc_memory.sp`` at 3.14 ps at tt.

Two faults were met on the way. The first trained runs read an LSB of 20 ps, because the fixed ramp capacitor had been cut out with the servo, and it was restored. In the deck's search, ``alter ... dc = $&vdd`` set nothing after the first run, because the node vdd hides the ``.csparam`` of the same name once a plot exists, so every trial read late. The supply is kept in a string variable before the first run.


6. Output divider and forwarded-clock buffer
============================================

The first duty sweep ran for more than ten minutes before it was stopped. The
``.tran`` line gave a 5 ps print step and no maximum step, and ngspice then
limits every step to the print step. Both are now 25 ps, which is 50 steps per
800 MHz period. The sweep still takes about 2.5 to 3 minutes of CPU at one
corner, because the kit flip-flops dominate the device count and each PSP
evaluation is expensive.

With a kit ``sg13g2_or2_2`` combining the rise and fall flip-flops, the
forwarded duty at tt was 51.9 % for M = 2 and 50.5 % for M = 7. The high phase
was about 45 ps too long for every M, because the falling output of the OR
waits for the series PMOS of its NOR. The OR was replaced by a transistor-level
NAND on the flip-flops' Q_N outputs.

A NAND sized 2 µm PMOS and 3 µm NMOS driving ckbuf directly overshot to 48.0 %
for M = 2. Q_N falls about 22 ps later than it rises, and the NAND's slow
falling edge lengthened ckbuf's own fall delay. The NAND is now balanced and is
followed by an inverter of equal PMOS and NMOS width, which takes back the
22 ps, and by an inverter that gives ckbuf equal rise and fall edges.

The first ckbuf had its fall delay 8 ps longer than its rise at tt and 11 ps
longer at slow. The last NMOS was widened from 24 µm to 28 µm. Widening the
NAND PMOS on ``in`` from 1.5 µm to 2.5 µm instead swung the skew to +25 ps, so
the buffer is sensitive to the edges that drive it and is trimmed with the
divider's own output stage in front of it.

At the slow corner the divisor register never loaded and the output stopped.
The pseudo-NMOS pull-up of the reload generator (0.3 µm by 0.5 µm) gave only
12.5 µA at ss and 125 °C, so the load strobe reached the register's multiplexer
after its setup window. Both pull-ups now have L = 0.25 µm, which gives 23 µA at
slow and keeps the ratioed low level below 50 mV.

A slow sample with mismatch failed again the same way, and the divider output
stayed high through the M = 2 step of the duty sweep. The strobe went through
an inverter and a kit NOR2 after the reload node, which took 360 ps at slow,
and the multiplexer output settled inside the flip-flop's setup time. The
strobe is now its own pseudo-NMOS node, a copy of the reload NOR with the
synchronised mld as a fourth input, and it drives the select pins through one
inverter. The counter clock buffer was raised from ``sg13g2_buf_2`` to
``sg13g2_buf_4``. The same sample then loaded at the first reload, with the
multiplexer output settled 260 ps before the next clock edge.

ckvco drove div2 and odiv while ckvcob drove odiv alone. A ``sg13g2_inv_2`` in the core now loads ckvcob with the 3.72 µm of clock gate that div2 presents. The duty bench now runs vcobias, the ring with div2 and that dummy, odiv and ckbuf into 0.5 pF, and its control block finds the band from short runs at vctrl 0.6 V and then interpolates vctrl for 800 MHz. The ring's own duty (48.8 to 49.5 %) and the 6 to 23 ps by which ckvcob falls ahead of ckvco now enter the mismatch run, and the forwarded duty stays within 49.4 to 50.6 %. A sample costs 159 to 195 s of CPU.

Without mismatch the balanced ring rests at its DC operating point until numerical noise upsets it. In the duty bench at slow (``bench/odiv.sp``, schematic, commit 3d4cd87) this took about 9 ns in band 15, so the search timed the start of the oscillation. Band 15 read 1067 MHz at vctrl 0.6 V against 787 MHz once running, the search went back and forth between bands 11 and 15, and the duty run stopped with the ring at 740.5 MHz. A 3 fC current pulse into a1 at time zero now starts the ring within 1.2 ns in every run. The settled period at slow in band 15 is 1.270 ns after the kick and 1.269 to 1.271 ns after the late start.

A duty sample cost 152 to 154 s of CPU at tt, slow and fast without mismatch. The steps are held to 25 ps, 50 steps per 800 MHz period, and ngspice stays at that bound, so the cost follows the simulated time. The search now starts at band 11, which runs near 800 MHz at tt, times two periods from 5 ns and stops at 12 ns, which still holds three periods at 500 MHz. The divisor steps start 2 ns after the kick instead of 5 ns, and the ring and ckbuf windows move with them. Without mismatch tt now needs two search runs instead of four, slow three instead of five and fast four as before, so a sample simulates 173.5, 185.5 and 197.5 ns instead of 212.5, 227.5 and 212.5 ns. With these changes alone the duty of every M stayed within 0.014 points at tt and within 0.06 points in one slow sample with mismatch.

The bench now carries the route capacitors of the core's wire loads: 20 fF on ck and ckb and 10 fF on the divided clock. At tt they moved the M = 2 duty from 49.74 to 49.82 % and the ckbuf rise delay from 228 to 235 ps. Without mismatch the forwarded duty is 49.82 to 50.15 % at tt, 49.86 to 50.23 % at slow and 49.94 to 50.26 % at fast, and ten mismatch samples at slow gave 49.01 to 50.72 % (``signoff sim ... odiv --corner slow --samples 10``, schematic, with the bias of section 1).


7. Modulator and DTC code path
==============================

The Icarus testbench first printed unknown n and code after reset. Its
rst_n was declared with an initial value of 0, which gives the
asynchronous-reset flops no falling edge, so they never cleared. The
testbench now starts rst_n high and pulses it low at 1 ns. Under d_cosim
the same flops do clear, because the Icarus shim writes 0 to every input
at start, which is an edge from x.

The first version of the cosim_logic deck reported every edge as a
mismatch although the printed words agreed with the reference. The deck
resamples the decoded words with linearize, and the interpolation leaves
a residue of about 1e-11, so an exact comparison failed. The words are
now rounded before they are compared.

A deliberate one-edge slip in a copy of loop_logic.sv (the code taken
from the stepped accumulator) gave 40 mismatches in cosim_logic, yet
run_deck.tcl passed the run. Its error pattern uses ``\b``, which is a
backspace in Tcl regular expressions rather than a word boundary, so the
deck's own error line was never matched. The deck now ends ngspice with
exit status 1 on any mismatch, which the runner does catch.

The count that follows reset always lasts N_int ckp periods with code 0
at both of its edges, while the modulator's sequence needs N_int + F.
The feedback edge therefore steps early by F times T_ckp once (2.43 ns
at 7 + 31/32), after which every reference period is exact. A
closed-loop run must release rst_n at least two ckdiv cycles before the
PFD and count this step in its preset phase error.

8. Behavioural closed loop
==========================

The first closed-loop run did not settle (lock_phase_ps 217,
lock_freq_ppm 169). Once every 32 reference cycles fbdtc showed an extra
rising edge 5 ns after the real one. The code changes as ``in`` falls, and
when it dropped from 78 to 0 the discharging ramp crossed the new, lower
threshold and fired the DTC again. The DTC output is now gated by ``in``.

The first shell line that ran the measurement from the deck failed.
ngspice strips quotes, expands braces, treats brackets and ``$(`` as its
own syntax and read ``2>&1`` as a redirect to a file named ``1``. The line
now uses none of these.

A check after that line then failed the fast run although the figures were
in the log. It looked for them in a file written through ngspice's own
``>&``, but under ``-o`` both streams of a shell command already go to the
log, so the file stayed empty. The check and the file were removed. An
``error:`` line from the measurement now fails the run through the runner,
which was tried with a missing data file.

9. Closed loop
==============

A first 5 ns piece of the closed loop with every block on transistors took 19 s of transient CPU for 258 time points, about 65 ms a point with some 1,000 PSP devices, and its operating point another 65 s. The 3 µs run at 50 points per oscillator cycle needs about 120,000 points, so it would take about two hours a corner. A 60 ns piece of the final core later took 521 s, about 220 ms a point with the machine shared, which puts the whole run at several hours. The loop bench therefore runs the two runs that the specification allows in its place: a settling run with a behavioural oscillator and dividers fitted to the oscillator bench at that corner, and ten reference cycles on transistors alone. The whole transistor run stays a make target (``make loop-full``).

The first behavioural counter of the settling run moved its fall target 1 ns after its rise target through a ``#1`` delay in the Icarus model. Under d_cosim that stalled the simulation, and 2 ns of transient did not finish in five minutes. The fall target is now formed on the analog side from the rise target through a matched 1 ns line.

The first settling run at tt held the phase within 40 to 70 ps except once every 32 reference cycles, when it stepped to −130 ps and recovered over six cycles, and the frequency figure read 121 ppm. The period is that of the modulator at 7 + 31/32, and the size matches a DTC gain 7 % off. The DTC bench had measured the LSB with an ideal 10 µA bias (32.1 ps at tt), while in the loop the DTC is biased by vcobias and its LSB is 29.9 ps. The DTC bench is now biased by vcobias, so the K preset that the loop takes from it matches the loop.

The deck runner first matched ngspice's error lines with ``\b``, which Tcl reads as a backspace, so ``Error:`` lines did not fail a run. The pattern now uses ``\y``.

In the first sign-off run the ten reference cycles on transistors ran at tt but stopped at slow and fast before the first time point, because ngspice found no operating point for the whole core (gmin and source stepping both failed). The PFD bench had met the same trouble with kit flip-flops and starts from ``uic``. A trial at slow that skipped the operating point (``uic``, with the loop filter's plates preset) held vctrl at its preset but gave no feedback edge in 80 ns, so a power-up from zero needs its own look at the counter, the DTC and the ring's start. This is not mended yet. The settling runs at those corners locked, and the lock rows at slow and fast stand in the pending list with their figures.

The loop decks move the reference pulse at the release with ``alter``. The new pulse keeps a 20 ns period from a delay under 22 ns, so when it is in its high phase at the release, ref rises at once. In the settling run at tt this gave one spurious reference edge at the release, seen as the first point of ``doc/plots/loop_lock_tt.png`` (about −3.4 ns), before the intended 0.5 ns error. The lock window at the end of the run is not touched by it. Starting the moved pulse at the intended edge itself (a delay past the release) will remove it, and this is not done yet.

The moved reference pulse is now started at its first placed edge itself: the generator stays low until then, so no spurious reference edge occurs at the release.

With ``uic`` the ``.ic`` on vctrl had no effect, and vctrl started at 0.04 V. A cap_cmim keeps its plate on an inner node behind 55 mΩ, which ``uic`` starts at zero, so every inner plate of the filter now gets the preset too.

From ramped supplies the DTC's sink bias drifted its code-0 delay by 20 to 70 ps a cycle for some 150 ns. The bias and DTC nodes are now preset from a DC point of those two blocks alone, the logic is held in reset to 260 ns and released at 325 ns, and the drift over the last three cycles before the logic starts is checked against 3 ps, a tenth of an LSB. The bias stage skips nets that only touch rppd terminals, because KLU cannot take an ``.ic`` on a node without a matrix entry.

The preset vctrl from the bench fit put the transistor core 0.85 % off frequency at tt, 1.8 % at slow and −5.1 % at fast. Each transistor run now takes its preset from a 100 ns free-running run of its own core, with the bench curve scaled to it. The free-running window ends at 100 ns because at power-up the pump pulls vctrl 20 to 70 mV below its preset, and vctrl recovers through R1 in about 25 ns.

The settling run loaded vring with only 20 fF, so vcobias saturated with vring at 1.2 V and the DTC bias differed from the core's. vring now sees 700 Ω, as in the DTC bench.

The ten-cycle check allowed half a VCO period. Each period is now held to its own count times T_ckp plus the code step times the LSB, within 0.1 VCO period, at 7 + 31/32 and at 7 + 1/2, where the code moves every cycle. The first ten-cycle runs ended one reference edge short, and the run length now covers the eleventh edge.

In the sign-off run the loop bench failed at slow. In the ten-cycle run at 7 + 1/2 vctrl rose 16 mV while the first error of −472 ps asked for a fall. The PFD left reset at the release, 1.1 ns before a feedback edge, while the deck placed the first reference edge one period after that edge, so the PFD met the feedback edge alone and drove the pump down for 20 ns. The first vctrl sample fell inside that pulse, 19 mV below the filter's state, and the check read the recovery through R1 as a rise. The other runs of that sign-off run had no such edge only because their last feedback edge before the release fell elsewhere. The decks and the model's step run now hold the PFD in reset until half a reference period before the paired feedback edge, and the loop bench fails a run in which any other feedback edge reaches the PFD first. The free-running cores still need presets 70 to 110 mV above the oscillator bench's fit at every corner, and the cause of that is not found.

The ten-cycle runs now run the whole control logic through d_cosim (``bench/fulcrum_cosim.inc``), started in track by its own register writes with the band and icp overrides and the K preset, with LMS on. Its register clock comes from a generator that runs from the start, because the PFD's reference stays low until it is placed. In the first such run at slow the logic entered track at 326 and 330 ns, after the release at 325 ns, and the run failed. Until the entry the logic holds band 8 and N = 9, which at slow and the preset vctrl gives ckdiv near 28 MHz, so the crossing of the control word to ckdiv took some 150 ns. The transistor runs now release the PFD at 385 ns. Each run finds the entry from pump_enable, fails if it comes after the release, and checks the DTC drift over the three cycles before it. With the logic's reset ended at 5 ns the entry came at 291 and 295 ns at slow, and the check failed with 3.28 and 3.33 ps against 3 ps: the code-0 delay settles over periods rather than time, and in 35 ns periods it still moved 6.1, 3.3 and 1.4 ps from one period to the next. The reset now ends at 45 ns, so the entry comes one or two ckdiv periods later.

The transistor decks ramped the supply with ``uic`` under preset nodes, which opened the precharge bypass of vcobias and left the floor gate 25 mV low, so the free-running core ran 4.5 % slow and its preset stood 70 to 110 mV of vctrl above the oscillator bench. The decks now start at full supply. In a first trial at tt with ``.ic`` presets alone, ngspice kept an ``.ic`` only on nodes with a capacitor of their own, and the PSP devices started from their own state. The vcobias core node sat at 1.12 V against its DC value of 0.76 V at the first time point, the floor gate fell from 0.7625 to 0.730 V, and the DTC bias rose 106 mV. The free-running core ran 3.8 % slow (735.4 against 764.4 MHz).

Every preset node is now also held at its DC value through a 1 Ω switch for the first 2 ns. The DC stage covers vcobias, the DTC, the PFD in reset, and the pump enabled and disabled. With this, the free-running core at 7 + 23/32 ran +0.44 % from the oscillator bench at tt (775.03 against 771.62 MHz, band 10, 0.580 V), +1.22 % at slow (780.87 against 771.48 MHz, band 15) and +0.20 % at fast (774.02 against 772.48 MHz, band 4), with the DTC of the earlier netlist. The floor gate moved 0.00 mV, the DTC bias under 0.3 mV and vctrl under 1.9 mV up to the release in every run. At slow the oscillator bench deck itself, held at 0.5644 V, gives 773.7 to 774.6 MHz, so the table's interpolation and its 1.5 ns of settling per level account for about 0.4 %, and the core differs from the bench by about 0.8 %. The wire loads of the core change the free frequency by 0.001 %. The bound of ±0.5 % is a goal of the sign-off configuration, but signoff's goals check reads only the figures of specification rows, so in a trial configuration a goal on a bench's printed figure ended in 'this run measured no figure'. The goal stays, and its pending row starts with 'tool:'.

The ten-cycle run now uses one channel, 7 + 23/32, whose code moves by a quarter of K or more every cycle, reaches above three quarters of K and takes counts 7 and 8. Its harness holds the configuration words in the register block through reset and writes only the control word, and the logic entered track at 163.4 ns against 290 to 330 ns before. The PFD was released at 210 ns, and the run ended 2 ns after the eleventh reference edge, at about 423 ns against 615 ns before. At fast that run had no period off its count and codes (worst −0.009 VCO periods) and the right sign (vctrl −8.1 mV for −570 ps). The codes stepped by 30 LSB or more with a maximum of 100 of K = 109.8, the DTC moved 0.77 ps a period before the entry, and the run took 2,531 s of CPU.

In the settling run at tt the phase error stays within its steady band of ±40 ps from 1.2 µs after the release. The settling time is therefore cut from 3.2 to 2.6 µs, and with the clean start the logic start and release move from 260 and 325 ns to 100 and 165 ns. At fast this run gave 36.2 ps, 9.8 ppm and 9.62 % agreement in 1,116 s of CPU. The loop bench at fast then took 4,560 s of ngspice CPU against 9,750 s before.

With the configuration held in the register block, the start still went through the settings handshake, two refclk and three ckdiv periods. The harness now also loads the ckdiv side of the settings with the start toggle flipped, so the logic enters track on the third ckdiv falling edge after its reset. In a loop bench run at tt (schematic, reference-timed DTC) the entry came at 73 ns and the PFD was released at 120 ns, and the ten cycles had no period off its count and codes (worst −0.023 VCO periods), the right sign (vctrl −13.8 mV for −711 ps), code steps of 23 LSB or more and a largest code of 76 of K = 84. That run failed all the same, because only three DTC edges came before the entry, against the four that the drift check needs. The logic's reset now ends at 30 ns, one ckdiv period later.

The same run at tt gave 47.1 ps, 12.4 ppm and 1.27 % agreement in the settling run, but its DTC drift before the logic started was 11.4 ps against the 3 ps check. The reference was held low from time zero to the placement, so the DTC's new servo had no reference period to time and drifted (nbias moved 3.9 mV, the servo node 5.7 mV). In the chip the reference is always present. Both templates now run the reference generator from 5 ns, the PFD ignores it while held in reset, and at the placement the generator is moved, so it stays low until the placed edge for one long period, whose sample the servo skips.

The clean-clone sign-off run of commit 1ee9ba6 was stopped once the loop bench's settling runs had failed their drift check at every corner. With the reference running from 5 ns the DTC still drifted 10.1, 7.6 and 15.1 ps a period before the logic started at 100 ns (tt, slow, fast). In that run's records the servo's nodes are kicked when the preset hold opens at 2 ns (nbias 9 mV low and ncopy 37 mV low over the first 20 ns at slow), and the servo then settles within about 1 mV only by 300 to 400 ns. At slow the ten-cycle run's drift check read 1468 ps, because the first of its four DTC edges before the entry was the start-up edge at 0.5 ns (3.55 ns of delay against 2.08 ns), and the next three still moved by 8.5, 4.9 and 2.2 ps. The ten cycles themselves had no period off its count and codes (worst 0.035 VCO periods) and the right sign (vctrl −21.8 mV for −865 ps), with code steps of 23 LSB or more, in 1,524 s of CPU. The settling run's logic now starts at 400 ns and its PFD is released at 465 ns, the model's step run takes the same two times, and the ten-cycle run's logic leaves reset at 200 ns, so its entry comes near 260 ns. That costs about 300 ns of each settling run and about 170 ns of each ten-cycle run. In the settling decks of that run, rerun to 410 ns with the logic held in reset, the drift over the three cycles before 400 ns was 1.69, 2.75 and 0.80 ps at tt, slow and fast (2.62, 1.77 and 4.92 ps before 200 ns). At slow it stays near 2.8 ps from 300 ns on, a variation from period to period rather than a settling, so that corner passes the 3 ps check with little margin. In the ten-cycle decks of that run, rerun to 300 ns with the logic's reset ending at 200 ns, the logic entered track at 258.5, 257.3 and 258.8 ns, and the DTC drifted 1.20, 0.55 and 2.32 ps over the three cycles before the entry at tt, slow and fast (1,490, 1,192 and 1,698 s of CPU on a loaded machine). A start that leaves the servo settled is not found yet.

The kick came from the DC point that the loop decks took the DTC's other nodes from. That point was solved with no reference, where the servo has no operating point and its amplifier sat at a rail, so the converter's current mirror (pmir 0.991 V against 0.650 V in operation at slow) and the sink's source node (0.088 V against 0.236 V) were held far from where the preset servo level puts them. At the release the sink's tail node stepped by 0.15 V, nbias rose 11.5 mV and ncopy fell 64 mV, and the servo then took 300 ns to settle. The bias stage now runs after the DTC stage, and a source stands in for the servo amplifier in its DC point. It sets the servo node where the sink gate sits at the DTC bench's nbias, within 1 mV (the stage fails otherwise). Every DTC node then starts from that point, and only held and sample come from the DTC bench. In the settling deck at slow (the decks of the run of 1ee9ba6 with those presets) nbias stayed within 0.4 mV of its preset from the release on, and the code-0 delay within 1.3 ps from 35 ns. Presetting vrefh from the held level made no difference, because the runs start with ref low, when vrefh follows vref through its switch.

With the servo settled, the DTC delay before the logic starts still moves by up to 4 ps from one cycle to the next. The reload edges of the free-running core sweep past the reference, and the delay moves while a reference edge falls near a reload edge, once every 146 ns at 7 + 31/32. In settling decks run to 300 ns with the logic in reset, the largest change over the three cycles before 200 ns was 2.45, 1.48 and 1.11 ps at tt, slow and fast, against 3.60 and 3.57 ps at slow and fast before 100 ns and 3.78 ps at slow before 250 ns. The settling run's logic therefore starts at 200 ns and its PFD is released at 265 ns. At fast the delay settles more slowly, moving 3.3 ps in a cycle near 90 ns and within 1.4 ps from 110 ns, so the ten-cycle run's logic leaves reset at 110 ns. Its entry came at 165.8, 165.2 and 165.9 ns, with 0.52, 0.25 and 1.39 ps over the three cycles before it at tt, slow and fast. With the reset ending at 60 ns the entry came near 119 ns and fast read 3.30 ps. The loop bench at slow (``tclsh scripts/loop.tcl slow`` on the present decks, schematic) then read 1.50 ps in the settling run and 0.23 ps in the ten-cycle run, 40.95 ps, 11.5 ppm and 1.15 % agreement, and the ten cycles had no period off its count and codes (worst −0.022 VCO periods) with the right sign (vctrl −22.1 mV for −869 ps).

The loop and model benches ran the same block decks at each corner, and the fault case on R1 ran all of them again. Both benches now run their block decks through ``scripts/stage_cache.tcl``. A run is kept under ``build/stage_cache`` by a key over the deck's lines, the corner header, the subcircuits of the cell netlist that the deck reaches and every project file that it names, so a second request copies the kept files and a request while the first run is going waits for it. A copied stage leaves ``reused.txt`` and no ``cpu.txt``, so each bench's CPU counts only its own runs. A change to one block changes the key of every deck that reaches it, and the fault case on R1 reruns only the decks that hold the filter. ``make check`` empties the cache first. At slow, with the loop bench and the model bench side by side, the loop bench's model stages took 40 s of CPU against 828 s before, and the model bench 986 s against 1,498 s. The loop bench's earlier links to its own oscillator and DTC stage folders for its model stages are dropped, since the cache serves them. The loop and model benches first keyed the DTC stage apart, because the model bench writes the kit's cell netlist into a stage deck whose cells the netlist lacks, and the loop bench wrote its own decks without it. The loop bench now writes its stages as the model bench does.

The free-running core at slow still runs 1.32 % above the oscillator bench (781.64 against 771.48 MHz, band 15, 0.5662 V). The ring with its bias, started from its operating point at that band and vctrl, gives 774.2 MHz at 20 ns and creeps to 777.3 MHz at 380 ns while vring stays at 0.7772 V. The oscillator bench times each level 1.5 ns after its vctrl step, so its table reads low. The same run with the core's loads on ckvco and ckvcob (div2, odiv, the dummy and their routes) gives 774.3 MHz at 20 ns, so the loads are not the cause. The core itself runs 780.1 to 781.7 MHz from 2 to 15 ns, about 0.9 % above the ring with its bias alone, and that difference is not explained.

In the clean-clone ``.ci/run`` of commit d443246 every bench but the loop bench had finished after 30 minutes, and the three ten-cycle runs then ran alone until 52 minutes, so CI took 55 minutes. Each of those runs is one single-threaded ngspice process, and beside the settling runs, the model stages and the duty samples it had taken 1,493 to 2,157 s of CPU. The settling runs, the loop bench's model stages and the model bench now run at nice 10, and the model bench leaves the oscillator and DTC decks to the loop bench, which needs them first. In the clean-clone run of commit 84e03e4 the ten-cycle runs took 1,376 to 2,067 s, the loop bench finished after 36 to 40 minutes, and CI took 43.6 minutes, with every figure unchanged.

With the model and logic repairs, CI took 51.7 minutes in the clean-clone run of commit 3879730 (2,823 s for the rows). Its ten-cycle runs took 2,109, 1,606 and 2,461 s of CPU against 1,770, 1,376 and 2,067 s at 84e03e4 on the same decks, the niced settling runs at tt and slow ended 3 and 10 minutes after their ten-cycle runs, and the logic bench took 506 s of CPU against 320 s. In a 100 ns trial of the ten-cycle deck at fast, reltol 2e-3 took 450 s of CPU against 577 s and moved the ring's edges by 15 ps over 77 periods, 0.2 ps a period, while trtol 14 changed nothing. The ten-cycle run now runs at reltol 2e-3, which its check of a tenth of a VCO period allows, the settling run at nice 5 and the logic bench at nice 10. In the clean-clone run of commit 147cf7e the ten-cycle runs took 1,873, 1,466 and 2,230 s, only 9 % less than before on the loaded machine, the worst period moved from 0.063 to 0.065 VCO periods at fast, and CI took 50.3 minutes (2,662 s for the rows). The 45-minute bound is not met.

The rejected time points of the ten-cycle run came from the truncation tolerance of the devices' small charges. ngspice floors the charge tolerance at chgtol, 1e-14 C by default, and in a 60 ns trial of the ten-cycle deck at fast at reltol 2e-3 (every block on transistors, logic in reset) 1,054 of 4,584 time points were rejected and device loading took 90 % of the CPU. In the same trial chgtol 3e-14, 5e-14 and 1e-13 took 178, 157 and 146 s of CPU against 242 s, and moved the ring's edges by 0.52, 0.80 and 0.88 ps a period against the default tolerances (0.19 ps at reltol 2e-3 alone); twice and four times the maximum step changed the CPU by under 4 %. The whole ten-cycle run at fast on this machine then took 1,499, 1,270 and 1,088 s against 1,781 s, each with no period off its count and codes and the right sign. Before the entry the DTC delay stepped 3.12, 3.30, 1.46, 0.04 and −1.13 ps from cycle to cycle at the default, 3.71, 2.62, 1.23, −0.46 and −0.67 ps at 3e-14, and up to 2.3 and 2.8 ps off the default at 5e-14 and 1e-13, which the 3 ps drift check would read as settling. The ten-cycle run now runs at chgtol 3e-14. The settling run, no longer the shorter of the two long runs of the loop bench, runs at normal priority, and the logic bench runs one Icarus process a core, so that in the fault phase, where it runs alone, it takes every core.

The settling run keeps the default tolerances. In 400 ns pieces of the settling deck at fast with the logic in reset, the DTC's code-0 delay moved by at most 3.83 ps from one cycle to the next at the defaults (165 s of CPU), and by up to 10.1 ps at chgtol 3e-14 (139 s), 13.5 ps at reltol 2e-3 (115 s) and 16.2 ps with a 200 ps maximum step (146 s). A whole settling run at fast at reltol 2e-3 and chgtol 3e-14 read 60.3 ps of phase error and 14.9 ps of DTC drift against 36.4 and 1.05 ps, and took 835 s against 1,094 s.

In the clean-clone ``.ci/run`` of commit 31084e8 the ten-cycle runs took 1,338, 1,172 and 1,620 s of CPU at tt, slow and fast, with no period off its count and codes, and the faults took 150 s against 290 s, but CI still took 48.0 minutes (2,660 s for the rows). The loop benches ended after 37 minutes, and every core was busy until the rows ended: the CPU that the benches recorded came to about 13,400 s, and the 30 duty samples, the oscillator bench and the logic bench to about 6,000 s more, while trial runs took about 1,300 s beside them. The rows' wall time is therefore set by the CPU of all the benches together, not by one run. pytest (about 65 s) now runs beside the sign-off run, and the output-divider deck runs at reltol 2e-3 and chgtol 3e-14: at tt without mismatch that moved every duty by 0.06 % or less and the ckbuf skew by 1 ps, and took 128 s of CPU against 143 s. A free-running window of 8 to 20 ns was tried in place of 10 to 30 ns on the runs of 31084e8: it read the frequency within 0.04 %, but the change between its halves rose from 26 to 404 ppm at fast and from 331 to 862 ppm at slow, so the window stays. In the clean-clone run of commit 7ef72d0 CI took 39.6 minutes (2,373 s: 2,230 s for the rows and 134 s for the faults), with every row figure of the run of 147cf7e unchanged but the duty, whose range over the 30 samples reads 49.02 to 50.71 % against 49.01 to 50.72 %. The loop bench took 31.5, 31.4 and 34.9 minutes at tt, slow and fast, and the last duty sample ended 33.3 minutes into the rows.


The loop and model benches shared block-deck runs through a stage cache, so one bench waited on and copied the other's runs, and the model bench ran niced. A clean-clone run of commit 6dc67c5 beside about 1,000 CPU-s of other work passed the model bench's time limit at every corner. The cache is removed, no bench is niced, and each bench writes and runs the decks that it reads in its own run folder, which a development run empties first. A command bench keeps at most three of its own jobs in flight beside the loop bench's long runs. The loop bench runs its oscillator, DTC and bias stages and the block decks of the model's step run, and no noise deck. The step run's DTC is silent, because the settling run that it is compared with is a noiseless transient. With the tt block stages, the step run with the DTC bench's noise and the silent one agreed within 0.08 % of the step.

Without the cache the planted R1 fault would have rerun the whole model bench at every corner. Bandwidth and phase margin therefore come from a bench of their own, ``dynamics`` (``scripts/dynamics.tcl``), which runs the oscillator deck, the pump's DC deck, the filter deck and the pump's output capacitance (the AC part of ``bench/cp_tran.sp`` alone, 107.6 fF at tt in 39 s of CPU against 345 s for the whole deck) and then the loop gain over every channel and band in use. At tt, slow and fast it gave 1.172 to 1.986, 1.286 to 2.197 and 1.046 to 1.673 MHz with 67.6, 66.7 and 64.6°, the figures of the former model bench. With the R1 fault applied to a copy it gave 0.63 to 0.81 MHz and 10.0° at tt. The PFD and divider decks are not run, because the loop gain takes half a reference period of delay and reads no figure of theirs.

The output-divider deck now holds each divisor only for its load and for one period from its first output edge, and a window whose period is not M ck periods within a quarter period fails the run. At tt and fast without mismatch it took 11 % and 7 % less CPU, and the duties moved by at most 0.08 and 0.19 points, which is the period-to-period spread of one period at reltol 2e-3.

``make`` and ``make check`` first run ``make setup``, which stops at once on a missing simulator, tool or kit and then installs ``requirements.txt``. A fresh clone with an empty HOME had run 26.5 minutes of simulation and then failed at the lock plot for want of matplotlib. The development path and a bench under signoff run the same decks with the same options, and ``dynamics`` at tt printed the same figures by both.


In the first clean-clone run with the trim DTC (commit e8624dc) the loop bench failed at slow, because the settling run read a DTC drift of 3.30 ps against its 3 ps check at the logic start of 200 ns. In 280 ns pieces of the settling decks of that run, with the logic held in reset, the DTC delay at code 0 moved by up to 4.3 ps (slow), 1.5 ps (fast) and 0.2 ps (tt) in the cycle where a reference edge fell within 0.5 ns of its trip, near 53, 123 and 193 ns at every corner. The falling edge of the reference disturbs it as much as the rising one, because the replica's flip-flops and their reference buffers switch at both. The settling run's logic now starts at 115 ns and its release at 180 ns, so the drift check reads the four edges between the first two passes. The settling decks of that run, rerun to 600 ns with those two times (schematic, about 450 s of CPU each), read 0.95, 2.15 and 1.24 ps over the three cycles before the logic start at tt, slow and fast, no feedback edge reached the PFD unpaired, and the PFD was released at 192.4, 192.7 and 192.3 ns. In lock the rising edge of the reference falls on the trip every cycle, so its effect is a constant offset that the lock point takes up.

In the same run the planted logic fault (the DTC code one modulator cycle out of step) raised 100 failures, but the track-gate share then found no track cycle at any corner and ended the logic bench with exit status 1, so signoff read no figure and the fault counted as not caught. A share that cannot be measured now counts as one failure of the logic bench, and the bench prints its figure.

On a fresh clone with an empty HOME, ``make`` (the loop bench at tt, commit f67ff5e) ran to its end but printed other figures than the loop bench of the clean-clone sign-off run of the same commit: 46.95 against 45.97 ps, 11.19 against 7.26 ppm and 2.27 against 2.33 % agreement, and free_change_ppm 189.3252 against 189.3262. The decks of the two runs differed only in the supply's text, 1.20 from ``scripts/corners.tcl`` against 1.2 from signoff, in the header and in the ``.ic`` and ``alter`` lines. The free-running deck of the development run, rerun with the sign-off run's header and cells, gave the development run's waveform to the byte, and with 1.2 in its ``.ic`` and ``alter`` lines as well it gave the sign-off run's, so ngspice does not read the two texts alike, and a loop run's lock figures move with a difference that small. The tt supply in ``scripts/corners.tcl`` is now written 1.2. On a fresh clone of the next commit (cc8f562), ``make`` printed every one of its 55 figures other than CPU and wall time exactly as the sign-off run of f67ff5e printed them at tt. ``tests/cases/logic_params_tt.json`` was made by ``make params`` before the change, as its ``_commit`` field says, and was not remade.

The run of f67ff5e had time limits of 115 minutes for the loop bench and 90 for the model bench, while those benches took up to 6,144 and 3,484 s of wall time in it, so neither limit was twice the wall time and a slower machine would have timed them out. The limits are now 210 and 120 minutes, each at least twice the measured wall time; the loop bench's lies past CI's two hours.


10. Control logic
=================

ngspice's Icarus link keeps 32 bits of value per port, and a 50-bit output port made ngspice loop forever at the first output change. The cosim wrapper splits the outputs over two ports of 32 and 18 bits.

The lock port went high for one cycle when training moved to the programmed channel, because the lock detector's restart landed one edge after the lock register had sampled. The lock port is now gated by the restart pulse.

After a start or a realignment the first code used the old fraction and gain, because the align and the gain load were registered one edge late. Both are now applied on the entry edge itself.

A two-level ±1 LSB training dither gave the bbpd no information below 1 LSB, and a fractional dither rounded into the code biased K by its carried error. The dither is now 0, 1 or 2 LSB (chances 1/4, 1/2 and 1/4) added after the requantiser, and the carried error stays that of the plain code. A ±2 LSB dither spread the trained K more at slow (0.36 against 0.24 LSB over 40 cases), so ±1 LSB was kept.

Training limited by how far K could move stopped an unreachable gain at 110 to 114 LSB without a flag. Training was then made to continue while K kept moving one way, and that rule had no bound in time: balanced pairs kept the last moves equal, so a stalled K never counted as steady, and cold start at fast took up to 52 µs. Training now runs exactly 400 cycles (8 µs). Steps start at 1 LSB, halve at each reversal down to 1/16 LSB, and double after four moves the same way, and the trained value is the mean at the finest step. An unreachable gain reaches the bound well inside the 400 cycles, and lms_fail is set when training ends within 1 LSB of a bound.

When calibrate moved to the programmed channel, lim was raised on the edge that restarted the lock detector, so the loop slewed 12.5 MHz with its pulses capped and took 4 to 6 µs to lock. lim now waits for the settled flag after the restart.

On leaving hold, pfd_reset was released on the same edge that raised sync, so the first reference edge drove UP for most of a period before the realigned feedback edge came, a 107 mV kick on C2 in the model. The PFD now stays in reset until the edge after sync, and the same rule applies on entering acquire. Relock fell from 4.7 to 3.8 µs at tt.

Track has no dither, so the bbpd leaves a dead band around the target, and with 1/16 LSB steps K wandered 0.55 to 1.17 LSB below its target at 6 + 1/2. After training, track now steps 1/64 LSB per update.

The K_vco state took 6.15 µs because the hold-tap division ran inside it. The division now runs during acquire, and the state takes 5.8 µs.

The sequencer went from acquire to track without calibrate when lms_enable was cleared in acquire, and it kept the training channel. At 7 + 1/64 the ring then sat 1.57 % off the channel with lock high (logic bench, case ``s9_lms_cleared_in_acquire_7_1_64``). A move from acquire to track now loads the programmed channel and restarts the lock run, as the end of calibration does, and the ring stays within 0.010 % of the channel while lock is high.

power_down cleared bias_enable in the refclk domain at once, so the ring stopped before the settings word reached ckdiv. Lock, oe and pump_enable stayed high, and the ckdiv domain froze in track. The ckdiv side now reports when it holds power_down in reset, and bias_enable falls only then, while lock and oe are gated by the written bit. In case ``s10_power_down_in_track`` the pump is off 0.09 µs after the write and the bias 0.14 µs after it, and the loop locks 30.16 µs after power-up.

Restart, start and channel writes each flipped a toggle, so two of them in one transfer cancelled. After a burst of 6.4 and 7 + 1/2 the loop stayed locked at 7 + 31/32, 6.25 % off the channel written. Each toggle now flips once per transfer for any number of such writes, and the word that the cosim wrapper forces is unchanged. In case ``s11_back_to_back_channel_writes`` track is left 0.18 µs after the burst.

Training ended as soon as lms_fail was set, including a flag left from an earlier calibration, so a later calibration lasted one cycle. In case ``s12_stale_lms_fail_recalibrates`` that calibration lasted 0.34 µs and left K at 72.70 for 81.74. Training now ends early only on a dwell failure of its own, and the case runs 8.32 µs and ends at K 81.64.

An unmet relock case printed only its time, so a held-vctrl step or a missed ref_lost could pass the row. An unmet cold-start or relock case now counts as its run's length (60 or 10 µs), and a figure within the limit from an unmet case stops the bench. Every relock case of the logic bench also checks that band, icp, N, code and K stay frozen in hold and that pre ties once at 50,000 held cycles.

At 6 + 1/2 the residue takes only the values 0 and 1/2, and in track the sign-sign pairs lowered K until K/2 was a whole code, 1.32 and 1.02 LSB below its target at tt (section 11). The pump's lock point holds both edge groups below the bbpd's decision point, and the group at code K/2, spread wider by the requantiser, is late more often, which the pairs read as a gain too high. Track updates are now applied only while the last window of 64 moving edges had 16 to 48 late ones, so a bbpd that sees one side leaves the trained gain alone. A first window of 8 to 56 still let K fall to 110.17. With 16 to 48 the case ended at 110.55 for 111.34 with the 16-edge tap settle below and ends at 111.19 with the 128-edge one, and case ``track_one_sided_bbpd_6_1_2`` holds K within 1 LSB through 100 µs of track.

With the ladder resistance that ``bench/cp_pre.sp`` measures (7.13 kΩ at tt against the 2.4 kΩ assumed before), a tap reaches vctrl with a time constant of about 1.2 µs through the ladder and R1 into C1. After the 16-edge settle the K_vco counts read 14 % low, the sequencer picked icp 3 where the model picks 2, and at 7 + 7/8 with a 19 ps LSB acquire never locked, so case ``dr8_unreachable_7_31_32`` ended in acquire_fail without lms_fail. A settle of 64 edges still read one count low. Each tap now settles 128 edges, the sequencer picks icp 2, the case sets lms_fail within its 120 µs, and cold start takes about 4.8 µs longer (35.10 against 30.30 µs at tt).

The trim search runs on refclk, where late is launched. In the ckdiv domain a trial code reaches the DTC at a ckdiv edge that lags ref, the replica on alternate periods needs up to three reference periods for a clean judgement, and a synchroniser at ckdiv (25 to 36 ns a cycle at N = 9) adds two to three more, which does not fit four reference cycles a bit. late is retimed on the falling edge of refclk, and the decision at the fourth rising edge uses the judgement of the third. Only the request and the done flag cross between the domains. The search starts at 16, keeps a bit while late is high, and ends on the largest code still late. Two check windows follow (code + 1 not late, code late), and a failed check repeats the search, at most three times, before trim_fail is set. A search that ends at 31 still late or at 0 not late also sets trim_fail. A loss of reference restarts the search, and trim stays frozen through hold, restart, start_track and channel writes.

In the first version the search's start condition was decoded from its state alone. When the ckdiv side dropped its request after a search, the register that holds trim took the start code 16 on every ref edge (``tests/cases/trim_train_tb.sv`` read ``held = 16``). The start condition now includes the released search reset. The reset state's ref count also kept adding edges while it waited for the search and could wrap after about 500 edges, and it now saturates at its 50-edge budget.

With the per-code lock point, the cold start at fast converges on all twelve cases with the existing training dither of 0, 1 or 2 LSB (34.86 µs, K within 0.61 LSB, and within 0.83 LSB at three other seeds of the time loop). Wider dithers were tried to span the lock point and the bbpd's hysteresis, and each spread the trained K more than it gained, because the balanced pairs carry more random votes while training still ends after 400 cycles. A uniform dither of 0 to 7 LSB left five of twelve cases more than 1 LSB off. A dither of 0 to 4 LSB met all twelve at the fixed seed but failed one or two cases at each of three other seeds, and with a 32-pair gain average it still failed one. The dither is unchanged. The margin is small, because with every lock point 1.3 times larger two of twelve cases fail.


11. Phase-domain model and time loop
====================================

The first model run under sign-off stopped at the counter stage, because ``bench/fbdiv_count.sp`` ties sync with ``sg13g2_tielo``, which no block uses, so sign-off's cell netlist lacks it. A stage deck that names a missing kit cell now includes the kit's cell netlist after sign-off's own.

``/usr/bin/time`` writes a status line above the times when a command fails, and the CPU sum expected two numbers. The model reads the last line of each ``cpu.txt``.

The filter bench measures C2 as 1.12 pF, because the filter draws it small to leave room for the pump and vcobias. The model adds the pump's output capacitance (0.10 pF), which brings C2 to 1.23 pF. The vcobias input is not counted.

The sequencer measures K_vco at the ladder taps 6/16 and 10/16 of vdd and divides the count rise by the nominal 0.3 V. At slow the taps are 0.285 V apart, so the measured K_vco is 5 % low. The model copies this and the 7.03 MHz count resolution, so its icp choice matches the logic's.

The first logic-bench runs wrote the channel while the register block was still held by its reset synchroniser, so the loop trained at the reset channel. The bench now waits four reference cycles after the release and reads the channel back.

A 2 ms outage cost 21 s of CPU, because the search for the next counter edge integrated the phase to the end of the run in 5 ns steps. The search now starts from the present frequency and stops at the edge, and a free run advances only the filter, in one exact step. A free-running ckdiv clock started in cocotb's read-only phase was refused, so the harness steps one picosecond out of it first.

The time loop read a positive bbpd hysteresis as one that keeps the previous decision, while the bbpd bench defines it as the decision skew after q = 1 minus that after q = 0. The loop now uses the bench's sign. The time loop also closed the count after sync one ckp period early. In ``fbdiv.spice`` the held reload ends on the third ckp edge after ref, and the counter's first step falls on that same edge, which the model now follows.

When a cold-start or relock case did not converge, the time loop printed no figure and exited with an error, so the whole model bench failed at that corner and sign-off judged none of its rows. Such a case now prints the length of its run as its figure, a lower bound that fails the row, and only a run that could not finish gives no figure.

The model's phase-step run first disagreed with the settling run by 72.5 % at slow, in a comparison with a parameter file from an earlier oscillator netlist, whose band 15 ran 0.56 % slow at the preset vctrl and was 19 % steeper than the fit that the settling run used. The model's feedback therefore drifted about 112 ps later every reference period, which looked like a correction twice as fast as the pump gives. With bands from the same run's oscillator bench, as the loop bench takes them, the figure is 12.75 %. The step run also released its logic at time zero and its PFD at 60 ns, so its first reference edge met another modulator state than the settling run's. It now holds the logic in reset until 260 ns and releases the PFD at 325 ns, as the settling run does, so both trajectories start at the placed edge.

The settling run's first error is −572 ps for the 0.5 ns placed, because the deck places the generator's edge and the reference receiver (``sg13g2_buf_2``) adds 80 ps at slow. Its filter preset also settles 1.6 mV below the preset value in the first 100 ns, about 15 ps of drift a reference period. Both remain in the comparison.

In the sign-off run's fault case with R1 drawn ten times short, the first relock case never locked, and the next case's reset wrote an input while the simulator was still in its read-only phase, which cocotb refuses. The relock command stopped without a figure, so the model bench gave none and the fault counted as not caught. The harness now steps one picosecond out of that phase before the reset writes its inputs.

The model bench took 479 s of wall time and 750 s of CPU at tt with two jobs at once (``tclsh scripts/model.tcl tt``, commit 3d4cd87). The noise stage ran as one job of weight two, so no block deck ran beside its 111 s kick run, and the seven relock outages ran in one process for 100 s, of which the two 100 ms outages took 41 and 42 s. Every noise deck is now a job of its own, the ring deck follows the kick run, noise.json follows all decks, and the longest block deck (cp_tran) starts first. Each relock outage runs in a single-threaded Icarus process of its own with the fixed seeds, and the twelve cold-start cases of about 2 s each share one. A last job for each figure reads the parts and prints the figure as before, and a part that did not finish leaves the figure out, so the bench fails. On the same decks with two jobs every figure and case line was unchanged. Replayed with the first run's CPU per job, the schedule takes 394 s with two jobs and 263 s with three, the default. Building and starting each part costs about 1.5 s of CPU.

The time loop took the DTC's INL as a half sine, sin(π code / 127), scaled to the bench's largest error. ``bench/dtc.sp`` now prints the deviation from its endpoint line at each of its 20 codes (``inl_code_<code>_lsb``), the collection writes them to the parameters as ``dtc_inl_code_lsb``, and the time loop interpolates linearly between them and fails without them. The measured INL is no bow. It rises to 0.35 LSB at code 63 at tt and falls by about 0.3 LSB at the major carry to code 64 (0.41 to −0.03 LSB at fast), with smaller steps at codes 16 and 32.

The following table gives the cold-start and relock figures from the block stages of the clean-clone sign-off run of 1ee9ba6, with the dtc stage rerun (schematic), for both INL models.

==========  =====================  =====================  ==============  ==============
Corner      Cold start, half sine  Cold start, per code   Relock, half    Relock, per
                                                          sine            code
==========  =====================  =====================  ==============  ==============
tt          60.00 µs (2 unmet)     60.00 µs (2 unmet)     4.30 µs         4.28 µs
slow        60.00 µs (1 unmet)     30.30 µs               3.66 µs         3.66 µs
fast        30.36 µs               30.38 µs               3.82 µs         3.80 µs
==========  =====================  =====================  ==============  ==============

At slow, channel 8 + 0 trains at 8 + 1/8, and its gain is scaled by 8.125/8 and then held, because LMS is gated below 1/64. Over the eight training codes the half sine asks for K 0.38 LSB below T_ckp / t_lsb and the measured INL 0.09 LSB. The trained gain ended 0.99 LSB low with the half sine and 0.38 LSB low with the measured INL, and over eight seeds of the DTC noise the case stayed within 0.97 LSB, so the margin is small.

At tt, channel 6 + 1/2 still ends 1.32 and 1.02 LSB low (27.6 and 33.8 ps). The residue takes only the values 0 and 1/2, so the edges form two groups, code 0 and code K/2, and the measured INL there asks for K 0.51 and 0.34 LSB low. Calibration ends at 110.67 and 90.92 (−0.67 and −0.18 LSB). In track, without dither and with 1/64 LSB steps, K then falls by 0.65 and 0.84 LSB and stops at 110.02 and 90.08, where K/2 is a whole code. The pump's lock point at code 4 is +9.5 ps at the case's vctrl of 0.625 V, so the loop holds the mean feedback edge 9.5 ps early, while the bbpd decides at +1.1 ps with 19 ps of hysteresis. The code-55/56 edges, spread by 5 ps rms by the requantiser against 1.6 ps for code 0, were late in 8 to 28 % of their decisions against 4 to 12 % for code 0, although they were earlier on average, so the updates lowered K until both groups lay below the decision point (−5.0 and −13.9 ps). With the bbpd offset at the loop's mean edge, or with the lock point at zero, both cases converge in 26.6 µs within 0.11 LSB. Zero hysteresis, zero memory and 2 or 5 ps rms of bbpd noise did not help, and over eight DTC-noise seeds 14 of 16 runs stayed unmet. A DTC run at the codes in use read within 0.06 LSB of the interpolation. The fault lies in the track LMS, which gets no information while both groups sit on one side of the bbpd, together with the offset between the pump's lock point and the bbpd. At fast, where the lock point is −35.5 ps, every track decision is late, so track never moves K.

The fractional spur took the gain error as 1/16 LSB where LMS runs and 1 LSB where it is held, and the INL as a square wave of the largest error. It now takes the first harmonic of dK r + INL(K r) over one ramp of the residue, with the INL split into its best line over the codes in use and the deviation about it, and dK as the largest |K − T_ckp / t_lsb| of the time loop's cold-start cases (1.32, 0.76 and 0.63 LSB at tt, slow and fast). From the same parameters the figure is −28.00, −32.08 and −31.79 dBc at tt, slow and fast, against −23.22, −23.60 and −22.04 dBc before.

The jitter was computed at 7 + 31/32 alone, and the pump code was counted at 1.2 V at every corner, so at slow the model took icp 2 where the sequencer picks 3. The figure is now the worst over the loop model's channel grid and every band in use, with the code counted at the corner's supply. The worst case is 9.75 ps at 7.2 in band 10 at tt, 10.26 ps at 7.2 in band 12 at slow and 11.14 ps at 8.0 in band 8 at fast, against 9.04, 9.75 and 9.54 ps at 7 + 31/32 (model bench on the block stages of this tree, schematic).

The random jitter counted a constant LMS residual of 1 LSB as white noise (2.45 ps at slow), while the spur took another gain error for the same state. The DTC's gain error and its INL repeat with the residue, so they are now a deterministic error alone. With each cold-start case's K − T_ckp / t_lsb and the INL per code, the error is taken over one period of the 16-bit fraction, through the closed loop, within 10 kHz to 25 MHz. It is worst just below channel 7, at 5.13, 5.75 and 9.89 ps at tt, slow and fast. The largest gain error of the cold-start cases is applied to every channel, so the figure is a bound.

The fractional spur took ±(largest K error) on top of the INL's slope. It now takes each case's error with its sign, because LMS settles where the gain error takes up part of that slope. The spur is −37.12, −35.93 and −31.41 dBc at tt, slow and fast, so the stretch row of −35 dBc is met at tt and slow and missed at fast.

The time loop tied vctrl through a constant 2.4 kΩ. ``bench/cp_pre.sp`` now prints the ladder drop, the R1 drop and the slope of vctrl half a microsecond into each tap step. With R1 and C2 from the filter bench, the ladder and its tree read 7.13 kΩ at tt, 9.44 kΩ at slow and 5.17 kΩ at fast (the larger of the two steps), and the time loop fails without this figure. No bench measures the bbpd's noise, because its bench is a noiseless transient, so the collection assumes 1 ps rms and the time loop uses it unless a case sets its own. The slower tap settling made the sequencer pick another icp code during K_vco, which section 10 describes.

With the bbpd gate in track, the 128-edge tap settle, the measured ladder and the assumed bbpd noise, cold start takes 35.10, 34.92 and 34.86 µs at tt, slow and fast, and relock 4.28, 3.58 and 3.98 µs. Channel 6 + 1/2 ends at K 111.19 for 111.34 and 90.98 for 91.10 at tt. The new stage costs about 20 s of CPU a corner, and the model bench took 159, 165 and 173 s of CPU at tt, slow and fast with every other stage from the cache.


The time loop's DTC always returned an edge, so a DTC whose gain was wrong could not slip. An edge that has not fired when reload falls, three ckp periods after the counter's edge, is now lost, as in the counter. The delay counts from the counter's ckp edge and holds the counter's own delay, which also delays the fall of reload, so the model drops an edge somewhat early. With K set for the trained LSB and the DTC at twice that LSB, from lock at 7 + 31/32, 12 edges were lost in 200 cycles at slow and the error reached 42 ns peak to peak. At tt and fast every edge still fired, because t0 plus two ckp periods stays under three, but the error swung by 2.6 ns peak to peak and the loop did not lock. The time loop's DTC scales its LSB and its replica's trip time by (16 + trained code) / (16 + trim), and late is the replica's trip time against the reference period.

The time loop's command line ran the cocotb harness, and the harness imported the logic bench, which imported both back. The cold-start, relock and part commands now live in ``bench/logic/figures.py``, the model package imports nothing from ``bench/``, and ``tests/test_imports.py`` fails on any such import or circle.


12. Noise estimate
==================

The first charge-kick run fitted the ring's edges with a line and a square term. The period still crept after start-up, and a kick moved the edges for about three periods, so kicks at the same phase disagreed by up to 0.9 ps/fC. The fit now carries drift terms to degree 8 and leaves out two periods after each kick, with 4 fC kicks on a1 and a3. The edge residual fell from 142 fs to 3 fs. The ISF rms and mean are taken from the interpolated curve, not from the unevenly spaced kicks, and runs with the two solvers then agree within 0.2 %.

ngspice's ``compose`` read the bias list ``0.00231 -0.00663`` as one difference, so the ring noise deck got 11 bias levels instead of 12. The collect step caught the count, and every value is now bracketed.

``.noise`` stops with "ac input not found" unless its input source has an AC value, and in the pump deck its own operating point gave up after 100 iterations where ``op`` converged, so ``itl1`` is 500. ``setplot noise1`` fails while op or ac plots remain, so every analysis is followed by ``destroy all``.

The buffer noise run first placed ckbuf at a trip point interpolated from a DC sweep, which left it outside its linear range (gain 0.004 to 0.1). The trip point is now found by 24 bisection steps on the operating point, and a gain below 10 fails the run.

The DTC ramp's white level was first read at 1 GHz, where the plate drivers' noise couples in through the DAC capacitors. It is now read at 100 MHz.

The time loop takes only the DTC's edge noise from the noise stage, and the loop bench needs no jitter. With the noise choice ``dtc`` only the DTC deck runs, and noise.json holds the dtc entry with ``only`` set to ``["dtc"]``. ``fulcrum.collect`` reads ``dtc.edge_white_s_rms`` from it and fails when that entry is missing, the step run reads no noise entry, and the jitter command refuses such a file.
