Loop logic design notes
=======================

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
