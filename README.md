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

The figures below come from the sign-off run that `.ci/run` made on a clean clone of commit 1ee9ba6 (`signoff run signoff/fulcrum.toml`), at the limits file's corners: tt (1.20 V, 25 °C), slow (ss, 1.14 V, 125 °C, wcs passives) and fast (ff, 1.26 V, −40 °C, bcs passives). Every block is the schematic with junction areas and estimated wire loads, including route capacitors between the blocks at the core level; nothing is drawn or extracted yet. Model figures come from the phase-domain model fed by the block benches of the same run and corner, and the cold-start and relock figures from its event-driven time loop running the control RTL in Icarus through cocotb. The pump benches take their bias from vcobias, as the core does, so the model's pump currents, mismatch and lock point are those of the core's bias. Jitter and phase noise are estimates from `.noise`, the ring's impulse sensitivity (charge kicks in one transient) and DTC quantization, not from a noisy transient. The lock figures come from the settling run (behavioural oscillator and dividers fitted to the oscillator bench at that corner, PFD, pump, filter, DTC, sampling flip-flop and bias on transistors, the modulator and code path of the logic with a fixed K through d_cosim), measured over the last whole modulator periods, at least 64 reference cycles. The ten-cycle run has every block on transistors and the whole control logic in Icarus through d_cosim, started in track by its harness at 7 + 23/32 with LMS acting.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| band union, low end (MHz) | ≤ 640 | 442.0 | 310.1 | 570.0 | oscillator bench, schematic |
| band union, high end (MHz) | ≥ 800 | 1204.6 | 893.9 | 1489.2 | oscillator bench, schematic |
| smallest band overlap (%) | ≥ 10 | 80.5 | 75.9 | 85.9 | oscillator bench, schematic |
| duty, M = 2 to 7, 10 mismatch samples (%) | 48 to 52 | 49.11 to 50.56 | 49.01 to 50.72 | 49.34 to 50.52 | output divider bench driven by the ring, schematic |
| lowest closed-loop bandwidth (MHz) | ≥ 0.8 | 1.172 | 1.286 | 1.046 | model bench |
| highest closed-loop bandwidth (MHz) | ≤ 3.2 | 1.986 | 2.197 | 1.673 | model bench |
| lowest phase margin (°) | ≥ 50 | 67.6 | 66.7 | 64.6 | model bench |
| random jitter, 10 kHz to 25 MHz, after LMS (ps rms) | ≤ 15 (stretch 12), slow | 9.36 | 10.05 | 9.84 | model bench, estimate |
| reference spur (dBc) | ≤ −30 | −65.6 | −66.1 | −54.1 | model bench |
| fractional spur near an integer channel (dBc) | ≤ −35, stretch | −23.2 | −23.6 | −22.0 | model bench (a bound, not met) |
| cold start with LMS converged (µs) | ≤ 40 | 60.00 (not met) | 60.00 (not met) | 30.36 | model bench, time loop with the RTL |
| relock after outages of 1 µs to 100 ms (µs) | ≤ 5 | 4.30 | 3.66 | 3.82 | model bench, time loop with the RTL |
| phase error at the PFD (ps) | ≤ 100 | 46.4 | 37.5 | 38.5 | settling run at 7 + 31/32, logic started at 100 ns (see below) |
| mean frequency error (ppm) | ≤ 100 | 13.2 | 9.8 | 11.2 | settling run at 7 + 31/32, logic started at 100 ns (see below) |
| model against settling run on a 0.5 ns phase step (%) | ≤ 20 | 1.38 | 2.04 | 9.46 | loop bench, model and settling run (see below) |
| ten cycles on transistors at 7 + 23/32: periods off their count and codes, plus a wrong sign | 0 | not finished | 0 | not finished | every block on transistors, whole logic through d_cosim (see below) |
| logic bench failures (cases) | 0 | 0 | | | logic bench (cocotb around the time loop, tt parameters) |
| unknown outputs after reset | 0 | 0 | | | Icarus reset test |

The DTC now sets its ramp current with a servo timed by the reference period, so its LSB follows a capacitor ratio and that period instead of the bias current, the supply and the passives. Its range is 3.79 to 3.91 ns at tt, slow, fast, slow_cold and fast_hot_low, with INL within 0.52 LSB (`bench/dtc.sp`, schematic), and cold start at fast is met. At tt and slow one cold-start case each settles K about 1 LSB below T_ckp / t_lsb (6 + 1/2 at tt, 8 + 0 at slow at the smallest LSB), so the row fails there with the 60 µs run length as its figure. At tt the bias comes from the model's assumed half-sine DTC INL against the pump's lock point, since either one set to zero lets the same cases converge in 26.6 µs. The per-code INL in the time loop is not built yet, and the row stands in `signoff/pending`. The fractional spur is a bound from the DTC's INL and the residual gain error, and it misses its stretch row. The jitter at slow splits into vcobias into vring 8.38 ps, ring 3.52 ps (thermal 2.24, flicker 2.72), LMS residual 2.45 ps, DTC ramp 2.35 ps, pump 1.67 ps, DTC quantization 0.65 ps and the assumed −150 dBc/Hz reference floor 0.20 ps, all after LMS.

Every transistor run now starts at full supply with every preset node (bias, DTC and its servo, pump, PFD in reset) held at its DC value for the first 2 ns. Before, the supply ramped under the preset nodes and the precharge bypass of vcobias pulled the floor gate 25 mV low, so the free-running core ran 4.5 % slow. In that run the free-running core at 7 + 23/32 ran +0.62 % from the oscillator bench at tt, +1.32 % at slow and +0.31 % at fast, at the same band and vctrl, so slow misses its 0.5 %. The free-running core's bound of ±0.5 % against the oscillator bench is a goal of the configuration, which the goals check cannot read (it sees only the figures of specification rows), so it stands in `signoff/pending` with a reason that starts with 'tool:'.

That sign-off run did not finish, and it is not a sign-off. It was stopped after 57 minutes, because the loop bench's settling runs had failed their DTC drift check at every corner (10.1, 7.6 and 15.1 ps a period against 3 ps, with the logic started at 100 ns), which fails the lock rows. The DTC's servo is kicked when the preset hold opens and settles only by 300 to 400 ns. The lock figures of the table come from those settling runs and are shown for what they measured, not as met rows. At slow the ten-cycle run had no period off its count and codes and the right sign (vctrl −21.8 mV for −865 ps), but its own drift check failed on the start-up edge. The runs at tt and fast were stopped before their end. The settling run's logic now starts at 400 ns and the ten-cycle run's at 200 ns (`doc/design_notes.rst`, section 9), and no whole sign-off run of that tree has been made. Partial decks of the same run, rerun with those times, gave a DTC drift of 1.69, 2.75 and 0.80 ps before 400 ns in the settling deck and 1.20, 0.55 and 2.32 ps before a track entry near 258 ns in the ten-cycle deck, at tt, slow and fast, against the check's 3 ps. The planted faults `tests/faults/lf_r1_length.patch` (R1 drawn ten times short, caught by phase_margin) and `tests/faults/code_misaligned.patch` (the DTC code one modulator cycle out of step, caught by the logic bench) were not reached in that run. Open items and unmet figures stand in `signoff/pending`.

The CPU of each bench in that run follows. The benches ran side by side on 8 cores, so every figure carries the slowdown of a loaded machine.

| bench | CPU per corner or sample (s) |
|---|---|
| osc | about 125 to 155 (the loop bench's own oscillator stage: 130, 123 and 153) |
| odiv, per mismatch sample | about 140 to 185 (30 samples in 36 minutes of wall time on the loaded machine) |
| model (block benches, noise decks, model, cold start and relock) | 1520 (tt), 1498 (slow), 1556 (fast), about 25 minutes of wall time each |
| loop: oscillator, DTC and bias stages | 321 (tt), 318 (slow), 337 (fast) |
| loop: model stages (every block bench but the oscillator and DTC, DTC noise deck) | 846 (tt), 828 (slow), 863 (fast) |
| loop: free-running core, 30 ns | 174 (tt), 135 (slow), 214 (fast) |
| loop: settling run, 2.77 µs | 1258 (tt), 1133 (slow), 1308 (fast) |
| loop: ten-cycle run, about 340 ns | 1524 (slow); tt and fast not finished |
| logic, no corners | 383 (167 s of wall time) |

The clean-clone `.ci/run` of commit 053f8bd took about 105 minutes of wall time, and that of 1ee9ba6 had reached 57 minutes, with the spec rows still running, when it was stopped. The settling and ten-cycle runs of the present tree are longer than in that run (by about 300 and 170 ns), so CI is not yet within its 45 minutes (`ci_time` in `signoff/pending`).

The lock transient of the settling run at tt (schematic blocks, behavioural oscillator) is in `doc/plots/loop_lock_tt.png`, and the ring's tuning curves at tt (oscillator bench, schematic) in `doc/plots/ring_tuning_tt.png`, both made by `make plots` from the loop bench of the sign-off run of commit 2024f65; they were not remade from the run of the table. A whole 3 µs run with every block on transistors (`make loop-full`) took 65 to 220 ms of CPU a time point in trial pieces, so it needs several hours a corner, and it has not been run to its end.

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
