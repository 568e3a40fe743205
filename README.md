# fulcrum-strobe

fulcrum-strobe is a fractional-N ring-oscillator clock generator in IHP SG13G2 that forwards the clock of a die-to-die link. From a 50 MHz reference it locks a three-stage ring at 640 to 800 MHz, with a first-order delta-sigma fraction whose quantization error is cancelled by a constant-slope DTC, and forwards the oscillator divided by M = 2 to 7.

```
          +-----+ up/dn +------+ vctrl +---------+ vring +--------+ ckvco
 ref ---->| PFD |------>|  CP  |--+--->| vcobias |------>|  ring  |----+-----------------+
 (50 MHz) +-----+       +------+  |    +---------+       | 4b band|    |                 |
            ^  ^                  LF (R1 C1 C2)          +--------+    v                 v
            |  |                                                    +------+ ckp    +--------+ ckodiv +-------+
            |  +--- fbdtc ---+<--[ DTC 7b ]<--- reload ---[ fbdiv ]<-| div2 |        |  odiv  |------->| ckbuf |--> ckfwd
            |                |       ^ code             4b down ^    +------+        | M 2..7 |        +-------+
            +--[ bbpd ]<-----+       |                  counter | n                  +--------+
                                     +--- logic (modulator and DTC code path) ------+
```

## Results

The figures below come from the sign-off run that `.ci/run` makes on a clean clone (`signoff run signoff/fulcrum.toml`, commit 2024f65), at the limits file's corners: tt (1.20 V, 25 °C), slow (ss, 1.14 V, 125 °C, wcs passives) and fast (ff, 1.26 V, −40 °C, bcs passives). Every block is the schematic with junction areas and estimated wire loads; nothing is drawn or extracted yet. Model figures come from the phase-domain model fed by the block benches of the same run and corner, and the cold-start and relock figures from its event-driven time loop running the control RTL in Icarus through cocotb. Jitter and phase noise are estimates from `.noise`, the ring's impulse sensitivity (charge kicks in one transient) and DTC quantization, not from a noisy transient. The lock figures come from the settling run (behavioural oscillator and dividers fitted to the oscillator bench at that corner, PFD, pump, filter, DTC, sampling flip-flop and bias on transistors, the modulator and code path of the logic with a fixed K through d_cosim), measured over the last whole modulator periods, at least 64 reference cycles. The ten-cycle runs have every block on transistors and the whole control logic in Icarus through d_cosim, started in track by its own register writes (band and icp overrides, K preset) with LMS acting. The settling run keeps the modulator and code path with a fixed K, because the model's step run that it is compared with has a fixed K.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| band union, low end (MHz) | ≤ 640 | 442.0 | 309.9 | 570.0 | oscillator bench, schematic |
| band union, high end (MHz) | ≥ 800 | 1203.0 | 889.3 | 1487.5 | oscillator bench, schematic |
| smallest band overlap (%) | ≥ 10 | 80.8 | 76.0 | 85.9 | oscillator bench, schematic |
| duty, M = 2 to 7, 10 mismatch samples (%) | 48 to 52 | 49.31 to 50.48 | 49.43 to 50.63 | 49.49 to 50.46 | output divider bench driven by the ring, schematic |
| lowest closed-loop bandwidth (MHz) | ≥ 0.8 | 1.198 | 1.277 | 0.986 | model bench |
| highest closed-loop bandwidth (MHz) | ≤ 3.2 | 1.872 | 2.232 | 1.580 | model bench |
| lowest phase margin (°) | ≥ 50 | 67.9 | 66.6 | 64.0 | model bench |
| random jitter, 10 kHz to 25 MHz, after LMS (ps rms) | ≤ 15 (stretch 12), slow | 8.74 | 10.85 | 9.81 | model bench, estimate |
| reference spur (dBc) | ≤ −30 | −65.7 | −66.2 | −53.9 | model bench |
| fractional spur near an integer channel (dBc) | ≤ −35, stretch | −24.1 | −21.0 | −24.7 | model bench (a bound, not met) |
| cold start with LMS converged (µs) | ≤ 40 | 30.58 | 30.42 | 60.00 (not met, see below) | model bench, time loop with the RTL |
| relock after outages of 1 µs to 100 ms (µs) | ≤ 5 | 4.22 | 3.72 | 3.80 | model bench, time loop with the RTL |
| phase error at the PFD (ps) | ≤ 100 | 49.5 | 43.4 | 35.0 | settling run at 7 + 31/32 |
| mean frequency error (ppm) | ≤ 100 | 9.2 | 15.4 | 7.4 | settling run at 7 + 31/32 |
| model against settling run on a 0.5 ns phase step (%) | ≤ 20 | 17.7 | 14.7 | 10.5 | loop bench, model and settling run |
| ten cycles on transistors: periods off their count and codes, 7 + 31/32 and 7 + 1/2 | 0 | 0 and 0, right sign | 0 and 0, right sign | 0 and 0, right sign | every block on transistors, whole logic through d_cosim (run of 053f8bd) |
| logic bench failures (cases) | 0 | 0 of 83 | | | logic bench (cocotb around the time loop, tt parameters) |
| unknown outputs after reset | 0 | 0 | | | Icarus reset test |

At fast the DTC's LSB is 23.6 ps (bench/dtc.sp, biased by vcobias), so at 0.9 of it four cold-start channels (6.4, 6 + 1/2, 7 + 1/64 and 7 + 1/1024) need K of 134 to 147, beyond its bound of 126. The logic flags each with lms_fail at 24 to 26 µs, and the figure is the 60 µs length of the run, a lower bound. The DTC range over corners is the cause (`signoff/pending`). The fractional spur is a bound from the DTC's INL and the residual gain error, and it misses its stretch row. The jitter at slow splits into vcobias into vring 8.29 ps, DTC ramp 4.37 ps, ring 3.48 ps (thermal 2.22, flicker 2.68), LMS residual 3.27 ps, R1 1.94 ps, pump 1.62 ps, DTC quantization 0.87 ps and the assumed −150 dBc/Hz reference floor 0.20 ps, all after LMS. The phase noise by source at slow is in `doc/plots/phase_noise_slow.png`.

In the previous sign-off run (commit 6e786c6) the loop bench failed at slow: in the ten-cycle transistor run at 7 + 1/2 vctrl rose 16 mV while the first error of −472 ps asked for a fall. The deck had released the PFD 1.1 ns before a feedback edge and placed the first reference edge one period after it, so the PFD met that feedback edge alone and drove the pump down for 20 ns. The first vctrl sample fell inside that pulse, 19 mV below the filter's state. The decks and the model's step run now hold the PFD in reset until half a reference period before the paired feedback edge, and each run counts feedback edges that reach the PFD unpaired. In the run of the table every ten-cycle run had 0 count errors and the right sign (at slow −11.4 mV for −743 ps and −5.6 mV for −635 ps), so lock_every_corner, lock_frequency and model_agreement are met at every corner. The free-running transistor cores still need presets 70 to 110 mV of vctrl above the oscillator bench's fit at every corner (0.7466, 0.6961 and 0.7350 V at 7 + 31/32), which stays listed.

The ten-cycle runs now run the whole control logic. Their figures come from the clean-clone `.ci/run` of commit 053f8bd, which brought the logic into these runs; the other rows of the table are from the run of 2024f65, and the blocks and decks behind them did not change. At tt, slow and fast the logic entered track at 308 to 311, 326 to 330 and 284 to 290 ns, the DTC's code-0 delay moved at most 1.27, 1.63 and 0.78 ps a period before the entry, no feedback edge reached the PFD unpaired, and every period matched its count and codes with the right sign (vctrl fell 5.8 to 13.7 mV for first errors of −587 to −822 ps). Each ten-cycle run took 2,661 to 2,665 s of CPU at tt, 1,997 to 2,015 s at slow and 3,294 to 3,337 s at fast.

The run ended `SIGNOFF OPEN`: 17 of 23 specification items met, the six open ones (cold_start at fast, runt_free, power, logic_route, logic_setup and logic_hold) all in `signoff/pending`, and both planted faults caught. `SIGNOFF OPEN` is not a sign-off. The planted faults `tests/faults/lf_r1_length.patch` (R1 drawn ten times short, caught by phase_margin) and `tests/faults/code_misaligned.patch` (the DTC code one modulator cycle out of step, caught by the logic bench) are run by the same command.

The CPU of each bench follows; runs of one bench that don't read each other go side by side, and the benches are listed longest first so that the loop bench starts first. The whole `.ci/run` of 2024f65 took about 89 minutes of wall time on 8 cores against CI's 30-minute aim, 81 of them (4867 s) for the specification rows. That of 053f8bd, with the whole logic in the ten-cycle runs and the cores shared with a DTC bench exploration, took about 105 minutes, 96 of them (5767 s) for the specification rows. The osc and odiv figures are from the run on commit 6e786c6, which records them per deck; the others are from the run of the table.

| bench | CPU per corner or sample (s) |
|---|---|
| osc | 107 to 146 |
| odiv, per mismatch sample | 160 to 200 |
| model (block benches, noise stage, model, cold start and relock) | 846 to 884 |
| loop (block benches, free-running cores, settling run, two ten-cycle runs, comparison) | 8218 (tt), 6570 (slow), 9750 (fast) in the run of 053f8bd; each ten-cycle run with the whole logic 1997 to 3337 |
| logic, no corners | 428 |

The lock transient of the settling run at tt (schematic blocks, behavioural oscillator) is in `doc/plots/loop_lock_tt.png`, and the ring's tuning curves at tt (oscillator bench, schematic) in `doc/plots/ring_tuning_tt.png`, both made by `make plots` from the loop bench of the run of the table. A whole 3 µs run with every block on transistors (`make loop-full`) took 65 to 220 ms of CPU a time point in trial pieces, so it needs several hours a corner, and it has not been run to its end.

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the XSPICE code models and Icarus's `ivlng` library, Icarus Verilog, Yosys with `read_slang`, Tcl, GNU make, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff` is the project's sign-off tool: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | closed loop at typical (`make loop CORNER=slow` for another corner), figures on stdout |
| `make check` | the test command: builds the logic, runs pytest, then `signoff run` on every configuration in `signoff/` and prints the pending list |
| `make loop-full CORNER=tt` | 3 µs closed loop with every block on transistors (several hours of CPU) |
| `make behav` | behavioural closed loop around the same logic (development deck) |
| `make bench DECK=bench/NAME.sp CORNER=tt` | one bench deck at one corner |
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
