* ==============================================================================
* bbpd.spice  sampling flip-flop for the phase-error sign
* ==============================================================================

.subckt bbpd vdd vss d ck q

* The kit flop wants d about 80 ps ahead of its clock. The clock is delayed by
* a buffer and a trim capacitor of the same amount, so q changes near zero skew.
xckbuf ck_late ck vdd vss sg13g2_buf_1             $ setup compensation, tracks the flop
xcktrim ck_late vss cap_cmim w=1.9u l=1.9u         $ trims the compensation to zero offset
xflop q q_n ck_late d vdd vdd vss sg13g2_dfrbp_1   $ kit flop, reset unused
.ends bbpd
