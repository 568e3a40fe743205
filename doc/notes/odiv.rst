Output divider and forwarded-clock buffer design notes
======================================================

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
