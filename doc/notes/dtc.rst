Design notes on the DTC
=======================

The first sink was a 64 µm mirror of the ibias diode, gated by a series switch. At each ramp start the sink drain rose from ground, and the change of gate charge kicked the ibias node up by 78 mV, which decayed over several nanoseconds. The ramp current fell by a factor of about 2.6 between the earliest and the latest trip points, and the INL was 7.9 LSB at tt. The sink is now a degenerated copy of a local replica, and ibias only drives the gate of one 2 µm copy transistor.

With the local replica, the sink still dropped out of saturation once the ramp ran past the trip point, at a time set by the code. The charge this moved on nbias depended on the previous codes, and in a development run two consecutive periods at code 127 read up to 116 ps apart, part of it from the start-up settling described below. The sink length was halved to 0.5 µm to reduce its gate charge, and after the trip point the sink current is dumped to vdd through a second switch, so the sink changes state at the same times in every period. In a development run of the final circuit at tt, code 127 after codes 126, 0 and 127 and code 0 after codes 127 and 0 each spread by less than 2.5 ps.

The remaining gate charge sets a periodic ripple on nbias, and its mean takes about six periods to settle after the DC operating point. The testbench therefore alternates codes 0 and 127 for six periods before it measures anything. The LSB that the testbench reports is for a DTC running at 50 MHz with in high for 7.5 ns. A different reload period or duty will shift the LSB slightly.

The uncascoded 10 µA copy had its drain at vdd minus a PMOS Vsg, up to 0.3 V above the ibias diode (0.39 to 0.48 V over corners). In weak inversion this changed the copy by several percent, and the range spread between fast and slow (3.40 to 4.54 ns) did not fit the window. The copy is now cascoded with a gate from two stacked diodes like the ibias diode, the PMOS mirror is longer and wider, and the ramp switch was widened to give the sink more drain voltage. The loop has an all-off state, which a leak of under 0.5 µA into the cascode gate removes.

At slow_cold the INL was 2.0 LSB. The code-0 start level sat only 70 mV above the trip point, inside the transition region of the skewed inverter, while the MSB plate was still settling. The ramp now starts with the DAC step instead of with the reset release, and the fixed capacitance was raised to 1.0 pF. The INL at slow_cold is now 0.48 LSB, at the cost of a longer t0.

The range at fast_hot_low is 3.38 ns, below the 3.5 ns limit, and stays unmet. The LSB equals the unit capacitance times vdd divided by the sink current. Capacitor and supply corners alone give 0.855 of typical at fast_hot_low and 1.045 at slow and slow_cold, which is a ratio of 1.22 against the window's 1.31. In a DC check with in held high, the sink current still varies by −5 % to +3 % around typical over the corners, which is enough to exceed the window. Centering the range for tt, slow and fast leaves fast_hot_low short. A step or current derived from the reference clock and a capacitor, instead of from vdd and ibias, would remove the passive and supply terms.

The ramp noise limit of 0.5 ps rms is unmet by estimate. The slope at the trip point cannot exceed the span of start levels divided by the range, which is about 0.6 V over 4 ns. The reported slope is 0.12 to 0.17 V/ns. A hand estimate for code 127 at 25 °C, with kT/C on 2.1 pF (44 µV) and the degenerated sink noise integrated over the ramp (about 100 µV), gives 0.8 ps rms before the comparator's own noise is added. Meeting 0.5 ps would need about 5 pF of ramp capacitance, and recharging it at 50 MHz alone takes 0.36 mW. No transient noise simulation was run.

The testbench drives ibias from an ideal 10 µA. In the loop the LSB scales inversely with the vcobias current, whose I·R may vary by ±15 % over corners, so the range in the loop will spread further than the testbench shows.
