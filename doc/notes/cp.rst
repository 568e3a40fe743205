Charge pump and loop filter design notes
=========================================

The first cascode gate bias used narrow diodes fed with a share of the DAC current. At code 7 they sat in strong inversion, so vcn reached 0.78 V and vcp fell to 0.19 V. Both output cascodes then ran in triode and the mismatch reached 7 % at typical. The diodes were widened (XPCB and XPCN 4/1, XNCB 1/1) until the source devices held about 0.12 V (PMOS) and 0.15 V (NMOS) of drain-source voltage at the slow corner.

With output devices of 64/1 (PMOS) and 16/1 (NMOS) the stacks were in moderate inversion at 40 µA. At the slow corner (1.14 V, 125 °C) the PMOS cascode lost saturation above vctrl = 0.8 V and the mismatch at code 7 reached 3.2 %. The PMOS source and cascode were widened to 256/0.5, which brings them into weak inversion, so both fit in the 0.24 V left at vctrl = 0.9 V.

The sink current still fell by 2 to 3 % between vctrl = 0.5 and 0.3 V at every corner, whatever the cascode length. A single lv NMOS in weak inversion changes its current by 26 to 56 % between Vds = 0.15 and 0.55 V, even at L = 2 µm, so a cascode gains only about 30. The PMOS bias is now taken from a replica of the sink whose drain is held at vctrl by a small complementary amplifier (XRA and XRB) and a pass device (XNR). The source current then follows the sink over the whole window, and the worst mismatch fell to 0.3 % at typical and 1.0 % at slow.

With en low the first netlist leaked 121 nA at 125 °C. The off output stacks (256 µm and 96 µm wide) reached vctrl through whichever vctrl switch the pump inputs left closed. The enable is now merged into the switch drive with one nand2 and one nor2 per side, which opens both vctrl switches and steers both stacks into the dummy. The dummy buffer stays powered with en low, so the open switches see almost no drain-source voltage.

The preset switches then left 2 nA at 0.3 V. The current was proportional to PMOS width and independent of length, so it is gate tunnelling from an off PMOS gate at vdd into its drain (about 0.1 nA per µm of width per volt at 125 °C), not subthreshold conduction. The three tap switches now feed a common node behind one switch pair whose PMOS is only 4 µm wide, and that node is tied to the dummy while pre is 00. The slow corner leakage is 0.64 nA, of which the up switch (XMPUP) causes half.

The reference copy of ibias gave 10.9 µA at typical and 11.5 µA at fast instead of 10 µA. Its drain sat near 0.7 V while the vcobias diode sits at its own Vgs of about 0.28 V. XMREF is now cascoded by XMRC, whose gate comes from two stacked diodes at the current density of XMREF, which holds its drain near its Vgs. The code 0 current is now 10.3 µA at typical and 10.6 µA at fast.

The first preset ladder gave 0.735 V for the 0.75 V level and needed 700 ns to settle within 2 mV into 50 pF. The head PMOS had about 145 Ω and the foot NMOS about 90 Ω, and the tap switches added about 1.5 kΩ. The units were cut to 400 Ω, the head and foot were widened to equal drops, and the tap and output switches were widened on the NMOS side, which gives levels within 3 mV at typical and settling within 0.5 µs.

The first sweep deck lost its loop variables, because a vector made by let belongs to the current plot and disappears when the next analysis opens a new plot. The deck also printed a whole waveform where a power figure was expected, because {vdd} inside a control block is not the deck parameter. Loop counters are now foreach variables, results from earlier sweeps are read through their plot names (dc1 to dc8), and supply voltages are measured from the node.

The absolute pump current is still high at fast_hot_low (ff, 1.14 V, 125 °C), where code 0 gives 12.1 µA and code 4 gives 24.6 µA. At that corner the gate of XN1 sits at only 0.1 V, so XN1 runs with less drain-source voltage than XMNS and the mirror gains about 15 %. Lengthening XN1, XNP, XNCP and XMNS to 2 µm reduced code 0 only to 11.7 µA in a trial, so the fix is not yet in the netlist.
