======================================
fulcrum-strobe control logic registers
======================================

1. Register port
================

The register block runs on refclk and holds the configuration of the loop. Its contents cross into the ckdiv domain as one word through a toggle handshake, and the gain, band, pump code and state return the same way. The single-bit status flags return through two-flop synchronisers. A burst of back-to-back writes is carried over as one word, which starts on the first refclk cycle without a write. Writes made while a word is in transit are gathered into the next one. A restart, a start_track or an accepted channel gives exactly one event per word, however many such writes the word gathered, and the channel is the last one accepted.

The port is listed in the following table. Every signal is sampled or driven on the rising edge of refclk.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Signal
     - Direction
     - Function
   * - reg_write
     - input
     - A write of reg_write_data to reg_address is made at the rising edge where reg_write is high.
   * - reg_address[3:0]
     - input
     - Register address for writes and reads.
   * - reg_write_data[15:0]
     - input
     - Write data.
   * - reg_read_data[15:0]
     - output
     - Contents of the register at reg_address, one refclk cycle later. Unused addresses read 0.

2. Register map
===============

The registers are listed in the following table. Reserved bits read 0 and should be written 0.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 10 58

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x0
     - CONTROL
     - read, write
     - 0x0000
     - [0] enable, [1] hold_request, [2] restart, [3] start_track, [4] output_enable, [5] power_down
   * - 0x1
     - FRACTION
     - read, write
     - 0x0000
     - [15:0] F in units of 2^-16, held until the next INTEGER write
   * - 0x2
     - INTEGER
     - read, write
     - 0x0008
     - [3:0] N_int. The write commits the channel N_int + F.
   * - 0x3
     - DIVIDER
     - read, write
     - 0x0002
     - [2:0] output divisor M, 2 to 7
   * - 0x4
     - LMS
     - read, write
     - 0x3600
     - [12:0] K preset in units of 1/64 LSB, [13] lms_enable, [15:14] step_mode
   * - 0x5
     - OVERRIDE
     - read, write
     - 0x2088
     - [3:0] band, [4] band_override, [7:5] icp, [8] icp_override, [13:9] trim, [14] trim_override
   * - 0x8
     - STATUS
     - read
     - 0x4800
     - [0] lock, [1] lms_fail, [2] ref_lost, [3] channel_error, [4] acquire_fail, [7:5] state, [11:8] band, [14:12] icp
   * - 0x9
     - GAIN
     - read
     - 0x1600
     - [12:0] DTC gain K in units of 1/64 LSB
   * - 0xA
     - TRIM
     - read
     - 0x0010
     - [4:0] DTC trim, [5] trim_fail

3. Fields
=========

The fields that need more than their name are described in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Function
   * - enable
     - While low the sequencer waits in reset with the bias on, the pump off and vctrl free. When it is set, the reset timer of 50 ref cycles starts with vctrl tied to 8/16 of vdd, and the start-up sequence follows.
   * - hold_request
     - Forces hold while set, as a loss of reference does. Clearing it resumes track if hold was entered from track.
   * - restart
     - Writing 1 restarts the sequencer from reset and clears lms_fail and acquire_fail. It reads 0.
   * - start_track
     - Writing 1 together with enable enters track at once with the band and icp of OVERRIDE, the K preset and the committed channel. It reads 0.
   * - output_enable
     - Sets oe in track, and in a hold entered from track.
   * - power_down
     - Holds the sequencer in reset. bias_enable is cleared once the ckdiv domain reports that it holds power_down in reset, so the loop logic is parked before the ring stops, which takes a few ckdiv cycles after the word arrives. The lock and oe ports fall on the write itself. Clearing power_down sets bias_enable at once. bias_enable is driven from the refclk domain, because ckdiv stops while the bias is off.
   * - INTEGER write
     - The channel N_int + F must lie from 6 + 26214/65536 (the word nearest 6.4) to 8 + 0. A channel outside that range is refused and sets channel_error, and the previous channel stays in use. An accepted channel clears channel_error and starts a new band search from any state after reset.
   * - DIVIDER write
     - Values below 2 are taken as 2.
   * - step_mode
     - 0 selects the step schedule of section 6. 1, 2 and 3 fix the step at 1/4, 1/16 and 1/64 LSB.
   * - band_override
     - Band search is skipped and the band field is used. The K_vco counts are still taken.
   * - icp_override
     - The icp field replaces the pump code chosen from the K_vco counts.
   * - trim_override
     - The trim field drives the DTC's trim at once, and a search that has not yet run is skipped. It serves runs started with start_track, which never pass through the reset state.

4. Status
=========

The status flags are listed in the following table. lock and ref_lost are also ports of the ckdiv domain, because the refclk synchronisers stop with the reference.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Flag
     - Path
     - Set and cleared
   * - lock
     - synchroniser
     - High in track after 128 consecutive ckdiv cycles that each hold exactly one ref edge and no wide. Any wide or count slip clears it and restarts the run. It stays low during training and while the programmed channel is acquired.
   * - lms_fail
     - synchroniser
     - Set when training ends with K within 1 LSB of a bound (0 or 126 LSB), when the scaled K exceeds 126 LSB, or after 256 updates with K within 1 LSB of a bound. Cleared by restart, by an accepted channel and by start_track.
   * - ref_lost
     - synchroniser
     - Set after 4 ckdiv cycles without a ref edge. Cleared after 4 ref edges with no such gap between them.
   * - channel_error
     - refclk
     - Set by a refused channel and cleared by an accepted one.
   * - acquire_fail
     - synchroniser
     - Set after three consecutive lock timeouts of 10 µs in acquire or track. Cleared by restart, by an accepted channel and by start_track.
   * - trim_fail
     - refclk
     - Set when a trim search ends with code 31 still late, with code 0 not late, or after three searches whose checks failed (section 8). Cleared when a search starts.
   * - state, band, icp, GAIN
     - handshake
     - Refreshed continuously while both clocks run.
   * - TRIM
     - refclk
     - The trim port itself.

5. Sequencer
============

The sequencer runs on the falling edge of ckdiv. The counter divides by 9 while the loop is open, so the counts below are taken at N = 9. Ref cycles are counted from the refclk edges seen in the ckdiv domain, and ckdiv cycles at the channel equal ref cycles. The states are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 12 48 34

   * - Code
     - State
     - Action
     - Exit
   * - 0
     - reset
     - Bias on, pump off, PFD in reset, band 8, pre 8/16 of vdd once enabled. The DTC trim is trained here after a logic reset or a power_down (section 8).
     - 50 ref cycles after enable, counted again from zero after a loss of reference, and not before the trim search has ended.
   * - 1
     - band search
     - Binary search on bnd from band 8. Each trial settles for 16 ref cycles and counts ckdiv edges over 64 ref cycles. A count above 64 (N_int + F) / 9 clears the trial bit.
     - After 4 trials, 6.4 µs.
   * - 2
     - K_vco
     - Counts over 128 ref cycles at pre 6/16 and 10/16 of vdd, each after 16 settling cycles. The rise D between the counts picks icp so that I_cp · K_vco is nearest 6 mA·MHz/V, with the code currents taken as 10 µA · 1.22^code.
     - 5.8 µs.
   * - 3
     - acquire
     - Pre off, sync, pump on, modulator and DTC on at the training channel, K preset loaded. The PFD leaves reset one cycle after sync.
     - Lock, or a new search after 500 cycles without it. Lock leads to calibrate, or to track if lms_enable has been cleared, and track then moves to the programmed channel with lim off as it does after calibrate.
   * - 4
     - calibrate
     - LMS with code dither at the training channel. The lock port stays low.
     - After 400 cycles (8 µs), or as soon as the dwell rule sets lms_fail during the calibration. A flag left from an earlier calibration does not end it.
   * - 5
     - track
     - The programmed channel with lim off until 16 clean cycles have passed since the entry, then lim on. LMS continues unless min(F, 1 − F) < 1/64.
     - A new search on an accepted channel or after 500 cycles without lock.
   * - 6
     - hold
     - Pump off, PFD in reset, band, icp, N, code and K frozen, vctrl free. After 50,000 cycles pre ties vctrl to the tap 6 + 4 (T − C6) / (C10 − C6), rounded and held within 1 to 15, where C6 and C10 are the K_vco counts and T is the count that the channel gives. Without K_vco counts the tap is 8.
     - 4 ref edges after the reference returns. A hold entered from track resumes track with sync and the PFD in reset until the cycle after sync. Any other hold restarts from band search.

The icp code is chosen from D as the following table shows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - D (counts)
     - icp
   * - 24 or more
     - 0
   * - 19 to 23
     - 1
   * - 16 to 18
     - 2
   * - 13 to 15
     - 3
   * - 11 to 12
     - 4
   * - 9 to 10
     - 5
   * - 8
     - 6
   * - 7 or less
     - 7

6. Fraction and gain
====================

The modulator and the DTC code register step on the falling edge of ckdiv, after the DTC has fired. The code for a counter edge is K times the residue of the count that the edge closes, requantised to 7 bits by first-order error feedback. The edge on which sync is raised clears the residue and the code, and the accumulator starts one step ahead, so the aligned edge carries code 0 and the next count closes with residue F.

LMS steps K by sign(e) · sign(r_k − r_(k−1)) in pairs of opposite correlation sign, where e is +1 when bbq shows a late feedback edge. bbq is sampled on the rising edge of ckdiv that follows its edge. K is held within 0 to 126 LSB.

Where min(F, 1 − F) is at least 1/8, K is trained on the channel itself. Otherwise it is trained at N_int + 1/8 (for F below 1/8) or N_int + 7/8, then scaled by the ratio of the training channel to the programmed one, and the programmed channel is acquired with lim off. The trained value is the mean of K over about the last 16 pairs at the finest step, because sign-sign steps leave K wandering around its target.

The step per update follows the schedule in the following table when step_mode is 0. At N_int + 1/8 a pair completes only once in 8 cycles, so training has about 50 pairs, and the coarse steps at its start let it cross a preset that is 10 % off in a few of them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Phase
     - Step
   * - training
     - Starts at 1 LSB. Each reversal of K halves it, down to 1/16 LSB, and four moves of K the same way double it, up to 1 LSB.
   * - track after training
     - 1/64 LSB. Without the dither the bbpd leaves a dead band around the target, in which coarser steps let K wander.
   * - track after start_track
     - 1/4 LSB for the first 128 updates, 1/16 LSB after them.

During training a pseudo-random dither of 0, 1 or 2 LSB (chances 1/4, 1/2 and 1/4) is added to the requantised code. It is a zero-mean ±1 LSB around a constant 1 LSB, which keeps the codes of small residues off the clamp at 0. The carried error is that of the plain code, so its shaping is unchanged. The constant delays every edge alike and is removed with the dither.

7. Starting in track
====================

A closed-loop run can start in track from preset band, icp and K. The writes are FRACTION, INTEGER, DIVIDER, LMS (K preset and lms_enable), OVERRIDE (band, icp and the DTC's trained trim, with their override bits) and then CONTROL with enable, start_track and output_enable. The register block leaves reset on the second rising refclk edge after rst_n rises. With the writes on consecutive cycles from the third edge, track is entered at most 14 refclk cycles after the release with ckdiv at 40 MHz or more before the entry (13 at 44 to 50 MHz). A slower ckdiv delays it, and at slow, where band 8 and N = 9 give about 28 MHz, the loop bench saw the entry 281 to 285 ns after the release. The entry edge is the ckdiv falling edge on which pump_enable rises. That edge aligns the modulator as described in section 6, and sync is not raised, so the counter keeps the phase that the run has placed. bench/fulcrum_cosim.sv makes these writes for d_cosim. A run started in track never passes through the reset state, so the trim search does not run there and trim must come from OVERRIDE.

8. DTC trim
===========

The DTC's ramp and its replica ramp each sink base + trim fingers, so a higher trim makes both faster and the LSB smaller. The DTC samples, at a ref rising edge, whether the replica started at an earlier ref rising edge has tripped, and drives late high when it has not, which means too few fingers. The logic trains trim by a binary search on late and then holds it, so no analog node keeps the servo's state.

The search runs on refclk. The DTC launches late on a rising edge of ref, and the logic retimes it on the falling edge. Each trial lasts 4 ref cycles: its code is applied on the first rising edge and judged on the 4th from the judgement that the DTC made on the 3rd, which leaves room for a replica that runs on alternate periods. The search starts at code 16 and decides the bits MSB first. A late trial keeps its bit, a trial that is not late clears it, and the result is the largest code that is still late. Two more trials then check that the result + 1 is not late and that the result is. A failed check repeats the search, at most three searches in all. A clean search takes 28 ref cycles after the two-edge release of its reset.

The search runs in the reset state after a logic reset or a power_down, once the reference monitor has seen 4 ref edges since enable or since its last loss. The sequencer leaves reset only after the search has ended. start_track leaves the reset state at once, so a search that it leaves pending runs at the next pass through reset. A loss of reference resets the search at once, also with ref stopped, and the search starts again from its MSB when the reference is back. A pause too short for the monitor's loss detection is not seen by the sequencer, and the checks after the search repeat a search that it disturbed. Trim is frozen in every other state, through hold, restart, start_track and channel writes, and the temperature drift of the ramp is then carried by K.

The outcomes of a search are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Case
     - trim
     - trim_fail
   * - late at the result, not late at result + 1
     - result
     - 0
   * - late at every code
     - 31
     - 1
   * - not late at any code
     - 0
     - 1
   * - checks failed in three searches
     - last result
     - 1
