Design notes for pfd and bbpd
=============================

The first PFD took UP and DN from the Q outputs of the kit flops and delayed the reset through a nand2, a dlygate4sd1 and an and3. Its reset pulse was 0.60 ns at tt, 0.84 ns at slow and 0.43 ns at fast, because the reset-to-Q path of sg13g2_dfrbp_1 alone takes about 0.3 ns at tt and the whole loop spreads by a factor of 1.93 from fast to slow. No gate delay could then fit the 0.3 to 0.6 ns window. UP and DN are now gated by the reset itself, so each pulse ends when the reset is asserted and the flop's own reset-to-Q time drops out of the width. The remaining delay is an rppd and cap_cmim RC, which spreads less over corners than gates do. The flops still see a complete reset, because reset_n is held until both flops have cleared.

The wide flag was set in a cycle with zero phase error. Its sample clock passed copies of the reset gates but nothing for the flop's reset-to-Q time, so it sampled UP before the reset had cleared it. The flag now samples the gated outputs, whose end follows the reset directly, and its clock passes copies of the set detector, the RC and the reset driver before the 0.5 ns margin.

The margin of five dlygate4sd1 cells put the wide threshold at 0.35 ns at fast and 0.71 ns at slow. Three rppd and cap_cmim stages with inverters replaced it, but the spread stayed about the same (0.37 to 0.73 ns), because the inverters and the switching threshold still follow the corner. A single long RC was not used, because it would swallow the 0.3 ns pulse of a zero-error cycle and leave the flag at its old value.

The lim cap was 1.25 ns at tt with three dlygate4sd3 cells. Five cells give about 1.9 ns.

The first bisection in the testbench moved its bounds by the measured voltage instead of by a 0 or 1. In the ngspice control language, > and < inside a let redirect output to a file, so `let hit = v > 0.6` wrote a file named 0.6 and copied the voltage. The testbenches use gt and lt.

At slow the first version of the widths testbench lost the fb edge of the −100 ps case, because the edge reached the flop while reset_n was still low after rst had been released 0.4 ns earlier. rst is now released 1 ns before the first edge. Values measured in one run are kept in shell variables, because every tran opens a new plot and the vectors of the previous one are out of scope.

Each run with alterparam and reset took about 8 s, of which a reparse of the PDK models took about 4 s and the operating point, where gmin stepping fails and source stepping is needed, about 3 s. The testbenches change sources with alter and start every run from uic with rst held high for 2 ns, so the delay chains flush their start-up pulse before the first edge.

The bbpd as a bare sg13g2_dfrbp_1 needed d about 80 ps ahead of ck at tt. Its decision also moves by 15 to 30 ps with the previous state of q, because the slave node is connected to the master as the clock rises. A buf_1 and a 5 fF cap_cmim in the clock path bring the mean of the two decision points to within a few picoseconds of zero skew at tt, slow and fast. The hysteresis remains.
