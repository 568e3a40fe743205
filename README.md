# fulcrum-strobe

fulcrum-strobe is a fractional-N ring-oscillator clock generator in IHP SG13G2 that forwards the clock of a die-to-die link. From a 50 MHz reference it locks a three-stage ring at 640 to 800 MHz, with a first-order delta-sigma fraction whose quantization error is cancelled by a constant-slope DTC with a digitally trained trim, and forwards the oscillator divided by M = 2 to 7.

```
          +-----+ up/dn +------+ vctrl +---------+ vring +--------+ ckvco
 ref ---->| PFD |------>|  CP  |--+--->| vcobias |------>|  ring  |----+-----------------+
 (50 MHz) +-----+       +------+  |    +---------+       | 4b band|    |                 |
            ^  ^                  LF (R1 C1 C2)          +--------+    v                 v
            |                                                    +------+ ckp    +--------+ ckodiv +-------+
            |  +--- fbdtc ---+<--[ DTC 7b ]<--- reload ---[ fbdiv ]<-| div2 |        |  odiv  |------->| ckbuf |--> ckfwd
            |                |       ^ code             4b down ^    +------+        | M 2..7 |        +-------+
            +--[ bbpd ]<-----+       |                  counter | n                  +--------+
                                     +--- logic (modulator and DTC code path) ------+
```

## Results

The corners are those of the limits file: tt (1.20 V, 25 °C), slow (ss, 1.14 V, 125 °C, wcs passives) and fast (ff, 1.26 V, −40 °C, bcs passives). Every block is the schematic with junction areas and estimated wire loads, including route capacitors between the blocks at the core level. Nothing is drawn or extracted yet. A clean-clone `.ci/run` of commit e8624dc was started on an idle 8-core machine, and its sign-off run had not ended when this page was written, 56 minutes after its start, so the figures of the rows that it had reached are given here and the others come from earlier runs. So each figure below names its own run. Runs named "branch" were made on the separate lines of work before they were joined, and the run column says which part of the final design each one lacked.

Model figures come from the phase-domain model fed by block benches of the same corner. The cold-start and relock figures come from its event-driven time loop running the control RTL in Icarus through cocotb. Jitter and phase noise are estimates from `.noise`, the ring's impulse sensitivity (charge kicks in one transient) and DTC quantization, not from a noisy transient. The lock figures come from the settling run (behavioural oscillator and dividers fitted to the oscillator bench at that corner, PFD, pump, filter, DTC, sampling flip-flop and bias on transistors, the modulator and code path of the logic with a fixed K through d_cosim), measured over the last whole modulator periods, at least 64 reference cycles. The ten-cycle run has every block on transistors and the whole control logic in Icarus through d_cosim, started in track by its harness at 7 + 23/32 with trim held at the corner's trained code.

The following table gives every specification row that has a bench.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| band union, low end (MHz) | ≤ 640 | 442.0 | 310.1 | 570.0 | oscillator bench, clean-clone run of 7ef72d0 (ring, bias and deck unchanged since) |
| band union, high end (MHz) | ≥ 800 | 1204.6 | 893.9 | 1489.2 | the same |
| smallest band overlap (%) | ≥ 10 | 80.5 | 75.9 | 85.9 | the same |
| duty, M = 2 to 7, 10 mismatch samples (%) | 48 to 52 | 49.11 to 50.55 (7 of 10 samples) | not reached | not reached | output divider bench driven by the ring, run of e8624dc |
| lowest closed-loop bandwidth (MHz) | ≥ 0.8 | 1.172 | 1.286 | 1.046 | dynamics bench, run of e8624dc |
| highest closed-loop bandwidth (MHz) | ≤ 3.2 | 1.986 | 2.197 | 1.673 | dynamics bench, run of e8624dc |
| lowest phase margin (°) | ≥ 50 | 67.6 | 66.7 | 64.6 | dynamics bench, run of e8624dc |
| random jitter, 10 kHz to 25 MHz, worst channel and band (ps rms) | ≤ 15 (stretch 12), slow | 10.52 | 11.46 | 11.45 | model bench estimate, run of e8624dc |
| reference spur (dBc) | ≤ −30 | −65.3 | −67.0 | −53.4 | model bench, run of e8624dc |
| fractional spur near an integer channel (dBc) | ≤ −35, stretch | −30.3 | −36.4 | −31.1 | model bench estimate, run of e8624dc; tt and fast not met |
| cold start with LMS converged (µs) | ≤ 40 | 35.08 | 34.92 | 34.82 | model bench, run of e8624dc |
| relock after outages of 1 µs to 100 ms (µs) | ≤ 5 | 4.34 | 3.60 | 3.96 | model bench, run of e8624dc |
| phase error at the PFD (ps) | ≤ 100 | 55.7 | not reached | not reached | tt from `make loop CORNER=tt` on commit ec99720 (the same decks and blocks as e8624dc) where the run of e8624dc had not ended; settling run at 7 + 31/32 or ten-cycle run |
| mean frequency error (ppm) | ≤ 100 | 15.5 | not reached | not reached | tt from `make loop CORNER=tt` on commit ec99720 (the same decks and blocks as e8624dc) where the run of e8624dc had not ended; settling run at 7 + 31/32 or ten-cycle run |
| model against settling run on a 0.5 ns phase step (%) | ≤ 20 | 2.11 | not reached | not reached | tt from `make loop CORNER=tt` on commit ec99720 (the same decks and blocks as e8624dc) where the run of e8624dc had not ended; settling run at 7 + 31/32 or ten-cycle run |
| ten cycles on transistors at 7 + 23/32: periods off their count and codes, plus a wrong sign | 0 | 0 | not reached | not reached | tt from `make loop CORNER=tt` on commit ec99720 (the same decks and blocks as e8624dc) where the run of e8624dc had not ended; settling run at 7 + 31/32 or ten-cycle run |
| logic bench failures (cases, none listed as a miss) | 0 | 0 of 105 | | | logic bench on commit b543ee2 (logic and parameter files equal to e8624dc), `make logic-bench` |
| unknown outputs after reset | 0 | 0 | | | Icarus reset test, the same run |

The DTC holds its gain in a 5-bit digital trim, the number of sink fingers in its ramp and in a replica ramp, and no analog node keeps its state. The logic trains trim by a binary search on the DTC's late flag in reset and freezes it in every other state. `bench/dtc.sp` trained trim to 17, 22 and 11 at tt, slow and fast, for a range of 3.977, 3.871 and 4.063 ns and an INL of 0.35, 0.29 and 0.38 LSB (schematic, branch runs of the final netlist at tt and of the netlist before the replica's own mirror at slow and fast). With trim frozen at the corner's code, K at the channels 6.4 and 8 + 0 stays within 71.9 to 107.0 at both ends of −40 to 125 °C, so trim does not follow drift in track. After 300 ns pauses of the reference, high or low, code 127 moved by at most 0.44 ps in the first period at any corner (`bench/dtc_recovery.sp` on commit ec99720, whose DTC and deck equal those of e8624dc, run by `tclsh scripts/run_deck.tcl` as `make bench` does, not part of the sign-off run). A start from the DC state reads it 6.06, 7.87 and 5.27 ps long in the first period, against 2 ps, and the memory spread reads 3.14 ps at tt. Both stand in `signoff/pending`.

The ten-cycle run lasts about 20 reference cycles, while a track update of LMS needs a window of 64 moving edges with 16 to 48 late decisions, so K keeps its preset value for the whole run. On the logic bench's parameter files the track update gate is open for 0.0 % of track time at tt, slow and fast at 7 + 31/32, because the pump's lock point holds the feedback edges on one side of the bbpd's decision point, and K keeps its trained value while the loop tracks. This stands in `signoff/pending`.

The time loop takes the pump's lock point at the icp code in use from `bench/cp_tran.sp`, which measures all eight codes at vctrl 0.3, 0.6 and 0.9 V. At fast it reads −13.8 to −69.8 ps. The existing training dither of 0 to 2 LSB converges there, while wider dithers spread the trained K by more than 1 LSB within the 400-cycle training (`doc/design_notes.rst`, section 10). The time loop drops a feedback edge whose delay passes the reload's high time, as the counter does, so a DTC whose gain is wrong slips in the model. It assumes 1 ps rms of bbpd noise, because no bench measures it.

Every transistor run starts at full supply with every preset node (bias, DTC, pump, PFD in reset) held at its DC value for the first 2 ns. The loop bench judges the free-running core against the oscillator bench at the same band and vctrl itself and prints whether it is within 0.5 %. In the run of e8624dc it read +0.62 %, +1.32 % and +0.30 % at tt, slow and fast, so tt and slow miss the bound, which stands in `signoff/pending`. About 0.4 % of that is the oscillator bench's table, which times each level 1.5 ns after its vctrl step while the ring still creeps for hundreds of nanoseconds, and the rest is not explained. The planted fault `tests/faults/lf_r1_length.patch` (R1 drawn ten times short) gave 0.63 to 0.81 MHz and 10.0° in the dynamics bench at tt on a copy (branch run), so phase_margin catches it, and `tests/faults/code_misaligned.patch` (the DTC code one modulator cycle out of step) is caught by the logic bench. Neither fault phase had run in the clean-clone run when this was written. Open items and unmet figures stand in `signoff/pending`.

## CI time

No bench shares results with another and nothing keeps a cache. Each command bench runs the block decks that it reads in its own run folder, no bench is niced, and each keeps at most three of its own simulators in flight. Bandwidth and phase margin have a bench of their own, `dynamics` (oscillator, pump and filter decks and the model's loop gain), so the fault on R1 reruns only that bench. The following table gives the CPU and wall time of each bench that has them, with its run. CPU is the user and system time of the simulators and the model's Python that a command bench times itself. signoff records no CPU for the deck benches osc and odiv.

| bench | run | CPU per corner (tt, slow, fast) or sample (s) | wall per corner or sample (s) |
|---|---|---|---|
| dynamics | run of e8624dc | 351, 339, 382 | 607, 564, 727 |
| model | run of e8624dc | 3346, 3288, 3372 | 3313, 3296, 3318 |
| loop, stages before the settling and ten-cycle runs | run of e8624dc | 2807, 2709, 2898 | not ended when written |
| loop, whole bench at tt | `make loop CORNER=tt` on ec99720, beside other work | 6,049 (settling run 2,025, ten-cycle run 1,872, step-run stages 1,466) | 2,391 |
| odiv, per mismatch sample | run of e8624dc | no CPU record | 712 (mean of 7 samples at tt, from the run folders' file times) |
| logic, no corners | `make logic-bench` on b543ee2 | 1,628 (105 cases, the reset test and the track-gate share) | 264 |

The sum of the benches of a sign-off run with its faults is estimated at about 40,000 CPU-s on this loaded machine from these figures, against the 18,000 s budget before the layout, and the clean-clone run that was started on an idle 8-core machine had not finished its rows after 56 minutes. Both the 45-minute bound and the CPU budget are therefore missed and stand in `signoff/pending`. Each bench's time limit in `signoff/fulcrum.toml` is at least twice its wall time at one corner on a loaded machine, with room for the full load of a sign-off run. On a 2-core machine, where CI's 120 minutes hold 14,400 CPU-s, the same run would not finish in time.

The lock transient of the settling run at tt (schematic blocks, behavioural oscillator) is in `doc/plots/loop_lock_tt.png`, and the ring's tuning curves at tt (oscillator bench, schematic) in `doc/plots/ring_tuning_tt.png`, both made by `make plots` from the loop bench of the sign-off run of commit 2024f65, before the DTC's trim. They were not remade. A whole 3 µs run with every block on transistors (`make loop-full`) took 65 to 220 ms of CPU a time point in trial pieces, so it needs several hours a corner, and it has not been run to its end.

`make` (the loop bench at tt) runs the same decks with the same options as the sign-off run's loop bench at tt, and the dynamics bench printed the same figures by both paths at tt. The loop bench's own figures at tt from the run of e8624dc were not out when this was written, so the comparison with `make loop CORNER=tt` (55.68 ps, 15.50 ppm, 2.11 %, no transistor error, on commit ec99720 with the same decks and blocks) was not made.

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the XSPICE code models and Icarus's `ivlng` library, Icarus Verilog, Yosys with `read_slang`, Tcl, GNU make, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff` is the project's sign-off tool: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. Every simulating target first runs `make setup`, which stops at once with a message that names a missing simulator, tool or kit, and then installs the Python packages of `requirements.txt`.

| command | what it does |
|---|---|
| `make` | closed loop at typical (`make loop CORNER=slow` for another corner), figures on stdout |
| `make check` | the test command: builds the logic, runs pytest beside `signoff run` on every configuration in `signoff/`, prints the pending list and then pytest's log; either failing fails it |
| `make setup` | checks the tools and the kit, installs `requirements.txt` |
| `make dynamics CORNER=tt` | bandwidth and phase margin at one corner |
| `make model CORNER=tt` | the phase-domain model and its block benches at one corner |
| `make loop-full CORNER=tt` | 3 µs closed loop with every block on transistors (several hours of CPU) |
| `make behav` | behavioural closed loop around the same logic (development deck) |
| `make bench DECK=bench/NAME.sp CORNER=tt` | one bench deck at one corner, for example `bench/dtc_recovery.sp` |
| `make params CORNER=tt` | the logic bench's parameter file, `tests/cases/logic_params_tt.json`, from the block stages at that corner |
| `make logic-bench` | the logic bench, its reset test and the track-gate share at each corner |
| `make lock` | refreshes the copies of the locked files from `../shared/lock` |

`.ci/run` installs what CI needs and runs `make check`.

## Layout

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per leaf block, and `fulcrum_core.spice`, the analog top level |
| `bench/` | bench decks, the closed-loop templates, behavioural development models |
| `rtl/` | SystemVerilog logic and its Icarus build |
| `fulcrum/` | Python measurements and plots |
| `scripts/` | Tcl runners for decks and the closed loop |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest tests and their inputs (`tests/cases/`) |
| `doc/` | design review record, design notes and plots |
