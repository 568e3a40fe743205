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

The figures below come from the sign-off run that `.ci/run` makes (`signoff run signoff/fulcrum.toml`) on a clean clone, at the limits file's corners: tt (1.20 V, 25 °C), slow (ss, 1.14 V, 125 °C, wcs passives) and fast (ff, 1.26 V, −40 °C, bcs passives). Every block is the schematic with junction areas and estimated wire loads; nothing is drawn or extracted yet. The lock figures come from the settling run, which has a behavioural oscillator and dividers fitted to the oscillator bench at that corner, and the PFD, pump, filter, DTC, sampling flip-flop and bias on transistors, with the RTL acting through d_cosim. The ten-cycle run has every block on transistors.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| band union, low end (MHz) | ≤ 640 | 439.7 | 308.1 | 568.6 | oscillator bench, schematic |
| band union, high end (MHz) | ≥ 800 | 1190.9 | 879.9 | 1482.1 | oscillator bench, schematic |
| smallest band overlap (%) | ≥ 10 | 80.4 | 75.4 | 85.8 | oscillator bench, schematic |
| duty, M = 2 to 7, 10 mismatch samples (%) | 48 to 52 | 49.52 to 50.25 | 49.31 to 50.41 | 49.77 to 50.34 | output divider bench, schematic |
| phase error at the PFD, last 20 cycles (ps) | ≤ 100 | 35.1 | 49.8 (not signed, see below) | 29.1 (not signed, see below) | settling run at 7 + 31/32 |
| mean frequency error, last 20 cycles (ppm) | ≤ 100 | 7.8 | 17.2 (not signed) | 0.39 (not signed) | settling run at 7 + 31/32 |
| ten cycles on transistors: count and correction sign | right | right (0 count errors, vctrl −12.4 mV for fbdtc 645 ps early) | no operating point found | no operating point found | every block on transistors |
| CPU of the settling run (s) | | 729 | 656 | 773 | settling run |
| CPU of the ten-cycle run (s) | | 1297 | stopped at the operating point | stopped at the operating point | every block on transistors |

At slow and fast the ten-cycle run stops before its first time point because ngspice finds no operating point for the whole core, so the loop bench fails there and the lock rows at those corners stand in `signoff/pending` with the settling figures above. The other rows of the specification (model, jitter, spurs, cold start, relock, runt-free switching, power, logic bench and flow) have no bench yet and stand in `signoff/pending` too. The run ends `SIGNOFF OPEN`, which is not a sign-off.

The lock transient of the settling run at tt is in `doc/plots/loop_lock_tt.png`, and the ring's tuning curves at tt (oscillator bench, schematic) in `doc/plots/ring_tuning_tt.png`. A whole 3 µs run with every block on transistors (`make loop-full`) took 65 to 220 ms of CPU a time point in trial pieces, so it needs several hours a corner, and it has not been run to its end.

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
