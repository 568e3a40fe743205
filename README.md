# fulcrum-strobe

fulcrum-strobe is a fractional-N ring-oscillator clock generator in IHP SG13G2 that forwards the clock of a die-to-die link. From a 50 MHz reference it locks a three-stage ring at 640 to 800 MHz, with a first-order delta-sigma fraction whose quantization error is cancelled by a constant-slope DTC, and forwards the oscillator divided by M = 2 to 7.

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

The figures below come from the sign-off run that `.ci/run` made on a clean clone of commit 7ef72d0 (`signoff run signoff/fulcrum.toml`, ended SIGNOFF OPEN), at the limits file's corners: tt (1.20 V, 25 °C), slow (ss, 1.14 V, 125 °C, wcs passives) and fast (ff, 1.26 V, −40 °C, bcs passives). Every block is the schematic with junction areas and estimated wire loads, including route capacitors between the blocks at the core level; nothing is drawn or extracted yet. Model figures come from the phase-domain model fed by the block benches of the same run and corner, and the cold-start and relock figures from its event-driven time loop running the control RTL in Icarus through cocotb, with the DTC bench's INL per code. The pump benches take their bias from vcobias, as the core does. Jitter and phase noise are estimates from `.noise`, the ring's impulse sensitivity (charge kicks in one transient) and DTC quantization, not from a noisy transient. The lock figures come from the settling run (behavioural oscillator and dividers fitted to the oscillator bench at that corner, PFD, pump, filter, DTC, sampling flip-flop and bias on transistors, the modulator and code path of the logic with a fixed K through d_cosim), measured over the last whole modulator periods, at least 64 reference cycles. The ten-cycle run has every block on transistors and the whole control logic in Icarus through d_cosim, started in track by its harness at 7 + 23/32 with LMS acting.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| band union, low end (MHz) | ≤ 640 | 442.0 | 310.1 | 570.0 | oscillator bench, schematic |
| band union, high end (MHz) | ≥ 800 | 1204.6 | 893.9 | 1489.2 | oscillator bench, schematic |
| smallest band overlap (%) | ≥ 10 | 80.5 | 75.9 | 85.9 | oscillator bench, schematic |
| duty, M = 2 to 7, 10 mismatch samples (%) | 48 to 52 | 49.11 to 50.49 | 49.02 to 50.71 | 49.38 to 50.49 | output divider bench driven by the ring, schematic |
| lowest closed-loop bandwidth (MHz) | ≥ 0.8 | 1.172 | 1.286 | 1.046 | model bench |
| highest closed-loop bandwidth (MHz) | ≤ 3.2 | 1.986 | 2.197 | 1.673 | model bench |
| lowest phase margin (°) | ≥ 50 | 67.6 | 66.7 | 64.6 | model bench |
| random jitter, 10 kHz to 25 MHz, worst channel and band (ps rms) | ≤ 15 (stretch 12), slow | 9.75 | 10.26 | 11.14 | model bench, estimate |
| reference spur (dBc) | ≤ −30 | −65.6 | −66.1 | −54.1 | model bench |
| fractional spur near an integer channel (dBc) | ≤ −35, stretch | −37.1 | −35.9 | −31.4 | model bench, estimate; fast not met |
| cold start with LMS converged (µs) | ≤ 40 | 35.10 | 34.92 | 34.86 | model bench, time loop with the RTL |
| relock after outages of 1 µs to 100 ms (µs) | ≤ 5 | 4.28 | 3.58 | 3.98 | model bench, time loop with the RTL |
| phase error at the PFD (ps) | ≤ 100 | 47.6 | 41.0 | 36.4 | settling run at 7 + 31/32, logic started at 200 ns |
| mean frequency error (ppm) | ≤ 100 | 12.4 | 11.5 | 15.1 | settling run at 7 + 31/32, logic started at 200 ns |
| model against settling run on a 0.5 ns phase step (%) | ≤ 20 | 1.76 | 1.18 | 7.13 | loop bench, model and settling run |
| ten cycles on transistors at 7 + 23/32: periods off their count and codes, plus a wrong sign | 0 | 0 | 0 | 0 | every block on transistors, whole logic through d_cosim |
| logic bench failures (cases, none listed as a miss) | 0 | 0 of 96 | | | logic bench (cocotb around the time loop, `tests/cases/logic_params_tt.json`) |
| unknown outputs after reset | 0 | 0 | | | Icarus reset test |

In the ten-cycle runs, which run at reltol 2e-3 and chgtol 3e-14, the worst period was 0.059, 0.022 and 0.068 VCO periods off its count and codes at tt, slow and fast, the codes stepped by 23 LSB or more and reached 76 to 78 of K = 84 to 86, and vctrl moved −12.4, −21.3 and −9.7 mV for first errors of −696, −857 and −646 ps. The DTC's delay moved by at most 1.73, 1.50 and 1.05 ps a cycle before the settling run's logic started and 1.58, 0.80 and 1.23 ps before the ten-cycle run's track entry, against the check's 3 ps; at the default chgtol the last three were 0.56, 0.18 and 1.46 ps in the run of commit 147cf7e on the same decks, so the rise at tt and slow comes with the looser tolerance (`doc/design_notes.rst`, section 9). The DTC's nodes now start from a DC point in which a source stands in for the servo amplifier and sets the sink gate to the DTC bench's level, so the servo no longer takes 300 ns to settle (`doc/design_notes.rst`, section 9).

The following table gives the random jitter beside the deterministic jitter that the DTC's gain error and INL leave after LMS, each the worst over the channels and bands in use, from the model bench of the same sign-off run. The random figure is an estimate from `.noise` and the ring's impulse sensitivity. The deterministic figure applies the largest gain error of the time loop's cold-start cases to every channel, so it is a bound, and no specification row limits it.

| corner | random jitter (ps rms) | worst channel, band | at 7 + 31/32 (ps rms) | deterministic jitter (ps rms) | worst channel, band |
|---|---|---|---|---|---|
| tt | 9.75 | 7.2, band 10 | 9.04 | 5.13 | 6.995, band 10 |
| slow | 10.26 | 7.2, band 12 | 9.75 | 5.75 | 6.996, band 12 |
| fast | 11.14 | 8.0, band 8 | 9.54 | 9.89 | 6.995, band 4 |

At slow the worst random case splits into vcobias into vring 9.02 ps, ring 3.78 ps (thermal 2.34, flicker 2.97), DTC ramp 2.29 ps, R1 1.51 ps, pump 1.33 ps, DTC quantization 0.58 ps and the assumed −150 dBc/Hz reference floor 0.19 ps. The pump code is the one the sequencer picks at the corner's own supply. The time loop takes the DTC bench's INL per code and the preset ladder's resistance from `bench/cp_pre.sp`, and it assumes 1 ps rms of bbpd noise, because no bench measures it. In track, LMS updates only while the bbpd sees both sides of its decision point, and each K_vco tap settles 128 reference edges before its count (`doc/design_notes.rst`, sections 10 and 11). The fractional spur misses its stretch row at fast.

Every transistor run starts at full supply with every preset node (bias, DTC and its servo, pump, PFD in reset) held at its DC value for the first 2 ns. The free-running core at 7 + 23/32 ran +0.62 % from the oscillator bench at tt, +1.32 % at slow and +0.30 % at fast, at the same band and vctrl, so tt and slow miss its 0.5 %. About 0.4 % of that is the oscillator bench's table, which times each level 1.5 ns after its vctrl step while the ring still creeps for hundreds of nanoseconds, and the rest is not explained. The bound is a goal of the configuration, which the goals check cannot read (it sees only the figures of specification rows), so it stands in `signoff/pending` with a reason that starts with 'tool:'. The planted faults `tests/faults/lf_r1_length.patch` (R1 drawn ten times short, caught by phase_margin) and `tests/faults/code_misaligned.patch` (the DTC code one modulator cycle out of step, caught by the logic bench) were both caught. Open items and unmet figures stand in `signoff/pending`.

The loop and model benches run their block decks through a stage cache (`scripts/stage_cache.tcl`). A deck's run is kept by a key over its lines, the corner header and the subcircuits that it reaches, so each block deck runs once in a sign-off run, whichever bench asks first, and the fault case on R1 reruns only the decks that hold the filter. `make check` empties the cache first.

The CPU of each bench in that run follows. The benches ran side by side on 8 cores, so every figure carries the slowdown of a loaded machine. A stage that a bench took from the cache counts no CPU for it.

| bench | CPU per corner or sample (s) |
|---|---|
| osc | no CPU record (signoff runs the deck); the loop bench's oscillator stage, the same deck, took 123 (tt), 118 (slow) and 141 (fast) |
| odiv, per mismatch sample | no CPU record (signoff runs the deck, two samples side by side for most of the run); at tt without mismatch the deck took 128 s of CPU in a trial, and the last of the 30 samples ended 33.3 minutes into the rows |
| model (the block and noise decks that it ran first, model, cold start and relock) | 706 (tt), 697 (slow), 717 (fast), about 34.5 minutes of wall time each at low priority |
| loop: oscillator, DTC and bias stages | 295 (tt), 293 (slow), 307 (fast) |
| loop: model stages (the block decks that it ran first, the others from the cache) | 487 (tt), 461 (slow), 468 (fast) |
| loop: free-running core, 30 ns | 158 (tt), 124 (slow), 187 (fast) |
| loop: settling run, 2.87 µs | 1148 (tt), 1064 (slow), 1237 (fast) |
| loop: ten-cycle run, about 415 ns, reltol 2e-3, chgtol 3e-14 | 1242 (tt), 1045 (slow), 1502 (fast) |
| logic, no corners | 558 (155 s of wall time, niced, one Icarus process a core) |

That `.ci/run` took 39.6 minutes of wall time (2,373 s), within the 45-minute bound that holds until the DTC layout and the logic flow join: the install and the logic build took 9 s, pytest ran beside the sign-off run (396 passed in 95 s), the specification rows took 37.2 minutes and the two planted faults 2.2 minutes, side by side. The loop bench took 31.5, 31.4 and 34.9 minutes at tt, slow and fast, the model bench about 34.5 minutes at each corner. The bound now rests on the CPU of all the benches together rather than on one run: in the clean-clone run of commit 31084e8, the same benches with the output-divider deck at the default tolerances and pytest before the sign-off run, every core was busy until the rows ended, and CI took 48.0 minutes (2,660 s for the rows) while trial runs took about 1,300 s of CPU beside it (`doc/design_notes.rst`, section 9).

The lock transient of the settling run at tt (schematic blocks, behavioural oscillator) is in `doc/plots/loop_lock_tt.png`, and the ring's tuning curves at tt (oscillator bench, schematic) in `doc/plots/ring_tuning_tt.png`, both made by `make plots` from the loop bench of the sign-off run of commit 2024f65; they were not remade from the run of the table. A whole 3 µs run with every block on transistors (`make loop-full`) took 65 to 220 ms of CPU a time point in trial pieces, so it needs several hours a corner, and it has not been run to its end.

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the XSPICE code models and Icarus's `ivlng` library, Icarus Verilog, Yosys with `read_slang`, Tcl, GNU make, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff` is the project's sign-off tool: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | closed loop at typical (`make loop CORNER=slow` for another corner), figures on stdout |
| `make check` | the test command: builds the logic, runs pytest beside `signoff run` on every configuration in `signoff/`, prints the pending list and then pytest's log; either failing fails it |
| `make loop-full CORNER=tt` | 3 µs closed loop with every block on transistors (several hours of CPU) |
| `make behav` | behavioural closed loop around the same logic (development deck) |
| `make bench DECK=bench/NAME.sp CORNER=tt` | one bench deck at one corner |
| `make params CORNER=tt` | the logic bench's parameter file, `tests/cases/logic_params_tt.json`, from the block stages at that corner |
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
