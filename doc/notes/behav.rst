Behavioural models and closed loop
==================================

1 Design
--------

``bench/behav.spice`` holds a development model of every leaf block of the
analog core, named ``<block>_behav`` with the port order of the transistor
block, and ``fulcrum_core_behav``, which wires them exactly as
``fulcrum_core`` does. The models use B-sources and XSPICE gates, which the
IP never does. They are not corner models, because only the supply follows
the corner.

Signals whose timing sets the phase stay analog. The ring integrates its
frequency on a phase node and shapes ckvco from it, the DTC integrates a
ramp from the rising edge of ``in``, and the pump and the buffer use smooth
steps of their inputs. Counters and flip-flops are XSPICE gates behind
``adc_bridge`` and ``dac_bridge``, so a digital block sees its clock at the
first time point past vdd/2. Every XSPICE delay is set in the file.

2 Models
--------

The models behave as listed in the following table.

============  =================================================================
block         behaviour
============  =================================================================
vcobias       vring follows vctrl while en is high, ibias is held at 0.5 V
ring          f = 780 MHz + 30 MHz (band - 10) + 300 MHz/V (vring - 0.6 V)
div2          toggle flip-flop on the rising edge of ck
fbdiv         reload and ckdiv rise on the ckp edge that ends a count of n
              and stay high for 3 ckp periods, n is read at reload
dtc           out rises 0.5 ns + code x 31 ps after in rises, falls with in
pfd           tristate, 0.4 ns reset overlap, pulses capped at 2 ns under
              lim, rst holds reset, wide set by a pulse over 0.9 ns
bbpd          D flip-flop, d = ref, ck = fbdtc
cp            10 uA x 1.22^icp, high impedance when en is low, pre ties
              vctrl to 0.45, 0.60 or 0.75 V through 2 kOhm
lf            R1 = 16 kOhm, C1 = 50 pF, C2 = 1.25 pF, R1 and C1 meet at vzero
odiv          counts both edges of ck and toggles every M half periods
ckbuf         out = in while oe is high
============  =================================================================

A check of the models at tt (outside the project's benches) gave the
following figures.

=====================================  ===============  ==============
check                                  expected         measured
=====================================  ===============  ==============
ring, band 10 and 11 at 0.6 V          780, 810 MHz     780.0, 810.0
fbdiv period, n = 6 and 9              15.0, 22.5 ns    15.0, 22.5
fbdiv high time                        7.5 ns           7.5
dtc delay, code 0, 64 and 127          0.500, 2.484,    0.500, 2.484,
                                       4.437 ns         4.437
pfd up width, no fb, lim high          2.0 ns           2.04
pfd up and dn width, fb 0.3 ns late    0.7, 0.4 ns      0.71, 0.41
odiv period and high time, M = 3       3.75, 1.875 ns   3.75, 1.875
cp current, icp 4                      22.15 uA         22.15
=====================================  ===============  ==============

3 Closed loop
-------------

``bench/loop_behav.sp`` runs ``fulcrum_core_behav`` with the modulator and
DTC code of the RTL in d_cosim through ``loop_logic_cosim``. The logic is
compiled into the run folder first, and the deck measures lock itself::

    make -f rtl/rtl.mk loop_logic_vvp VVP_DIR=build/sim/loop_behav/tt \
        N_INT=7 FRAC=63488 K_PRESET=5182
    tclsh scripts/run_deck.tcl bench/loop_behav.sp tt build/sim/loop_behav/tt

The preset is listed in the following table.

======================  ===============================================
setting                 value
======================  ===============================================
channel                 7 + 31/32, 796.875 MHz (FRAC = 63488)
K_PRESET                5182, round(64 T_ckp / 31 ps)
band, icp               10, 4
vctrl and vzero (.ic)   0.65625 V
pump, lim, oe           on
pre, sync               00, low
M                       2, with 0.5 pF on ckfwd
reference               50 MHz, 50 ps edges, 50 Ohm and a sg13g2_buf_2
logic reset             released at 4 ns
PFD reset               released at 45 ns
first ref edge          0.5 ns ahead of its feedback edge
run                     3 us, trap, maxstep 25.1 ps
======================  ===============================================

At tt the first paired edges differ by 493 ps. The loop undershoots to
about -95 ps near 0.55 us and is inside +-30 ps from 2 us on. The deck gave
the following figures. Only the supply, the temperature and the kit
buffers follow the corner, because the models themselves do not.

==============  ===============  ===================  ===============  =======
corner          lock_phase_ps    lock_phase_mean_ps   lock_freq_ppm    CPU (s)
==============  ===============  ===================  ===============  =======
tt              27.3             -5.4                 2.5              237
slow            18.6             -1.2                 1.4              220
fast            25.3             -1.8                 13.0             256
slow_cold       30.9             -2.6                 14.3             254
fast_hot_low    28.9             -3.9                 11.2             274
==============  ===============  ===================  ===============  =======

The CPU time is that of the whole 3 us run with one thread. About three
quarters of it goes to the eleven sg13g2_buf_1 cells of
``loop_logic_cosim`` and the reference buffer. A trial without them ran
100 ns in 1.3 s against 7.7 s.

4 Lock measurement
------------------

``python3 -m fulcrum.measure lock FILE`` reads a ``wrdata`` file and prints
``lock_phase_ps``, ``lock_phase_mean_ps`` and ``lock_freq_ppm``. Edges are
rising crossings of vdd/2, linearly interpolated between samples. Reference
edges less than half a period before the end of the record are dropped,
because their feedback edge may be missing. The last 21 remaining reference
edges bound the window of 20 cycles.

``lock_phase_ps`` is the largest of abs(t_fb - t_ref) over the last 20
reference edges, each paired with the nearest fbdtc edge.
``lock_phase_mean_ps`` is the signed mean, positive when fbdtc lags.
``lock_freq_ppm`` is abs(f_mean / f_channel - 1) x 10^6, where f_mean counts
the ckvco cycles between the first and the last edge in the window and
f_channel = 2 (N_int + F) 50 MHz.

The command takes the options in the following table.

===================  =========================================================
option               meaning
===================  =========================================================
``--columns``        signal names in file order, default ref,fbdtc,ckvco,vctrl
``--single-scale``   one time column before the values (``wr_singlescale``)
``--vdd``            supply in V, required
``--n-int``          N_int, required
``--frac``           F in units of 2^-16, required
``--f-ref``          reference frequency, default 50 MHz
``--cycles``         window length in reference cycles, default 20
===================  =========================================================

A missing file, a wrong column count, a non-numeric or non-finite value,
time columns that differ or do not increase, fewer than 21 reference edges
and a window without feedback edges are refused. The command then prints
``error:`` and the reason on stderr, exits with status 1 and prints no
figure.

5 Limitations
-------------

sync high is not modelled in fbdiv_behav, and odiv_behav reads m at every
reload and ignores mld. odiv_behav keeps 50 % duty by counting both edges,
not through the duty reload of the transistor block. The wide flag is set
by a pulse over 0.9 ns and cleared by the next ref edge.

The adc_bridge at div2 and at the PFD places each digital edge at a time
point, so the loop carries up to one time step (25 ps) of timing noise on
top of the 31 ps DTC quantization.

The deck finds the project root through the absolute include path that
``scripts/run_deck.tcl`` writes into ``run.sp``. Under another runner the
measurement prints no figure and must be run by hand on
``loop_behav.dat``.

6 Failures met
--------------

The first closed-loop run did not settle (lock_phase_ps 217,
lock_freq_ppm 169). Once every 32 reference cycles fbdtc showed an extra
rising edge 5 ns after the real one. The code changes as ``in`` falls, and
when it dropped from 78 to 0 the discharging ramp crossed the new, lower
threshold and fired the DTC again. The DTC output is now gated by ``in``.

The first shell line that ran the measurement from the deck failed.
ngspice strips quotes, expands braces, treats brackets and ``$(`` as its
own syntax and read ``2>&1`` as a redirect to a file named ``1``. The line
now uses none of these.

A check after that line then failed the fast run although the figures were
in the log. It looked for them in a file written through ngspice's own
``>&``, but under ``-o`` both streams of a shell command already go to the
log, so the file stayed empty. The check and the file were removed. An
``error:`` line from the measurement now fails the run through the runner,
which was tried with a missing data file.
