==============================================
fulcrum-strobe design review record
==============================================

1. Scope
========

The plan of fulcrum-strobe was read against the specification before any design work, by readers who had no part in it and were given only the specification and the plan. Each finding below names a concrete failing case that was recomputed. The plan carries every fix listed here, and no limit was eased to make a case pass.

A second set of cases was found later by reading the plan and the specification without simulation. They are entered in section 3 with the state of the design that they bear on.

2. Findings on the first plan
=============================

The following table gives each finding, its severity, the fix taken into the plan, and the test or run that covers it. A covering test that does not exist yet is marked as not built, and its row stands in ``signoff/pending``. Logic-bench cases are named as in ``bench/logic/cases.py``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR1
     - R1 of 8 kΩ, C1 of 40 pF and pump steps of 2:1 by band give 1.93 MHz and 55° nominally, but 4.0 MHz at twice the gain and 47° at half of it.
     - high
     - R1 = 16 kΩ, C1 = 50 pF, C2 = 1.25 pF, I_cp 10 to 40 µA in 8 steps of 22 %, picked from the K_vco measured after band search.
     - Model rows loop_bandwidth_min, loop_bandwidth_max and phase_margin at every corner over channels 6.4 to 8.0 and every band in use (model bench), and the sweep of I_cp · K_vco from 0.75 to 1.25 times nominal in ``tests/test_loopmodel.py``.
   * - DR2
     - LMS stepped by sign(e) · sign(r − ½) drifts to the bound at F = 1/256 and sets lms_fail.
     - high
     - Step by sign(e) · sign(r_k − r_k−1). Below min(F, 1 − F) = 1/64, train on N_int + ½, scale, and hold LMS.
     - Logic-bench cases dr2_f_* (eight fractions, t_lsb 27 and 36 ps, bbpd offset ±5 ps).
   * - DR3
     - At 8 + 0 the residue never moves, so the bbpd gives no dither, a bbpd lock test never passes and K drifts.
     - high
     - LMS updates are gated on residue activity and lms_fail cannot set while gated. Lock detection no longer uses the bbpd.
     - Logic-bench cases dr3_* at 8 + 0 and 7 + 1/65536 with ±5 ps offset and 0 or 3 ps of noise.
   * - DR4
     - A modulator that updates on ckdiv loads n one reload after the code that was computed with it, so at 7 + 31/32 one edge in 32 is 2.43 ns off and the code changes inside the DTC ramp.
     - high
     - The code for an edge is K times the residue of the count ending at that edge, from the modulator update that set its n. Every register of the path changes on the falling edge of ckdiv, after the DTC has fired.
     - Logic-bench cases dr4_alignment_31_32 and dr4_alignment_1_2_1_64, the RTL-against-reference tests in ``tests/test_modulator.py``, the modulator and code path in the transistor runs (rows lock_typical and lock_every_corner), and the planted misalignment ``tests/faults/code_misaligned.patch``, which the logic bench must catch.
   * - DR5
     - ckdiv reaches 12 ns in band search, so logic timed at 20 ns passes paths that fail, and a K readback through per-bit synchronisers tears across 64.
     - medium
     - The counter divides by 9 while the loop is open, the logic is constrained at 12.5 ns, and K returns through the configuration handshake.
     - Logic-bench case dr5_k_readback_across_64 and the top of the band union printed by the oscillator bench. Rows logic_setup and logic_hold need the OpenROAD flow, which is not built.
   * - DR6
     - A 3-bit N_int cannot hold 8, so 800 MHz and the power run cannot be set.
     - medium
     - N_int has 4 bits and the register block refuses channels outside 6.4 to 8.0.
     - Logic-bench case dr6_channel_range (refusal and flag, 6.4 and 8 + 0 accepted, N = 8 at every reload in track).
   * - DR7
     - A reference absent at reset or lost in band search freezes band 8 and the loop never locks, and sync held in reload stops ckdiv.
     - high
     - A hold entered before track restarts from band search, acquire times out into a new search, and sync releases after at most 16 ckp periods.
     - Logic-bench cases dr7_reference_starts_late, dr7_stop_in_band_search, dr7_stop_in_acquire and dr7_stop_during_sync. The sync cap is in the counter and its bench.
   * - DR8
     - A K of 132 bounces at 126 and never stays 256 updates at the bound, so an unreachable gain is not flagged.
     - high
     - lms_fail sets when K stays within 1 LSB of a bound for 256 updates.
     - Logic-bench cases dr8_unreachable_*. The channel 6 + 1/4 lies below the channel range and is refused, so the case runs at 7 + 1/4.
   * - DR9
     - DN stays high from the last feedback edge until hold is declared, so the held vctrl moves by 71 to 118 mV.
     - medium
     - In track the PFD caps UP and DN at 2 ns (port lim).
     - The PFD bench shows the cap. Logic-bench cases dr9_relock_* and the relock figure of the model bench check the held-vctrl step against 10 mV.
   * - DR10
     - The kit flip-flops make a 0.3 to 0.5 ns reset pulse, so with 3 % pump mismatch the lock point sits 9 to 12 ps from zero skew and a bbpd-based lock test fails.
     - high
     - Reset pulse stated as 0.3 to 0.6 ns, lock judged by the PFD's wide flag, LMS updates in balanced pairs, ±15 ps of bbpd offset tolerated.
     - The PFD bench prints the reset pulse and the wide threshold at every corner. Logic-bench cases dr10_* with ±12 ps offsets at 8 + 0, 7 + 0, 7 + 1/1024 and 7 + 31/32.

3. Cases found later on the plan
================================

These cases were found by reading the plan, not by simulation. Each was recomputed on the plan's numbers and holds, and each rule below is now part of the logic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Rule in the logic
     - Covering test or run
   * - P1
     - After a 10 ms reference outage at 125 °C the allowed 1 nA of pump leakage moves the held vctrl by 0.195 V (59 MHz). With pulses capped at 2 ns the loop recovers 0.8 mV a cycle, about 5 µs, and the lock window adds 2.56 µs, so relock takes about 7.6 µs.
     - high
     - In hold, vctrl is tied to the preset ladder at the tap nearest the held frequency, and on return the cap on UP and DN is lifted until wide clears. The relock row is run after a 100 ms outage.
     - Relock figure of the model bench after outages from 1 µs to 100 ms with the leakage measured by the pump bench at each corner, and logic-bench cases dr9_relock_*.
   * - P2
     - At 7 + 1/64 the residue falls once in 64 cycles, so one balanced LMS pair completes every 1.28 µs and K moves at most 9 LSB before 40 µs, while a single preset is up to 12.5 LSB off.
     - high
     - K is trained on a half-integer channel first for every fractional channel, scaled, and LMS then continues where it is enabled. 7 + 1/64 joins the cold-start channels.
     - Cold-start figure of the model bench, whose channels include 7 + 1/64, at 0.9 and 1.1 times the corner's LSB, and logic-bench cases p2_cold_start_7_1_64_lsb*.
   * - P3
     - Status returns to the registers through synchronisers clocked by ref, so while ref is stopped the registers show lock = 1 and ref_lost = 0.
     - high
     - lock and ref_lost leave the ckdiv domain as ports of their own.
     - Logic-bench case p3_ports_with_reference_stopped.
   * - P4
     - At 7 + 1/1024 with a 21.5 ps LSB, training on 7 + ½ ends at K = 124, and scaling asks for 133 against a bound of 126. LMS is then held, so lms_fail never sets while a 150 ps sawtooth remains below the wide threshold.
     - high
     - lms_fail sets when the scaled K exceeds its bound, and training does not end while K is at a bound.
     - Logic-bench cases dr8_unreachable_* and q5_scaled_flag_7_1_1024.
   * - P5
     - A write of channel 6.4 while tracking 7 + 31/32 needs vctrl near 0.08 V in the present band. Track leaves only for hold, so the loop stays unlocked with acquire_fail clear.
     - high
     - Track returns to band search after 10 µs without lock, counting towards acquire_fail, and at once on a channel write.
     - Logic-bench cases p5_channel_write_in_track and p5_drift_out_of_window.

4. Findings on the first closed loop
====================================

The netlists, benches and runs of the first closed loop on transistors were read against the specification in the same way. The table below gives each finding with the repair taken and the bench figure that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L1
     - Switch charge of the pump moves its lock point from +2 to −74 ps at tt and to −127 ps at slow between vctrl 0.3 and 0.9 V (−1.67 fC and −2.83 fC net a cycle at 0.9 V), against the ±15 ps that sign-sign LMS tolerates.
     - high
     - Cancel the switch charge in the pump.
     - Pump bench lock point over 0.3 to 0.9 V at every corner (``bench/cp_tran.sp``). Met at tt and slow, not at fast and slow_cold (``signoff/pending``).
   * - L2
     - The DTC sink collapses while ``in`` is low and nbias recovers over about 25 ns, so one N = 7 among N = 8 moves the next delay by +10.6 ps at tt and LMS settles 0.4 % off.
     - medium
     - Start every ramp from the same bias state.
     - DTC bench with an N = 7 and 8 sequence, delay spread at a fixed code within 2 ps (``bench/dtc_memory.sp``).
   * - L3
     - The ten-cycle transistor run finds no operating point at slow and fast, even with the ring stopped and the logic static.
     - high
     - Closed-loop decks start from ramped supplies and enables with ``uic``, and every divider starts counting by itself.
     - Lock rows at slow and fast, and ``bench/fbdiv_start.sp`` from a supply ramp with ``uic``.
   * - L4
     - The ten-cycle run is released while the DTC delay still drifts by 140 to 160 ps, its preset vctrl is 0.7 % off frequency, and its count check allows half a VCO period.
     - medium
     - Release after the DTC has settled, preset vctrl from the run's own free-running core, and a per-period check within 0.1 VCO period at two channels.
     - Loop bench (drift before the logic starts, preset from a free-running core, per-period count check at 7 + 31/32 and 7 + 1/2).
   * - L5
     - A 20-cycle lock window holds no N = 7 edge of the 32-cycle pattern at 7 + 31/32.
     - medium
     - Lock figures over whole modulator periods, at least 64 reference cycles.
     - Rows lock_every_corner and lock_frequency.
   * - L6
     - Preset taps 75 mV apart between 0.43 and 0.71 V leave a 0.19 V step when a vctrl held at 0.9 V is tied at slow, about 5 µs of relock.
     - medium
     - A 4-bit ladder whose taps at k/16 of vdd span the whole compliance window.
     - Relock figure of the model bench after outages up to 100 ms at every corner, and the pump preset bench (``bench/cp_pre.sp``).
   * - L7
     - The constant-gm core sits at 0.80 V at slow and leaves its PMOS mirror 0.34 V, in or near triode, so I·R is 16 % low.
     - low
     - Give the mirror headroom.
     - Bias I·R at every corner and crossing (``bench/vcobias_dc.sp``). Not met at slow and slow_cold (``signoff/pending``).
   * - L8
     - The duty bench is driven by ideal pulses, not by the ring's output stage, and ckvco and ckvcob are loaded unequally.
     - low
     - Drive the output divider bench from the ring and its bias, and load both ring outputs equally.
     - Output divider bench with mismatch (rows duty_min and duty_max).

5. Findings on the changed plan
===============================

The plan was read once more after its logic and verification sections took the fixes above, working cases by hand. Each finding was recomputed and the plan carries its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - Q1
     - Training K on N_int + ½ moves the oscillator up to 50 MHz off the channel (750 MHz for 7 + 31/32) while lock is already declared. With an unreachable gain it stays there, and the move back happens in track with the pulses capped, which takes 3.1 µs of slewing with cycle slips.
     - high
     - Train on the channel where min(F, 1 − F) ≥ 1/8, else at N_int + 1/8 or N_int + 7/8, whichever is nearer (at most 12.5 MHz away). The lock port and status wait for the programmed channel, and the move to it is an acquire with the cap off.
     - Logic-bench cases q1_lock_low_in_training_* at 7 + 31/32, 7 + 1/64, 7 + 1/1024 and 6.4, and row cold_start.
   * - Q2
     - At F = ½ the residue alternates faster than the loop responds, so a balanced sign-sign pair moves K only when the pattern exceeds the bbpd offset. K stalls 1.3 to 2.2 LSB off at 12 to 15 ps of offset, an 18.5 ps rms sawtooth at 7 + 1/1024 after scaling.
     - high
     - A zero-mean pseudo-random code dither of at least ±1 LSB while K trains.
     - Logic-bench cases q2_offset_* (noiseless, bbpd offsets of ±15 ps at both LSB limits, K within 1 LSB).
   * - Q3
     - The CPU figures of the verification plan add up to 194 CPU-minutes and the measured costs to at least 223, against the 150 stated.
     - high
     - The budget is kept from measured figures, the runs of a bench go side by side, and each bench's CPU is printed.
     - CI wall time and the CPU of every bench in the README.
   * - Q4
     - A fixed 128-cycle lock window restarted at sync makes relock 5.22 µs after any wide in the first window, and a residue held through hold offsets the first edge after sync by up to one prescaled period.
     - high
     - Lock after 128 consecutive clean cycles, restarted at any wide. Sync clears the accumulator and the code. The hold tie leaves the frequency within 5 % of the channel.
     - Relock figure of the model bench after outages from 1 µs to 100 ms at every corner, and logic-bench case q4_wide_after_return.
   * - Q5
     - A rule that lms_fail cannot set while LMS is gated cancels the scaled-K check on the gated channel 7 + 1/1024, so a 146 ps sawtooth is not flagged.
     - medium
     - The scaled-K check runs once at scaling whatever the gate, and the gate suspends only the 256-update dwell rule.
     - Logic-bench cases q5_scaled_flag_7_1_1024 and q5_clear_flag_8_0.

6. Findings on the calibrated loop
==================================

The calibrated loop (control logic, model and transistor runs at tt, slow and fast) was read by four readers side by side: the model and its figures, the analog netlists and benches, the control logic, and the verification with its CPU budget. Each finding below was traced in the files or in a run of the landed design, and S7, S9, S10 and S11 were reproduced in runs of their own. The following table gives each finding, its severity, the fix, and the test or run that covers it. Every finding of this table now has a fix in the design. The datasheet that S3 names is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - The pump benches biased the pump from an ideal 10 µA, while the core mirrors vcobias. At code 4 the in-loop current was 18.4 µA at slow and 28.1 µA at fast against the 22.1 and 23.3 µA that the model used, so every loop figure carried a −17 to +21 % gain error.
     - high
     - Every pump bench (``cp_dc``, ``cp_tran``, ``cp_tran_codes``, ``cp``, ``cp_pre``, ``cp_power``) takes ibias from a vcobias of its own, as the DTC bench does, so the model takes I_cp, its mismatch and its lock point from the bias that the core has. The code-4 current is now 22.9, 22.2 and 24.4 µA at tt, slow and fast.
     - Model rows loop_bandwidth_min, loop_bandwidth_max, phase_margin, random_jitter, cold_start and relock at every corner, from the corrected pump figures.
   * - S2
     - Jitter is computed at 7 + 31/32 in one band, with the pump code counted at 1.2 V rather than at the corner's supply. Over channels and bands it reaches 11.3 ps at slow and 11.8 ps at fast.
     - medium
     - The random jitter is the worst over the loop model's channel grid and every band that reaches each channel, with the icp code counted at the corner's own supply. The model bench prints the worst channel and band beside it.
     - ``model.jitter_ps`` with ``jitter_worst_channel`` and ``jitter_worst_band`` (model bench), and ``tests/test_noise.py``.
   * - S3
     - The fractional spur stacks an assumed 1 LSB gain error on four times the largest endpoint INL. With per-code INL and the converged gain it is near −32 dBc at slow, still about 7 ps rms of deterministic jitter near integer channels, which is reported nowhere.
     - medium
     - The spur now takes the first harmonic of the gain error and the INL over one ramp of the residue, with the INL per code from the DTC bench less its best line over the codes in use, and the signed gain error of each of the time loop's cold-start cases. The same error, through the closed loop, is printed as deterministic jitter beside the random jitter, worst over the channels and bands in use.
     - ``model.frac_spur_dbc`` and ``deterministic_jitter_ps`` (model bench), the README's jitter table, and ``tests/test_spurs.py``. The datasheet is not built yet.
   * - S4
     - The LMS residual is a constant 1 LSB spread as white noise, while the spur code assumes 1/16 LSB for the same state.
     - low
     - The LMS term is gone from the random jitter. The gain error that the time loop's cold-start cases end with is a periodic error at the fractional frequency, counted in the fractional spur and the deterministic jitter.
     - ``deterministic_jitter_ps`` and ``model.frac_spur_dbc`` (model bench), ``tests/test_spurs.py`` and ``tests/test_noise.py``.
   * - S5
     - The time loop's DTC INL is an assumed half sine although the bench prints INL per code, the ladder resistance is one constant, and the bbpd is noiseless.
     - low
     - The time loop takes the DTC bench's INL at its 20 codes, linear between them, and the ladder resistance that ``bench/cp_pre.sp`` measures, and fails without either. No bench measures the bbpd's noise, so 1 ps rms is assumed in the collection and used by default.
     - Model rows cold_start and relock, the logic bench on ``tests/cases/logic_params_tt.json`` (made by ``make params``), ``tests/test_timeloop.py`` and ``tests/test_params.py``.
   * - S6
     - The vcobias I·R was 16 % low at slow with the PMOS mirror out of saturation and the NMOS mirror in deep triode, while the comments gave moderate inversion as the sizing reason.
     - medium
     - ibias comes from a reference loop of its own (the Vgs of a long NMOS across an rppd), with every device at least 0.12 V above saturation at 1.14 V, and the comments give the regions that the operating points show. I·R is within −3.5 to +5.9 % of tt at the five corners. The constant-gm core still sets the ring floor and is unchanged.
     - ``bench/vcobias_dc.sp`` at tt, slow, fast, slow_cold and fast_hot_low (ibias_ir_mv, saturation margins), and the oscillator bench at tt, slow and fast.
   * - S7
     - Every transistor run ramped the supply under preset nodes. The precharge bypass of vcobias conducted during the ramp and left the floor gate 25 mV low behind its 5 µs filter, so the ring ran 4.5 % slow for the whole run. This was the listed core offset.
     - high
     - Every transistor run starts at full supply, and every preset node (bias, DTC, pump, PFD held in reset) is held at its DC value through a 1 Ω switch for the first 2 ns. The loop bench prints the free-running core against the oscillator bench and the drift of every preset slow node at the release.
     - Figure free_offset_pct of the loop bench at every corner, bounded within ±0.5 % by a goal of the configuration. The goals check cannot read that figure, so it stands in ``signoff/pending`` with its values.
   * - S8
     - No wire loads between blocks at the core level, although block comments size their drivers for them.
     - low
     - Route capacitors in a wire-load section of ``spice/fulcrum_core.spice`` (ckvco, ckvcob, ckp, reload, fbdtc, ref, the UP and DN pairs, ibias, ckodiv, ckdiv), the same on ck, ckb and the divided clock of the odiv bench, and 20 fF of route in the oscillator bench's loads.
     - Loop bench and odiv bench at every corner.
   * - S9
     - Clearing lms_enable in acquire sends the sequencer to track on the training channel, and the ring sat 1.57 % off the channel with lock high.
     - medium
     - Any move from acquire to track loads the programmed channel and restarts the lock run.
     - Logic-bench case ``s9_lms_cleared_in_acquire_7_1_64``. On the unmended RTL lock was high with the ring 1.573 % off the channel.
   * - S10
     - power_down stops the ring before the settings word crosses to ckdiv, so lock, oe and pump_enable stayed high 2 µs after the write.
     - medium
     - bias_enable falls only once the ckdiv side holds power_down in reset, and lock and oe are gated by the written bit.
     - Logic-bench case ``s10_power_down_in_track``. On the unmended RTL lock, oe and pump_enable never fell after the write.
   * - S11
     - Two channel writes between handshake launches flip the channel toggle twice, so the new channel is never seen while the registers read it back.
     - medium
     - Restart, start and channel writes set a pending flag, and each toggle flips once per launch.
     - Logic-bench cases ``s11_back_to_back_channel_writes``, ``s11_back_to_back_restarts`` and ``s11_back_to_back_starts``. On the unmended RTL there was no channel change (ring 6.25 % off), no restart and no start.
   * - S12
     - The relock figure passes when a case misses its held-vctrl step or its ref_lost, codes are not checked frozen in hold, several sequences are not exercised, and a stale lms_fail skips recalibration.
     - medium
     - An unmet cold-start or relock case counts as its run's length, and a figure within the limit from an unmet case stops the bench. Training ends early only on a dwell failure of its own.
     - ``tests/test_figure_rule.py``; hold-freeze checks in the ``dr9_relock_*`` cases, ``s12_stop_in_kvco_*``, ``s12_stop_in_calibrate_*`` and ``s12_hold_request_in_track`` (these passed on the unmended RTL too, as they add sequences); ``s12_stale_lms_fail_recalibrates``, which on the unmended RTL calibrated for 0.34 µs and left K at 72.70 for 81.74.
   * - S13
     - signoff starts bench points in the order of the locked rows, so the loop bench started 13.5 minutes into CI, while the configuration's comment said otherwise.
     - medium
     - Loop rows first in the locked limits, and the comment in ``signoff/fulcrum.toml`` corrected.
     - CI wall time in the README.
   * - S14
     - Each ten-cycle run simulated 385 of its 615 ns before the release, and its stop could fall before the eleventh reference edge.
     - high
     - One channel, 7 + 23/32, whose code moves by a quarter of K or more every cycle, reaches above three quarters of K and takes counts 7 and 8. The harness loads the configuration words and the ckdiv side of the settings directly, the PFD is released two reference periods after the track entry, and the run stops 2 ns after the eleventh reference edge.
     - Loop bench CPU in the README, row lock_transistor_cycles.
   * - S15
     - The loop bench repeated the oscillator and DTC benches and the whole noise stage, and the model bench serialised its stages behind the noise job.
     - medium
     - The loop bench runs no noise deck. The model bench runs each noise deck as a job of its own beside the block decks, with three slots, and each relock outage in a process of its own. The stage cache that first served this fix was removed again under S17.
     - CPU of each bench in the README.
   * - S16
     - The ten-cycle result gated CI only through the script's exit status.
     - low
     - Row lock_transistor_cycles on ``loop.transistor_errors`` in the locked limits, printed by the loop bench.
     - That row at tt, slow and fast.

7. Findings on the loop on honest conditions
============================================

The landed loop was read again with its netlists, decks, model, logic and CI runs. S18 and S19 were reproduced in transient and DC runs of the DTC with its analog servo, S20 in a time-loop run with the code-4 lock point scaled to the code in use, and S23 in two clean-clone CI runs, one beside other work and one alone. S24 to S28 were found by reading the changed plan and by arithmetic. The following table gives each finding, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S17
     - The loop and model benches shared block-deck results through a stage cache, so one bench waited on and copied the other's runs.
     - high
     - The stage cache is removed. Each bench writes and runs the decks that it reads in its own run folder, which a development run empties first, and nothing is kept between benches or runs. The loop bench runs its oscillator, DTC and bias stages and the block decks of the model's step run, and no noise deck.
     - CPU and wall time of each bench in the README, from the clean-clone sign-off run.
   * - S18
     - With the reference stopped, the analog servo's held sample leaked away. After a long hold the DTC gain was about 2.5 times too high and the top codes did not fire.
     - high
     - The servo's state is the digital code trim, the number of sink fingers in the ramp and in a replica ramp. The logic trains it in reset and freezes it in every other state, so no analog node holds the DTC's gain.
     - ``bench/dtc_recovery.sp`` at tt, slow and fast (code-127 delay after a DC start at the trained trim against its value before), the model's relock row with trim frozen, and the logic-bench case ``trim_frozen_through_hold_and_restart``.
   * - S19
     - A reference that stopped high left the servo tracking, and code 127 jumped by 368 ps at the return.
     - medium-high
     - The replica runs from one rising edge of ref to the next and the late flop samples it at a rising edge, so the duty and the level at which ref stops do not enter.
     - ``bench/dtc_recovery.sp`` with ref paused high and low for 300 ns at tt, slow and fast: code-127 delay in the first period after the return within 2 ps of its value before.
   * - S20
     - The time loop applied the pump's code-4 lock point to every icp code, while the sequencer picks codes 1 to 3 at fast.
     - high
     - ``bench/cp_tran.sp`` measures the lock point at every icp code at vctrl 0.3, 0.6 and 0.9 V, and the time loop takes the table of the code in use.
     - Model rows cold_start and relock at every corner, and the cold start at fast over the six cold-start channels at 0.9 and 1.1 times the LSB (``doc/design_notes.rst``, section 10).
   * - S21
     - The README said that LMS acts in the ten-cycle run, which is too short for a track update.
     - medium
     - The README says that K keeps its preset value through that run. The logic bench prints the share of track time with the update gate open at each corner's parameters, and a gate that stays shut stands in ``signoff/pending``.
     - ``track_gate_open_pct_<corner>`` of the logic bench.
   * - S22
     - The time loop imported the cocotb harness, and the harness imported the logic bench, which imported both back.
     - low
     - The figure commands and their parts moved to ``bench/logic/figures.py``. The model package imports nothing from ``bench/``, and the time loop nothing from the harness.
     - ``tests/test_imports.py``, which reads every import of ``fulcrum/`` and ``bench/logic/`` and fails on such an import or on any circle.
   * - S23
     - A clean-clone CI run failed after 73 minutes beside about 1,000 CPU-s of other work, because the niced model bench waited on cache entries of the loop bench and passed its time limit.
     - medium
     - No bench waits on another and none is niced. Each bench keeps at most three of its own jobs in flight, and each bench's time limit is at least twice its measured wall time.
     - Clean-clone ``.ci/run`` with each bench's CPU and wall time in the README.
   * - S24
     - A servo that judges the reference's absence from its own ramp cannot tell a missing reference from a ramp that runs too fast, and locks itself out.
     - high
     - Digital trim (S18). The DTC judges no absence. The logic's reference monitor starts and restarts the search, and a search whose check windows fail is repeated, at most three times, before trim_fail is set.
     - ``bench/dtc.sp`` (trained code, range and LSB at tt, slow and fast), ``tests/test_trim_train.py``, and the logic-bench cases ``trim_waits_for_reference`` and ``trim_reference_*_in_training``.
   * - S25
     - An analog held node cannot hold 2 ps over 100 ms, and the time loop's DTC always returned an edge, so a DTC with a wrong gain could not slip in the model.
     - high
     - Digital trim (S18). The time loop drops an edge whose delay passes the reload's high time of 3 ckp periods, as the counter does.
     - Model relock over outages of 1 µs to 100 ms with trim frozen, ``tests/test_timeloop.py::test_doubled_gain_does_not_lock`` and the logic-bench case ``dtc_gain_doubled_no_lock``.
   * - S26
     - At fast's low pump codes the lock point and the bbpd's hysteresis could leave LMS a dead zone of 1.1 to 1.8 LSB with the ±1 LSB training dither.
     - high
     - With the measured lock point per code, the existing dither converges at fast. Wider dithers of 0 to 4 and 0 to 7 LSB spread the trained K by more than 1 LSB within the 400-cycle training, so the dither is unchanged, and the small margin stands in ``signoff/pending``.
     - Model cold start at fast over the six cold-start channels at 0.9 and 1.1 times the LSB, at the fixed seed and three others.
   * - S27
     - Without the cache, the planted R1 fault would rerun the whole model bench at every corner.
     - high
     - Bandwidth and phase margin moved to the bench ``dynamics`` (oscillator, pump and filter decks and the model's loop gain), so the R1 fault reruns only that bench. The output-divider deck holds each divisor only for its load and one period.
     - Rows loop_bandwidth_min, loop_bandwidth_max and phase_margin on ``dynamics.*``, the fault ``lf_r1_length``, and the CPU sum in the README.
   * - S28
     - The relock figure treated the DTC's recovery as one curve of gain against time and ignored the servo's state.
     - medium
     - Digital trim (S18). Trim frozen in hold leaves no servo recovery to model.
     - The relock row of S25.
