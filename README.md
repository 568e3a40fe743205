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

The corners are those of the limits file: tt (1.20 V, 25 °C), slow (ss, 1.14 V, 125 °C, wcs passives) and fast (ff, 1.26 V, −40 °C, bcs passives). Every block is the schematic with junction areas and estimated wire loads, including route capacitors between the blocks at the core level. Nothing is drawn or extracted yet. Every figure below comes from the clean-clone `.ci/run` of commit f67ff5e on an idle 8-core machine with an empty HOME, which ended SIGNOFF OPEN, with every failing item in `signoff/pending`, and with all 497 pytest tests passed, after 6,559 s. Later commits change only this page, the plots, the reasons in the pending list, the time limits of the loop and model benches, and the text of the tt supply on the development path, which signoff does not use.

Model figures come from the phase-domain model fed by block benches of the same corner. The cold-start and relock figures come from its event-driven time loop running the control RTL in Icarus through cocotb. Jitter and phase noise are estimates from `.noise`, the ring's impulse sensitivity (charge kicks in one transient) and DTC quantization, not from a noisy transient. The lock figures come from the settling run (behavioural oscillator and dividers fitted to the oscillator bench at that corner, PFD, pump, filter, DTC, sampling flip-flop and bias on transistors, the modulator and code path of the logic with a fixed K through d_cosim), measured over the last whole modulator periods, at least 64 reference cycles. The ten-cycle run has every block on transistors and the whole control logic in Icarus through d_cosim, started in track by its harness at 7 + 23/32 with trim held at the corner's trained code.

The following table gives every specification row that has a bench.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| band union, low end (MHz) | ≤ 640 | 442.0 | 310.1 | 570.0 | oscillator bench, run of f67ff5e |
| band union, high end (MHz) | ≥ 800 | 1204.6 | 893.9 | 1489.2 | oscillator bench, run of f67ff5e |
| smallest band overlap (%) | ≥ 10 | 80.5 | 75.9 | 85.9 | oscillator bench, run of f67ff5e |
| duty, M = 2 to 7, 10 mismatch samples (%) | 48 to 52 | 49.11 to 50.55 (10 samples) | 48.98 to 50.69 (10 samples) | 49.43 to 50.60 (10 samples) | output divider bench driven by the ring, run of f67ff5e |
| lowest closed-loop bandwidth (MHz) | ≥ 0.8 | 1.172 | 1.286 | 1.046 | dynamics bench, run of f67ff5e |
| highest closed-loop bandwidth (MHz) | ≤ 3.2 | 1.986 | 2.196 | 1.673 | dynamics bench, run of f67ff5e |
| lowest phase margin (°) | ≥ 50 | 67.6 | 66.7 | 64.6 | dynamics bench, run of f67ff5e |
| random jitter, 10 kHz to 25 MHz, worst channel and band (ps rms) | ≤ 15 (stretch 12), slow | 10.52 | 11.46 | 11.45 | model bench estimate, run of f67ff5e |
| reference spur (dBc) | ≤ −30 | −65.3 | −67.0 | −53.4 | model bench, run of f67ff5e |
| fractional spur near an integer channel (dBc) | ≤ −35, stretch | −30.3 | −36.4 | −31.1 | model bench estimate, run of f67ff5e |
| cold start with LMS converged, from rst_n release to the later of the lock port's last rise and the first poll after which K stays within 1 LSB of T_ckp / LSB (µs) | ≤ 40 | 35.08 | 34.92 | 34.82 | model bench, run of f67ff5e |
| relock after outages of 1 µs to 100 ms (µs) | ≤ 5 | 4.34 | 3.60 | 3.96 | model bench, run of f67ff5e |
| phase error at the PFD (ps) | ≤ 100 | 46.0 | 41.4 | 43.2 | loop bench, settling run at 7 + 31/32, run of f67ff5e |
| mean frequency error (ppm) | ≤ 100 | 7.3 | 7.6 | 16.0 | loop bench, settling run at 7 + 31/32, run of f67ff5e |
| model against settling run on a 0.5 ns phase step (%) | ≤ 20 | 2.33 | 1.64 | 6.19 | loop bench, run of f67ff5e |
| ten cycles on transistors at 7 + 23/32: periods off their count and codes, plus a wrong sign | 0 | 0 | 0 | 0 | loop bench, ten-cycle run, run of f67ff5e |
| logic bench failures (cases, none listed as a miss) | 0 | 0 of 105 | |  | logic bench, run of f67ff5e |
| unknown outputs after reset | 0 | 0 | |  | Icarus reset test, run of f67ff5e |

The DTC holds its gain in a 5-bit digital trim, the number of sink fingers in its ramp and in a replica ramp, and no analog node keeps its state. The logic trains trim by a binary search on the DTC's late flag in reset and freezes it in every other state. `bench/dtc.sp` trained trim to 17, 22 and 11 at tt, slow and fast, for a range of 3.977, 3.871 and 4.063 ns and an INL of 0.35, 0.29 and 0.38 LSB (schematic, branch runs of the final netlist at tt and of the netlist before the replica's own mirror at slow and fast). With trim frozen at the corner's code, K at the channels 6.4 and 8 + 0 stays within 71.9 to 107.0 at both ends of −40 to 125 °C, so trim does not follow drift in track. After 300 ns pauses of the reference, high or low, code 127 moved by at most 0.44 ps in the first period at any corner (`bench/dtc_recovery.sp` on commit ec99720, whose DTC and deck equal those of f67ff5e, run by `tclsh scripts/run_deck.tcl` as `make bench` does, not part of the sign-off run). A start from the DC state reads it 6.06, 7.87 and 5.27 ps long in the first period, against 2 ps, and the memory spread reads 3.14 ps at tt. Both stand in `signoff/pending`.

The ten-cycle run lasts about 20 reference cycles, while a track update of LMS needs a window of 64 moving edges with 16 to 48 late decisions, so K keeps its preset value for the whole run. In the logic bench of the run of f67ff5e the track update gate was open for 0.0 % of track time at tt, slow and fast at 7 + 31/32, because the pump's lock point holds the feedback edges on one side of the bbpd's decision point, and K keeps its trained value while the loop tracks. This stands in `signoff/pending`.

The time loop takes the pump's lock point at the icp code in use from `bench/cp_tran.sp`, which measures all eight codes at vctrl 0.3, 0.6 and 0.9 V. At fast it reads −13.8 to −69.8 ps (schematic, the model bench's pump deck in the run of f67ff5e). The existing training dither of 0 to 2 LSB converges there, while wider dithers spread the trained K by more than 1 LSB within the 400-cycle training (`doc/design_notes.rst`, section 10). The time loop drops a feedback edge whose delay passes the reload's high time, as the counter does, so a DTC whose gain is wrong slips in the model. It assumes 1 ps rms of bbpd noise, because no bench measures it.

Every transistor run starts at full supply with every preset node (bias, DTC, pump, PFD in reset) held at its DC value for the first 2 ns. The settling run's logic leaves reset at 115 ns and its PFD is released near 192 ns, and the loop bench checks that the DTC's delay at code 0 moves by at most 3 ps a cycle before the logic starts (0.95, 2.15 and 1.24 ps at tt, slow and fast). The loop bench judges the free-running core against the oscillator bench at the same band and vctrl itself and prints whether it is within 0.5 %. In the run of f67ff5e it read +0.62 %, +1.32 % and +0.30 % at tt, slow and fast, so tt and slow miss the bound, which stands in `signoff/pending`. About 0.4 % of that is the oscillator bench's table, which times each level 1.5 ns after its vctrl step while the ring still creeps for hundreds of nanoseconds, and the rest is not explained.

The sign-off run's fault phase applies two planted faults to copies: `tests/faults/lf_r1_length.patch` (R1 drawn ten times short), caught by the dynamics bench's phase margin, and `tests/faults/code_misaligned.patch` (the DTC code one modulator cycle out of step), caught by the logic bench. In the run of f67ff5e both were caught: the copy with the short R1 read a lowest phase margin of 10.0° and a lowest bandwidth of 0.632 MHz at tt, and the copy with the misaligned code failed 101 cases of the logic bench. Open items and unmet figures stand in `signoff/pending`.

## CI time

No bench shares results with another and nothing keeps a cache. Each command bench runs the block decks that it reads in its own run folder, and no bench is niced. The model and dynamics benches keep at most three of their own simulators in flight, the loop bench up to five (its settling run, its free-running or ten-cycle run, and three block decks of its model stages), and the logic bench one Icarus run a core. Bandwidth and phase margin have a bench of their own, `dynamics` (oscillator, pump and filter decks and the model's loop gain), so the fault on R1 reruns only that bench. The following table gives the CPU and wall time of each bench in the run of f67ff5e. CPU is the user and system time of the simulators and the model's Python that a command bench times itself. signoff records no CPU for the deck benches osc and odiv, so for them the table gives the wall time of their decks from the run folders' file times.

| bench | CPU (s) tt, slow, fast | wall (s) tt, slow, fast |
|---|---|---|
| loop | 7,734, 7,066, 8,319 | 5,741, 5,181, 6,144 |
| model | 3,436, 3,357, 3,503 | 3,416, 3,334, 3,484 |
| dynamics | 347, 334, 376 | 597, 567, 746 |
| loop, settle | 2,536, 2,293, 2,667 | |
| loop, short | 2,376, 2,033, 2,721 | |
| loop, model stages | 1,876, 1,824, 1,892 | |
| loop, dtc | 375, 379, 376 | |
| loop, osc | 255, 245, 293 | |
| loop, free | 297, 243, 353 | |
| logic, no corners | 1,663 | 415 |
| odiv | no CPU record | 6,173, 3,668, 4,216 (sum of 10 samples) |
| osc | no CPU record | 445, 403, 476 |

The timed benches took 36,135 CPU-s in all, and the fault phase's copies 3,003 more (the logic bench 1,981, the dynamics bench 322 to 365 a corner), and the osc and odiv decks 15,381 s of wall time, against the 18,000 CPU-s budget before the layout. The whole `.ci/run` took 6,559 s (109.3 minutes) of wall time, against the 45-minute bound, at a load average of up to about 26, because signoff runs eight bench points at once and the command benches keep up to three, five or eight simulators of their own in flight, well above the core count. Both the bound and the budget are missed and stand in `signoff/pending`. Each bench's time limit in `signoff/fulcrum.toml` is at least twice its longest wall time at one corner or sample in this run: 210 minutes for the loop bench, which lies past CI's two hours, 120 for the model bench, 45 for an odiv sample and for the logic bench, and 30 for dynamics and osc. The limits of 115 and 90 minutes that the run itself had were less than twice the loop and model benches' wall times there. On a 2-core machine, where CI's 120 minutes hold 14,400 CPU-s, the same run would not finish in time.

The lock transient of the settling run at tt (schematic blocks, behavioural oscillator) is in `doc/plots/loop_lock_tt.png`, and the ring's tuning curves at tt (oscillator bench, schematic) in `doc/plots/ring_tuning_tt.png`, both made by `make plots` from the loop bench of the run of f67ff5e. The phase noise by source at slow (model bench estimate) is in `doc/plots/phase_noise_slow.png`, made by `make noise-plot` from the model bench of the same run. A whole 3 µs run with every block on transistors (`make loop-full`) took 65 to 220 ms of CPU a time point in trial pieces, so it needs several hours a corner, and it has not been run to its end.

`make` on a fresh clone with an empty HOME (commit cc8f562, the loop bench at tt by its development path) ran to its end in 2,553 s of wall time and 6,652 CPU-s on an otherwise idle machine, and printed every one of its 55 figures other than CPU and wall time exactly as the loop bench of the sign-off run of f67ff5e at tt printed them: 45.97 ps, 7.26 ppm, 2.33 % agreement and no transistor error. The two commits run the same loop decks under signoff. Before cc8f562 the development path wrote the tt supply as 1.20, and the same comparison on f67ff5e gave 46.95 ps, 11.19 ppm and 2.27 % (`doc/design_notes.rst`, section 9).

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
