Ring oscillator and bias: design failures
=========================================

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
