# ==============================================================================
# cases.py  self-checking cases of the control logic
# ==============================================================================

import copy

import cocotb

from bench.logic import control
from bench.logic.control import (
    CONTROL,
    ENABLE,
    FRACTION,
    GAIN_MAX,
    GAIN_ONE,
    HOLD_REQUEST,
    INTEGER,
    LMS,
    LMS_ENABLE,
    OUTPUT_ENABLE,
    POWER_DOWN,
    RESTART,
    START,
    HoldWatch,
    cold_start,
    hold_checks,
    make_bench,
    params,
    poll,
    relock,
    sequencer_state,
    start,
    state_watch,
    target_gain,
    trim_changes,
    value_at,
)

COLD_START = 40e-6
RELOCK     = 5e-6
STEP_V     = 10e-3
LOCK_RUN   = 128
TRAINING   = 400
CASES      = []

# CPU of a case in units of an ordinary one, where it differs, so that the
# bench can spread the long outages over its jobs
CASE_WEIGHTS = {}
LONG_OUTAGE  = 14
LONG_RUN     = 2.5

# Cases that fail and cannot be mended yet, each with its reason. They still
# run and print, but do not count as failures, and one that passes counts as
# a stale entry, so the list stays true.
LISTED_MISSES = {}


async def locked(bench):
    """Start at 7 + 31/32 and run 45 us, past the cold start."""
    await start(bench, 7, 63488)
    await poll(bench, bench.release + 45e-6, every=5e-6)


class Checks:
    def __init__(self):
        self.failures = []

    def expect(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition

    def finish(self, dut):
        for message in self.failures:
            dut._log.error(message)
        assert not self.failures, "; ".join(self.failures)


def case(name, weight=None):
    """Register a coroutine as the cocotb test of that name."""
    def register(function):
        function.__name__ = function.__qualname__ = name
        test = cocotb.test(name=name)(function)
        globals()[name] = test
        CASES.append(name)
        if weight is not None:
            CASE_WEIGHTS[name] = weight
        return test
    return register


def quiet(values):
    """Noiseless parameters: no DTC ramp noise and no bbpd noise."""
    values = copy.deepcopy(values)
    values["dtc_noise_s_rms"] = 0.0
    values["bbpd_noise_s_rms"] = 0.0
    return values


def fmt(value, scale=1e6, unit="us"):
    return "none" if value is None else f"{value * scale:.2f} {unit}"


def since(change, moment):
    """When a change from first_change came after a moment, as text."""
    return "never" if change is None else f"{fmt(change[0] - moment)} after it"


def frequency_error(bench, n_int, frac):
    """Relative offset of the ring from the channel, from vctrl and band."""
    loop = bench.loop
    f_vco = loop.oscillator.frequency(loop.controls.bnd, loop.vctrl)
    f_channel = 2 * control.channel_value(n_int, frac) * bench.params["f_ref_hz"]
    return f_vco / f_channel - 1


# ------------------------------------------------------------------------------
# DR2 fraction sweep
# ------------------------------------------------------------------------------

FRACTIONS = [("0", 0), ("1_65536", 1), ("1_1024", 64), ("1_256", 256), ("1_64", 1024),
             ("1_2_1_64", 33792), ("31_32", 63488), ("255_256", 65280)]

for label, frac in FRACTIONS:
    for lsb_ps in (27, 36):
        for offset_ps in (5, -5):
            name = f"dr2_f_{label}_lsb{lsb_ps}_off{'p' if offset_ps > 0 else 'm'}5"

            def make(frac=frac, lsb=lsb_ps * 1e-12, offset=offset_ps * 1e-12):
                async def run(dut):
                    checks = Checks()
                    bench = make_bench(dut, params(), lsb=lsb, bbpd_offset=offset)
                    seconds, record, target = await cold_start(bench, 7, frac, run_for=60e-6)
                    last = record[-1] if record else None
                    checks.expect(last is not None, "no status was read")
                    if last:
                        checks.expect(abs(last[2] - target) <= 1.0,
                                      f"K {last[2]:.3f} is not within 1 LSB of {target:.3f}")
                        checks.expect(not last[1]["lms_fail"], "lms_fail is set")
                    checks.finish(dut)
                return run

            case(name)(make())


# ------------------------------------------------------------------------------
# track with the bbpd on one side
# ------------------------------------------------------------------------------
# At 6 + 1/2 the edges fall in two groups, code 0 and code K/2, and the
# pump's measured lock point holds both below the bbpd's decision point. The
# gain must stay within 1 LSB through a long stay in track, at the two LSBs
# of the cold-start figure.

for spread in (0.9, 1.1):

    def make(spread=spread):
        async def run(dut):
            checks = Checks()
            values = params()
            bench = make_bench(dut, values, lsb=values["dtc_lsb_s"] * spread)
            seconds, record, target = await cold_start(bench, 6, 32768, run_for=60e-6)
            checks.expect(seconds is not None, "no cold start with K within 1 LSB in 60 us")
            record = await poll(bench, bench.now() + 100e-6, every=5e-6)
            worst = max((abs(k - target) for _, _, k in record), default=None)
            checks.expect(worst is not None and worst <= 1.0,
                          f"K strays {worst} LSB from {target:.3f} in 100 us of track")
            checks.expect(record and not any(word["lms_fail"] for _, word, _ in record), "lms_fail set")
            checks.finish(dut)
        return run

    case(f"track_one_sided_bbpd_6_1_2_lsb{round(spread * 100)}", LONG_RUN)(make())


# ------------------------------------------------------------------------------
# DR3 integer channels
# ------------------------------------------------------------------------------

for label, n_int, frac in (("8_0", 8, 0), ("7_1_65536", 7, 1)):
    for offset_ps in (5, -5):
        for noise_ps in (0, 3):
            name = f"dr3_{label}_off{'p' if offset_ps > 0 else 'm'}5_noise{noise_ps}"

            def make(n_int=n_int, frac=frac, offset=offset_ps * 1e-12, noise=noise_ps * 1e-12):
                async def run(dut):
                    checks = Checks()
                    values = params() if noise else quiet(params())
                    bench = make_bench(dut, values, bbpd_offset=offset, bbpd_noise=noise)
                    await start(bench, n_int, frac)
                    await poll(bench, bench.release + COLD_START + 2e-6)
                    lock = bench.lock_since()
                    checks.expect(lock is not None and lock - bench.release <= COLD_START,
                                  f"no lock within 40 us (lock since {fmt(lock)})")
                    k_start = await control.gain(bench)
                    record = await poll(bench, bench.now() + 200e-6, every=5e-6)
                    spread = max(abs(k - k_start) for _, _, k in record) if record else None
                    checks.expect(spread is not None and spread <= 1.0,
                                  f"K moved {spread} LSB from {k_start:.3f} in 200 us")
                    checks.expect(record and not any(word["lms_fail"] for _, word, _ in record),
                                  "lms_fail set")
                    checks.expect(lock is not None and bench.lock_since() is not None
                                  and bench.lock_since() <= lock + 1e-12, "lock dropped during the 200 us")
                    checks.finish(dut)
                return run

            case(name, LONG_RUN)(make())


# ------------------------------------------------------------------------------
# DR4 code alignment with exact K
# ------------------------------------------------------------------------------

for label, frac in (("31_32", 63488), ("1_2_1_64", 33792)):

    def make(frac=frac):
        async def run(dut):
            checks = Checks()
            values = quiet(params())
            bench = make_bench(dut, values)
            exact = target_gain(values, 7, frac, bench.lsb)
            await start(bench, 7, frac, k_preset=exact, lms=False)
            await poll(bench, bench.release + 60e-6, every=5e-6)
            lock = bench.lock_since()
            checks.expect(lock is not None, "no lock")
            errors = [skew for time, skew, _ in bench.loop.fb_edges if skew is not None and time > bench.now() - 10e-6]
            checks.expect(len(errors) > 100, "too few paired edges in the last 10 us")
            if errors:
                mean = sum(errors) / len(errors)
                peak = max(abs(error - mean) for error in errors)
                checks.expect(peak <= 2 * bench.lsb,
                              f"PFD error strays {peak * 1e12:.1f} ps from its mean, above 2 LSB "
                              f"({2 * bench.lsb * 1e12:.1f} ps)")
            checks.finish(dut)
        return run

    case(f"dr4_alignment_{label}")(make())


# ------------------------------------------------------------------------------
# DR5 K readback across 64
# ------------------------------------------------------------------------------

@case("dr5_k_readback_across_64")
async def dr5_k_readback_across_64(dut):
    checks = Checks()
    values = params()

    # K is preset at 60 and trained towards 66, so it steps across 64 while
    # it is read back on every other refclk cycle.
    n_int, frac = 7, 24576
    lsb = 1.0 / (values["f_ref_hz"] * control.channel_value(n_int, frac)) / 66.0
    bench = make_bench(dut, values, lsb=lsb)
    await start(bench, n_int, frac, k_preset=60.0)
    readings = []
    while bench.now() < bench.release + 45e-6:
        word = await control.status(bench)
        k = await control.gain(bench)
        if word["state"] >= 3:
            readings.append(k)
    jumps = max((abs(b - a) for a, b in zip(readings, readings[1:])), default=None)
    checks.expect(len(readings) > 100, f"only {len(readings)} readings after acquire")
    checks.expect(all(59.0 <= value <= 67.0 for value in readings),
                  f"K readback outside 59 to 67: {sorted(set(readings))[:4]} .. {sorted(set(readings))[-4:]}")
    checks.expect(any(value < 64 for value in readings) and any(value >= 64 for value in readings),
                  "K never crossed 64")
    # Readings are about four cycles apart, which holds at most two pairs of
    # 1 LSB training steps. A torn word would jump further or leave 59 to 67.
    checks.expect(jumps is not None and jumps <= 4.0, f"K readback jumped {jumps} LSB between readings")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# DR6 channel range
# ------------------------------------------------------------------------------

@case("dr6_channel_range")
async def dr6_channel_range(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    await bench.reset(control.RELEASE)
    await bench.run(bench.now() + 4 * bench.reference.period)
    refused = [(6, 26213), (8, 1), (9, 0), (5, 65535), (15, 0), (0, 0)]
    for n_int, frac in refused:
        await control.set_channel(bench, n_int, frac, check=False)
        word = await control.status(bench)
        checks.expect(word["channel_error"] == 1, f"{n_int} + {frac}/65536 not flagged")
        checks.expect(await bench.read(INTEGER) == 8, f"{n_int} + {frac}/65536 changed N_int")
    for n_int, frac in ((6, 26214), (8, 0)):
        await control.set_channel(bench, n_int, frac)
        word = await control.status(bench)
        checks.expect(word["channel_error"] == 0, f"{n_int} + {frac}/65536 refused")
    await bench.write(control.LMS, int(round(target_gain(bench.params, 8, 0, bench.lsb) * 64)) | control.LMS_ENABLE)
    await bench.write(CONTROL, ENABLE | OUTPUT_ENABLE)
    await poll(bench, bench.now() + 50e-6, every=5e-6)
    lock = bench.lock_since()
    checks.expect(lock is not None, "8 + 0 did not lock")
    if lock is not None:
        counts = {n for time, _, _, n, _, _ in bench.samples if time >= lock}
        checks.expect(counts == {8}, f"N at reload after lock was {sorted(counts)}")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# DR7 reference lost before track
# ------------------------------------------------------------------------------

def stopper(condition, gap, hold_watch=False):
    """Watcher that stops the reference once condition(bench) holds.

    With hold_watch a HoldWatch starts at the stop, under state["watch"].
    """
    state = {"done": False, "return": None, "stop": None, "watch": None}

    def watch(bench, event):
        if state["done"] or not condition(bench):
            return
        state["done"] = True
        now = bench.now()
        period = bench.reference.period
        state["stop"] = now + 0.5 * period
        bench.reference.stop(state["stop"])
        back = now + gap
        bench.reference.start(back)
        state["return"] = bench.reference.next_edge(back - 1e-15)
        if hold_watch:
            state["watch"] = HoldWatch(bench)
    return watch, state


def in_state_for(state, delay):
    """Condition that the sequencer has stayed in a state for delay seconds."""
    entered = {}

    def condition(bench):
        if sequencer_state(bench) != state:
            entered.clear()
            return False
        entered.setdefault("at", bench.now())
        return bench.now() - entered["at"] >= delay
    return condition


async def final_return_checks(bench, checks, final_return, name):
    await bench.run(final_return + COLD_START + 2e-6)
    lock = bench.lock_since()
    checks.expect(lock is not None and lock >= final_return and lock - final_return <= COLD_START,
                  f"{name}: no lock within 40 us of the return (lock since {fmt(lock)}, return {fmt(final_return)})")
    checks.expect(bench.first_change("ref_lost", 1) is not None, f"{name}: ref_lost never seen")


@case("dr7_reference_starts_late")
async def dr7_reference_starts_late(dut):
    checks = Checks()
    bench = make_bench(dut, params())

    # The enable needs refclk, so the reference runs for the few register
    # writes and then stays away until 20 us after reset.
    await start(bench, 7, 63488)
    bench.reference.stop(bench.now())
    back = bench.release + 20e-6
    bench.reference.start(back)
    await final_return_checks(bench, checks, bench.reference.next_edge(back - 1e-15), "late start")
    checks.finish(dut)


@case("dr7_stop_in_band_search")
async def dr7_stop_in_band_search(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    watch, state = stopper(lambda bench: bench.outputs.get("bnd", 8) != 8, 10e-6)
    bench.watchers.append(watch)
    await start(bench, 7, 63488)
    await bench.run(bench.release + 30e-6, stop=lambda: state["return"] is not None)
    checks.expect(state["return"] is not None, "band search never moved bnd")
    if state["return"] is not None:
        await final_return_checks(bench, checks, state["return"], "band search")
    checks.finish(dut)


@case("dr7_stop_in_acquire")
async def dr7_stop_in_acquire(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    watch, state = stopper(lambda bench: bench.outputs.get("pump_enable", 0) == 1, 10e-6)
    bench.watchers.append(watch)
    await start(bench, 7, 63488)
    await bench.run(bench.release + 30e-6, stop=lambda: state["return"] is not None)
    checks.expect(state["return"] is not None, "the pump was never enabled")
    if state["return"] is not None:
        await final_return_checks(bench, checks, state["return"], "acquire")
    checks.finish(dut)


@case("dr7_stop_during_sync")
async def dr7_stop_during_sync(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    await locked(bench)
    checks.expect(bench.lock_since() is not None, "no lock before the first stop")

    # stop, four reference cycles back, stop again, final return
    period = bench.reference.period
    now = bench.now()
    first_back = bench.reference.grid_edge(now + 10e-6)
    bench.reference.stop(now + 0.5 * period)
    bench.reference.start(first_back - 0.25 * period, first_back + 3.5 * period)
    final_return = bench.reference.grid_edge(first_back + 10e-6)
    bench.reference.start(final_return - 0.25 * period)
    await bench.run(final_return - 1e-6)
    checks.expect(bench.first_change("sync", 1, after=first_back) is not None,
                  "sync was not raised when the reference came back")
    await final_return_checks(bench, checks, final_return, "sync")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# DR8, P4 and Q5 gains that LMS cannot reach
# ------------------------------------------------------------------------------

# 6 + 1/4 lies below the channel range and is refused, so the case that
# trains on its own channel is run at 7 + 1/4.
for label, n_int, frac, lsb_ps in (("7_31_32", 7, 63488, 19.0), ("7_1_4", 7, 16384, 19.0),
                                   ("7_1_1024", 7, 64, 21.5)):

    def make(n_int=n_int, frac=frac, lsb=lsb_ps * 1e-12):
        async def run(dut):
            checks = Checks()
            bench = make_bench(dut, params(), lsb=lsb)
            target = target_gain(bench.params, n_int, frac, lsb)
            checks.expect(target > control.GAIN_MAX, f"target {target:.1f} is reachable")
            await start(bench, n_int, frac)
            record = await poll(bench, bench.release + 120e-6, every=2e-6,
                                stop=lambda record: record and record[-1][1]["lms_fail"])
            flagged = [time for time, word, _ in record if word["lms_fail"]]
            checks.expect(bool(flagged), f"lms_fail not set in 120 us (K {record[-1][2] if record else None})")
            checks.finish(dut)
        return run

    case(f"dr8_unreachable_{label}")(make())


@case("q5_scaled_flag_7_1_1024")
async def q5_scaled_flag_7_1_1024(dut):
    checks = Checks()
    bench = make_bench(dut, params(), lsb=21.5e-12)
    await start(bench, 7, 64)
    record = await poll(bench, bench.release + 60e-6, every=2e-6,
                        stop=lambda record: record and record[-1][1]["lms_fail"])
    checks.expect(any(word["lms_fail"] for _, word, _ in record), "scaled K beyond the bound not flagged")
    checks.finish(dut)


@case("q5_clear_flag_8_0")
async def q5_clear_flag_8_0(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    await start(bench, 8, 0)
    record = await poll(bench, bench.release + 100e-6, every=5e-6)
    checks.expect(record and not any(word["lms_fail"] for _, word, _ in record), "lms_fail set at 8 + 0")
    checks.expect(bench.lock_since() is not None, "8 + 0 did not lock")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# DR9 and P1 relock from held codes
# ------------------------------------------------------------------------------

# The bench gives the leakage as a magnitude, so the longest outage is run
# with it both out of and into vctrl.
for label, outage, leak_sign in (("1us", 1e-6, -1), ("10us", 10e-6, -1), ("100us", 100e-6, -1),
                                 ("1ms", 1e-3, -1), ("10ms", 10e-3, -1), ("100ms", 100e-3, -1),
                                 ("100ms_leak_in", 100e-3, 1)):

    def make(outage=outage, leak_sign=leak_sign):
        async def run(dut):
            checks = Checks()
            bench = make_bench(dut, params(), leak_sign=leak_sign)
            await locked(bench)
            checks.expect(bench.lock_since() is not None, "no lock before the outage")
            result = await relock(bench, outage)
            checks.expect(result["relock"] is not None and result["relock"] <= RELOCK,
                          f"relock {fmt(result['relock'])} after the return")
            checks.expect(result["step"] is not None and abs(result["step"]) <= STEP_V,
                          f"held vctrl step {fmt(result['step'], 1e3, 'mV')}")
            checks.expect(result["ref_lost"], "ref_lost never set")
            hold_checks(bench, result["watch"], checks, result["stop"])
            dut._log.info(f"relock {fmt(result['relock'])}, held step {fmt(result['step'], 1e3, 'mV')}")
            checks.finish(dut)
        return run

    case(f"dr9_relock_{label}", LONG_OUTAGE if outage >= 100e-3 else None)(make())


# ------------------------------------------------------------------------------
# DR10 bbpd offset of 12 ps
# ------------------------------------------------------------------------------

for label, n_int, frac in (("8_0", 8, 0), ("7_0", 7, 0), ("7_1_1024", 7, 64), ("7_31_32", 7, 63488)):
    for offset_ps in (12, -12):

        def make(n_int=n_int, frac=frac, offset=offset_ps * 1e-12):
            async def run(dut):
                checks = Checks()
                bench = make_bench(dut, params(), bbpd_offset=offset)
                seconds, record, target = await cold_start(bench, n_int, frac, run_for=45e-6)
                checks.expect(seconds is not None and seconds <= COLD_START,
                              f"cold start {fmt(seconds)} (K {record[-1][2] if record else None}, "
                              f"target {target:.2f})")
                record = await poll(bench, bench.now() + 100e-6, every=5e-6)
                checks.expect(record and all(abs(k - target) <= 1.0 for _, _, k in record),
                              "K left 1 LSB of T_ckp / t_lsb in 100 us of track")
                checks.expect(record and not any(word["lms_fail"] for _, word, _ in record), "lms_fail set")
                result = await relock(bench, 10e-6)
                checks.expect(result["relock"] is not None and result["relock"] <= RELOCK,
                              f"relock {fmt(result['relock'])}")
                checks.finish(dut)
            return run

        case(f"dr10_offset_{label}_{'p' if offset_ps > 0 else 'm'}12")(make())


# ------------------------------------------------------------------------------
# P2 cold start near the 1/64 threshold
# ------------------------------------------------------------------------------

for lsb_ps in (27, 36):

    def make(lsb=lsb_ps * 1e-12):
        async def run(dut):
            checks = Checks()
            bench = make_bench(dut, params(), lsb=lsb)
            seconds, record, target = await cold_start(bench, 7, 1024)
            checks.expect(seconds is not None and seconds <= COLD_START,
                          f"cold start {fmt(seconds)} (K {record[-1][2] if record else None}, target {target:.2f})")
            checks.finish(dut)
        return run

    case(f"p2_cold_start_7_1_64_lsb{lsb_ps}")(make())


# ------------------------------------------------------------------------------
# P3 status ports while the reference is stopped
# ------------------------------------------------------------------------------

@case("p3_ports_with_reference_stopped")
async def p3_ports_with_reference_stopped(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    await locked(bench)
    checks.expect(bench.outputs["lock"] == 1, "lock port low before the stop")
    stop_at = bench.now()
    bench.reference.stop(stop_at)
    back = stop_at + 20e-6
    bench.reference.start(back)
    await bench.run(back - 0.1e-6)
    ckdiv = 1.0 / bench.params["f_ref_hz"]
    lost = bench.first_change("ref_lost", 1, after=stop_at)
    dropped = bench.first_change("lock", 0, after=stop_at)
    checks.expect(lost is not None and lost[0] - stop_at <= 8 * ckdiv,
                  f"ref_lost port rose {fmt(None if lost is None else lost[0] - stop_at)} after the stop")
    checks.expect(dropped is not None and dropped[0] - stop_at <= 8 * ckdiv,
                  f"lock port fell {fmt(None if dropped is None else dropped[0] - stop_at)} after the stop")
    late = [(time, lock, lost) for time, lock, lost, *_ in bench.samples if stop_at + 8 * ckdiv < time < back]
    checks.expect(late and all(lost == 1 and lock == 0 for _, lock, lost in late),
                  "lock or ref_lost port changed while the reference was stopped")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# P5 leaving track
# ------------------------------------------------------------------------------

@case("p5_channel_write_in_track")
async def p5_channel_write_in_track(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    await locked(bench)
    checks.expect(bench.lock_since() is not None, "no lock at 7 + 31/32")
    written = bench.now()
    await control.set_channel(bench, 6, 26214)
    await bench.write(control.LMS, int(round(target_gain(bench.params, 6, 26214, bench.lsb) * 64))
                      | control.LMS_ENABLE)
    await poll(bench, written + 50e-6, every=2e-6)
    left = bench.first_change("pump_enable", 0, after=written)
    checks.expect(left is not None and left[0] - written <= 1e-6,
                  "track was not left within 1 us of the channel write")
    lock = bench.lock_since()
    checks.expect(lock is not None and lock - written <= COLD_START,
                  f"no lock at 6.4 within 40 us of the write (lock since {fmt(lock)})")
    checks.expect(abs(frequency_error(bench, 6, 26214)) < 2e-3, "the ring is not at 6.4")
    checks.finish(dut)


@case("p5_drift_out_of_window")
async def p5_drift_out_of_window(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    await locked(bench)
    checks.expect(bench.lock_since() is not None, "no lock before the drift")
    band = bench.outputs["bnd"]

    # every band slows by 30 %, beyond what vctrl can make up
    drifted = bench.now()
    for curve in bench.loop.oscillator.curves.values():
        curve[1][:] = [0.7 * value for value in curve[1]]
    await poll(bench, drifted + 70e-6, every=5e-6)
    checks.expect(bench.first_change("lock", 0, after=drifted) is not None, "lock never dropped")
    checks.expect(bench.outputs["bnd"] != band, "band search was not run again")
    lock = bench.lock_since()
    checks.expect(lock is not None and lock > drifted, "no relock after the drift")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# Q1 lock port low while training away from the channel
# ------------------------------------------------------------------------------

for label, n_int, frac in (("7_31_32", 7, 63488), ("7_1_64", 7, 1024), ("7_1_1024", 7, 64),
                           ("6_4", 6, 26214)):

    def make(n_int=n_int, frac=frac):
        async def run(dut):
            checks = Checks()
            bench = make_bench(dut, params())
            offsets = []

            def watch(bench, event):
                if event.pin == "ckdiv" and event.value == 1 and bench.outputs.get("lock"):
                    offsets.append(frequency_error(bench, n_int, frac))

            bench.watchers.append(watch)
            await start(bench, n_int, frac)
            await poll(bench, bench.release + 50e-6, every=5e-6)
            checks.expect(bench.lock_since() is not None, "no lock")
            worst = max((abs(value) for value in offsets), default=None)
            checks.expect(worst is not None and worst < 3e-3,
                          f"lock port high with the ring {worst} away from the channel")
            checks.finish(dut)
        return run

    case(f"q1_lock_low_in_training_{label}")(make())


# ------------------------------------------------------------------------------
# Q2 noiseless bbpd offset of 15 ps
# ------------------------------------------------------------------------------

for lsb_ps in (27, 36):
    for offset_ps in (15, -15):

        def make(lsb=lsb_ps * 1e-12, offset=offset_ps * 1e-12):
            async def run(dut):
                checks = Checks()
                values = quiet(params())
                bench = make_bench(dut, values, lsb=lsb, bbpd_offset=offset)
                seconds, record, target = await cold_start(bench, 7, 32768, run_for=80e-6)
                k_end = record[-1][2] if record else None
                checks.expect(k_end is not None and abs(k_end - target) <= 1.0,
                              f"K {k_end} not within 1 LSB of {target:.3f}")
                checks.finish(dut)
            return run

        case(f"q2_offset_{'p' if offset_ps > 0 else 'm'}15_lsb{lsb_ps}")(make())


# ------------------------------------------------------------------------------
# Q4 wide in the first lock cycles after a return
# ------------------------------------------------------------------------------

@case("q4_wide_after_return")
async def q4_wide_after_return(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    await locked(bench)
    checks.expect(bench.lock_since() is not None, "no lock before the outage")

    # outage of 10 us, then a 1 ns reference phase step ten cycles after the return
    period = bench.reference.period
    stop_at = bench.now() + 0.5 * period
    bench.reference.stop(stop_at)
    back = bench.reference.grid_edge(stop_at + 10e-6)
    bench.reference.start(back - 0.25 * period)
    await bench.run(back + 10 * period)
    bench.reference.first += 1e-9
    await bench.run(back + 12e-6)
    last_wide = max((time for time in bench.loop.wide_times if time > back), default=None)
    lock = bench.lock_since()
    checks.expect(last_wide is not None, "the phase step raised no wide")
    checks.expect(lock is not None and lock > back, "no relock after the return")
    if lock is not None and last_wide is not None:
        checks.expect(lock - last_wide >= (LOCK_RUN - 2) * period,
                      f"lock {fmt(lock - last_wide)} after the last wide, under {LOCK_RUN} cycles")
        checks.expect(lock - back <= RELOCK, f"relock {fmt(lock - back)} after the return")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# Reference that stops and returns
# ------------------------------------------------------------------------------

@case("reference_stops_and_returns")
async def reference_stops_and_returns(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    await locked(bench)
    checks.expect(bench.lock_since() is not None, "no lock before the stop")
    result = await relock(bench, 20e-6)
    checks.expect(result["ref_lost"], "ref_lost never set")
    checks.expect(result["relock"] is not None and result["relock"] <= RELOCK,
                  f"relock {fmt(result['relock'])}")
    word = await control.status(bench)
    checks.expect(word["lock"] == 1 and word["ref_lost"] == 0, f"status after the return {word}")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# S9 lms_enable cleared in acquire
# ------------------------------------------------------------------------------

@case("s9_lms_cleared_in_acquire_7_1_64")
async def s9_lms_cleared_in_acquire_7_1_64(dut):
    checks = Checks()
    n_int, frac = 7, 1024
    bench = make_bench(dut, params())
    offsets = []

    def watch(bench, event):
        if event.pin == "ckdiv" and event.value == 1 and bench.outputs.get("lock"):
            offsets.append(frequency_error(bench, n_int, frac))

    bench.watchers.append(watch)

    # 7 + 1/64 acquires at the training channel 7 + 1/8, and LMS is turned
    # off there, so acquire goes to track without calibrate.
    await start(bench, n_int, frac)
    await bench.run(bench.release + 30e-6, stop=lambda: bench.outputs.get("pump_enable") == 1)
    preset = target_gain(bench.params, n_int, frac, bench.params["dtc_lsb_s"])
    await bench.write(LMS, int(round(preset * GAIN_ONE)))
    await bench.run(bench.now() + 0.5e-6)
    checks.expect(sequencer_state(bench) == control.ACQUIRE and int(dut.lms_enable.value) == 0,
                  f"lms_enable was not cleared in acquire (state {sequencer_state(bench)})")

    await poll(bench, bench.release + 50e-6, every=5e-6)
    checks.expect(bench.lock_since() is not None, "no lock")
    worst = max((abs(value) for value in offsets), default=None)
    checks.expect(worst is not None and worst < 3e-3,
                  f"lock port high with the ring {worst} away from the channel")
    checks.expect(abs(frequency_error(bench, n_int, frac)) < 2e-3,
                  f"the ring ends {frequency_error(bench, n_int, frac):.4f} away from the channel")
    lock = bench.lock_since()
    dut._log.info(f"lock {fmt(None if lock is None else lock - bench.release)} after the release, "
                  f"worst offset with lock high {None if worst is None else round(worst, 5)}, "
                  f"final offset {frequency_error(bench, n_int, frac):.5f}")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# S10 power down
# ------------------------------------------------------------------------------

@case("s10_power_down_in_track")
async def s10_power_down_in_track(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    visits = state_watch(bench)
    await locked(bench)
    checks.expect(bench.lock_since() is not None and bench.outputs["oe"] == 1, "no lock and oe before power down")

    before = bench.now()
    await bench.write(CONTROL, ENABLE | OUTPUT_ENABLE | POWER_DOWN)
    written = bench.now()
    await bench.run(written + 5e-6)

    # lock and oe fall on the write, the loop logic parks, then the bias goes
    for name in ("lock", "oe"):
        fell = bench.first_change(name, 0, after=before)
        checks.expect(fell is not None and fell[0] <= written,
                      f"{name} did not fall on the power-down write (fell {since(fell, written)})")
    pump_off = bench.first_change("pump_enable", 0, after=before)
    bias_off = bench.first_change("bias_enable", 0, after=before)
    checks.expect(pump_off is not None and pump_off[0] - written <= 1e-6,
                  f"pump_enable did not fall within 1 us of the power-down write (fell {since(pump_off, written)})")
    checks.expect(bias_off is not None and bias_off[0] - written <= 1e-6,
                  f"bias_enable did not fall within 1 us of the power-down write (fell {since(bias_off, written)})")
    if pump_off is not None and bias_off is not None:
        at = bias_off[0]
        parked = {name: value_at(bench, name, at) for name in ("pump_enable", "pfd_reset", "limit", "pre", "lock", "oe")}
        state = next((state for time, state, _ in reversed(visits) if time <= at), None)
        checks.expect(parked == {"pump_enable": 0, "pfd_reset": 1, "limit": 0, "pre": 0, "lock": 0, "oe": 0}
                      and state == control.RESET_STATE,
                      f"the loop logic was not in reset when the bias fell: state {state}, {parked}")
    ticking = [time for time, *_ in bench.samples if bias_off is not None and time > bias_off[0] + 0.1e-6]
    if ticking:
        checks.expect(False, f"ckdiv still ran {fmt(ticking[-1] - bias_off[0])} after the bias fell")

    # power up: the bias returns on the write and the loop starts cold
    before = bench.now()
    await bench.write(CONTROL, ENABLE | OUTPUT_ENABLE)
    powered = bench.now()
    bias_on = bench.first_change("bias_enable", 1, after=before)
    checks.expect(bias_on is not None and bias_on[0] <= powered, "bias_enable did not rise on the write")
    await poll(bench, powered + COLD_START + 2e-6, every=5e-6)
    lock = bench.lock_since()
    checks.expect(lock is not None and lock - powered <= COLD_START,
                  f"no lock within 40 us of the power-up write (lock since {fmt(lock)})")
    dut._log.info(f"after the power-down write: pump off {since(pump_off, written)}, bias off "
                  f"{since(bias_off, written)}; lock {fmt(None if lock is None else lock - powered)} "
                  f"after the power-up write")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# S11 back-to-back writes
# ------------------------------------------------------------------------------

@case("s11_back_to_back_channel_writes")
async def s11_back_to_back_channel_writes(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    await locked(bench)
    checks.expect(bench.lock_since() is not None, "no lock at 7 + 31/32")

    # 6.4 and then 7 + 1/2 in one burst, so both cross in one word
    written = bench.now()
    await control.write_burst(bench, [(FRACTION, 26214), (INTEGER, 6), (FRACTION, 32768), (INTEGER, 7)])
    await bench.write(LMS, int(round(target_gain(bench.params, 7, 32768, bench.lsb) * GAIN_ONE)) | LMS_ENABLE)
    await poll(bench, written + COLD_START + 2e-6, every=5e-6)
    left = bench.first_change("pump_enable", 0, after=written)
    checks.expect(left is not None and left[0] - written <= 1e-6,
                  f"track was not left within 1 us of the burst (pump off {since(left, written)})")
    checks.expect((await bench.read(INTEGER), await bench.read(FRACTION)) == (7, 32768),
                  "the registers do not read back 7 + 1/2")
    lock = bench.lock_since()
    checks.expect(lock is not None and lock > written and lock - written <= COLD_START,
                  f"no lock at 7 + 1/2 within 40 us of the burst (lock since {fmt(lock)})")
    checks.expect(abs(frequency_error(bench, 7, 32768)) < 2e-3,
                  f"the ring is {frequency_error(bench, 7, 32768):.4f} away from 7 + 1/2")
    dut._log.info(f"track left {since(left, written)}, lock {fmt(None if lock is None else lock - written)} "
                  f"after the burst, offset {frequency_error(bench, 7, 32768):.5f}")
    checks.finish(dut)


@case("s11_back_to_back_restarts")
async def s11_back_to_back_restarts(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    visits = state_watch(bench)
    await locked(bench)
    checks.expect(bench.lock_since() is not None, "no lock before the restarts")

    written = bench.now()
    word = ENABLE | OUTPUT_ENABLE | RESTART
    await control.write_burst(bench, [(CONTROL, word), (CONTROL, word)])
    await poll(bench, written + COLD_START + 2e-6, every=5e-6)
    restarted = [time for time, state, _ in visits if time > written and state == control.RESET_STATE]
    checks.expect(restarted and restarted[0] - written <= 1e-6,
                  "the sequencer did not restart within 1 us of the burst")
    lock = bench.lock_since()
    checks.expect(lock is not None and lock > written and lock - written <= COLD_START,
                  f"no lock within 40 us of the restart (lock since {fmt(lock)})")
    checks.finish(dut)


@case("s11_back_to_back_starts")
async def s11_back_to_back_starts(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    visits = state_watch(bench)
    await bench.reset(control.RELEASE)
    await bench.run(bench.now() + 4 * bench.reference.period)
    await control.set_channel(bench, 7, 63488)
    await bench.write(LMS, int(round(target_gain(bench.params, 7, 63488, bench.lsb) * GAIN_ONE)) | LMS_ENABLE)
    await bench.write(control.OVERRIDE, 8 | (1 << 4) | (4 << 5) | (1 << 8))

    written = bench.now()
    word = ENABLE | OUTPUT_ENABLE | START
    await control.write_burst(bench, [(CONTROL, word), (CONTROL, word)])
    await bench.run(written + 1e-6)
    tracking = [time for time, state, _ in visits if time > written and state == control.TRACK]
    checks.expect(tracking and tracking[0] - written <= 0.5e-6,
                  "track was not entered within 0.5 us of the burst")
    pump_on = bench.first_change("pump_enable", 1, after=written)
    checks.expect(pump_on is not None and pump_on[0] - written <= 0.5e-6, "the pump was not enabled")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# S12 reference stopped in K measure and calibrate
# ------------------------------------------------------------------------------

for label, state, delay in (("kvco", control.KVCO, 2e-6), ("calibrate", control.CALIBRATE, 3e-6)):
    for span, gap in (("1us", 1e-6), ("100ms", 100e-3)):

        def make(label=label, state=state, delay=delay, gap=gap):
            async def run(dut):
                checks = Checks()
                bench = make_bench(dut, params())
                watch, stopped = stopper(in_state_for(state, delay), gap, hold_watch=True)
                bench.watchers.append(watch)
                await start(bench, 7, 63488)
                await bench.run(bench.release + 40e-6, stop=lambda: stopped["return"] is not None)
                checks.expect(stopped["return"] is not None, f"the sequencer never stayed in {label} for "
                                                             f"{fmt(delay)}")
                if stopped["return"] is not None:
                    await final_return_checks(bench, checks, stopped["return"], label)
                    stopped["watch"].stop()
                    hold_checks(bench, stopped["watch"], checks, stopped["stop"], label)
                checks.finish(dut)
            return run

        case(f"s12_stop_in_{label}_{span}", LONG_OUTAGE if gap >= 100e-3 else None)(make())


# ------------------------------------------------------------------------------
# S12 hold request
# ------------------------------------------------------------------------------

@case("s12_hold_request_in_track")
async def s12_hold_request_in_track(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    await locked(bench)
    checks.expect(bench.lock_since() is not None, "no lock before the hold request")

    watch = HoldWatch(bench)
    requested = bench.now()
    await bench.write(CONTROL, ENABLE | OUTPUT_ENABLE | HOLD_REQUEST)
    await bench.run(requested + 20e-6)
    cleared = bench.now()
    await bench.write(CONTROL, ENABLE | OUTPUT_ENABLE)
    await bench.run(cleared + RELOCK + 1e-6)
    watch.stop()

    entry = bench.first_change("pump_enable", 0, after=requested)
    checks.expect(entry is not None and entry[0] - requested <= 0.5e-6,
                  "hold was not entered within 0.5 us of the request")
    dropped = bench.first_change("lock", 0, after=requested)
    checks.expect(dropped is not None and dropped[0] - requested <= 0.5e-6, "lock port stayed high in hold")
    checks.expect(bench.first_change("oe", 0, after=requested) is None, "oe fell in a hold entered from track")
    checks.expect(bench.first_change("ref_lost", 1, after=requested) is None, "ref_lost set with ref running")
    hold_checks(bench, watch, checks, requested, "hold request")
    lock = bench.lock_since()
    checks.expect(lock is not None and cleared < lock and lock - cleared <= RELOCK,
                  f"relock {fmt(None if lock is None else lock - cleared)} after the hold request was cleared")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# S12 stale lms_fail
# ------------------------------------------------------------------------------

@case("s12_stale_lms_fail_recalibrates")
async def s12_stale_lms_fail_recalibrates(dut):
    checks = Checks()
    values = params()
    n_int, frac = 7, 63488
    bench = make_bench(dut, values, lsb=19e-12)
    visits = state_watch(bench)

    # K starts at its bound with an unreachable gain, so the first
    # calibration ends with lms_fail set
    await start(bench, n_int, frac, k_preset=GAIN_MAX)
    record = await poll(bench, bench.release + 60e-6, every=2e-6,
                        stop=lambda record: record and record[-1][1]["lms_fail"])
    checks.expect(record and record[-1][1]["lms_fail"], "lms_fail was not set by the unreachable gain")

    # The DTC becomes reachable and the preset 10 % low, then every band slows
    # by 30 %, so track times out into a new search and a new calibration.
    lsb = values["dtc_lsb_s"]
    bench.loop.dtc.lsb = bench.lsb = lsb
    target = target_gain(values, n_int, frac, lsb)
    await bench.write(LMS, int(round(0.9 * target * GAIN_ONE)) | LMS_ENABLE)
    drifted = bench.now()
    for curve in bench.loop.oscillator.curves.values():
        curve[1][:] = [0.7 * value for value in curve[1]]
    await poll(bench, drifted + 70e-6, every=5e-6)

    calibrations = [(time, following[0], following[2]) for (time, state, _), following in zip(visits, visits[1:])
                    if state == control.CALIBRATE and time > drifted]
    checks.expect(bool(calibrations), "no calibration after the drift")
    if calibrations:
        entered, left, k = calibrations[0]
        ckdiv = 1.0 / values["f_ref_hz"]
        checks.expect(left - entered >= (TRAINING - 10) * ckdiv,
                      f"the calibration after the drift lasted {fmt(left - entered)}, not {TRAINING} cycles")
        checks.expect(abs(k - target) <= 1.0, f"K {k:.3f} at the end of that calibration, target {target:.3f}")
        dut._log.info(f"calibration after the drift: {fmt(left - entered)}, K {k:.3f} for {target:.3f}")
    lock = bench.lock_since()
    checks.expect(lock is not None and lock > drifted, "no lock after the drift")
    checks.finish(dut)


# ------------------------------------------------------------------------------
# DTC trim training
# ------------------------------------------------------------------------------

def left_reset(visits, after):
    """Time of the first state change out of reset after a time, None if none."""
    return next((time for time, state, _ in visits if time > after and state != control.RESET_STATE), None)


def trim_run_watch(bench):
    """Watcher that records every ckdiv edge at which the search is requested."""
    requests = []

    def watch(bench, event):
        if event.pin == "ckdiv" and int(bench.dut.trim_run.value):
            requests.append(bench.now())

    bench.watchers.append(watch)
    return requests


async def trim_result_checks(bench, checks, visits, after, label):
    """The trained code at the exit from reset is the bench's own, and unflagged."""
    exit_time = left_reset(visits, after)
    if not checks.expect(exit_time is not None, f"{label}: the sequencer never left reset"):
        return
    code = value_at(bench, "trim", exit_time)
    expected = bench.params["dtc_trim_code"]
    checks.expect(code == expected, f"{label}: trim {code} at the exit from reset, the DTC bench trained {expected}")
    late = trim_changes(bench, exit_time)
    checks.expect(not late, f"{label}: trim moved after reset, first to {late[0][1] if late else None}")
    word = await control.trim_status(bench)
    checks.expect(word == {"trim": expected, "trim_fail": 0}, f"{label}: TRIM register reads {word}")


@case("trim_trained_in_reset_7_31_32")
async def trim_trained_in_reset_7_31_32(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    visits = state_watch(bench)
    seconds, record, target = await cold_start(bench, 7, 63488, run_for=45e-6)
    checks.expect(seconds is not None and seconds <= COLD_START,
                  f"cold start {fmt(seconds)} (K {record[-1][2] if record else None}, target {target:.2f})")
    changes = trim_changes(bench, bench.release)
    checks.expect(len(changes) >= 5, f"trim changed {len(changes)} times in training")
    await trim_result_checks(bench, checks, visits, bench.release, "cold start")
    exit_time = left_reset(visits, bench.release)
    if exit_time is not None:
        dut._log.info(f"trim {[value for _, value in changes]}, reset left {fmt(exit_time - bench.release)} "
                      f"after the release")
    checks.finish(dut)


@case("trim_waits_for_reference")
async def trim_waits_for_reference(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    visits = state_watch(bench)
    requests = trim_run_watch(bench)
    gap = 20e-6
    stopped = {}

    # The register writes need refclk, so the reference stops as soon as the
    # enable reaches the ckdiv side, before the monitor has seen 4 edges.
    def stop(bench, event):
        if not stopped and event.pin == "ckdiv" and int(bench.dut.enable.value):
            stopped["at"] = bench.now() + 0.5 * bench.reference.period
            bench.reference.stop(stopped["at"])
            bench.reference.start(bench.now() + gap)
            stopped["back"] = bench.reference.next_edge(bench.now() + gap - 1e-15)

    bench.watchers.append(stop)
    await start(bench, 7, 63488)
    await bench.run(bench.release + 5e-6, stop=lambda: "back" in stopped)
    if not checks.expect("back" in stopped, "the enable never reached the ckdiv side"):
        checks.finish(dut)
        return
    await bench.run(stopped["back"] - 0.1e-6)

    # nothing starts while the reference is away
    quiet_from = stopped["at"] + 0.5e-6
    checks.expect(not trim_changes(bench, bench.release), f"trim moved without a reference: {trim_changes(bench)}")
    checks.expect(not [time for time in requests if time > quiet_from], "the search was requested without a reference")
    checks.expect(left_reset(visits, bench.release) is None, "the sequencer left reset without a reference")
    for name, value in (("pump_enable", 0), ("bnd", 8), ("pfd_reset", 1), ("trim", control.TRIM_RESET)):
        checks.expect(bench.outputs[name] == value, f"{name} is {bench.outputs[name]} without a reference")

    await final_return_checks(bench, checks, stopped["back"], "late start")
    await trim_result_checks(bench, checks, visits, stopped["back"], "late start")
    checks.finish(dut)


# A stop during training drops the search request, which resets the search,
# and the search starts again from its MSB once the monitor sees the
# reference back. A pause too short for the monitor goes unseen by the
# sequencer, and the search must still end on the bench's code.
for label, gap in (("stop", 5e-6), ("pause", 50e-9)):

    def make(gap=gap, label=label):
        async def run(dut):
            checks = Checks()
            bench = make_bench(dut, params())
            visits = state_watch(bench)
            stopped = {}

            def stop(bench, event):
                if stopped or event.pin != "refclk" or event.value != 1:
                    return
                if int(bench.dut.trim_run.value) and len(trim_changes(bench, bench.release)) >= 2:
                    stopped["at"] = bench.now() + 0.5 * bench.reference.period
                    bench.reference.stop(stopped["at"])
                    bench.reference.start(stopped["at"] + gap)
                    stopped["back"] = bench.reference.next_edge(stopped["at"] + gap - 1e-15)

            bench.watchers.append(stop)
            await start(bench, 7, 63488)
            await bench.run(bench.release + 5e-6, stop=lambda: "back" in stopped)
            if not checks.expect("back" in stopped, "training never reached its second trial"):
                checks.finish(dut)
                return
            await bench.run(stopped["back"] + COLD_START + 2e-6)

            back = stopped["back"]
            exit_time = left_reset(visits, bench.release)
            checks.expect(exit_time is not None and exit_time > back,
                          f"reset left {fmt(None if exit_time is None else exit_time - back)} after the return")
            if label == "stop":
                checks.expect(bench.first_change("ref_lost", 1, after=stopped["at"]) is not None,
                              "ref_lost never seen")
                again = [value for _, value in trim_changes(bench, back)]
                checks.expect(again[:1] == [control.TRIM_RESET] and len(again) >= 6,
                              f"the search did not start again from its MSB: trim took {again} after the return")
            lock = bench.lock_since()
            checks.expect(lock is not None and lock - back <= COLD_START,
                          f"no lock within 40 us of the return (lock since {fmt(lock)})")
            await trim_result_checks(bench, checks, visits, back, f"reference {label}")
            dut._log.info(f"trim {[value for _, value in trim_changes(bench, bench.release)]}, "
                          f"reference {label} {fmt(stopped['at'] - bench.release)} after the release")
            checks.finish(dut)
        return run

    case(f"trim_reference_{label}_in_training")(make())


@case("trim_frozen_through_hold_and_restart")
async def trim_frozen_through_hold_and_restart(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    await locked(bench)
    checks.expect(bench.lock_since() is not None, "no lock at 7 + 31/32")
    trained = bench.outputs["trim"]
    mark = bench.now()
    requests = trim_run_watch(bench)

    # hold by request, then a restart from reset, then a channel write
    await bench.write(CONTROL, ENABLE | OUTPUT_ENABLE | HOLD_REQUEST)
    await bench.run(bench.now() + 5e-6)
    await bench.write(CONTROL, ENABLE | OUTPUT_ENABLE)
    await poll(bench, bench.now() + 10e-6, every=5e-6)
    checks.expect(bench.lock_since() is not None, "no lock after the hold")

    restart = bench.now()
    await bench.write(CONTROL, ENABLE | OUTPUT_ENABLE | RESTART)
    await poll(bench, restart + 45e-6, every=5e-6)
    lock = bench.lock_since()
    checks.expect(lock is not None and lock > restart, "no lock after the restart")

    written = bench.now()
    await control.set_channel(bench, 6, 26214)
    await bench.write(LMS, int(round(target_gain(bench.params, 6, 26214, bench.lsb) * GAIN_ONE)) | LMS_ENABLE)
    await poll(bench, written + 45e-6, every=5e-6)
    lock = bench.lock_since()
    checks.expect(lock is not None and lock > written, "no lock after the channel write")

    moved = trim_changes(bench, mark)
    checks.expect(not moved, f"trim moved from {trained}: {moved[:4]}")
    checks.expect(not requests, f"the search was requested {fmt(requests[0] - mark) if requests else ''} after lock")
    word = await control.trim_status(bench)
    checks.expect(word["trim"] == trained, f"TRIM register reads {word}, trained {trained}")
    checks.finish(dut)


# A replica that is late at every code, or at none, ends the search at a
# bound with trim_fail set, and the sequencer carries on.
for label, replica in (("slow", 40e-9), ("fast", 8e-9)):

    def make(label=label, replica=replica):
        async def run(dut):
            checks = Checks()
            values = params()
            values["dtc_replica_s"] = replica
            bench = make_bench(dut, values)
            visits = state_watch(bench)
            await start(bench, 7, 63488)
            await bench.run(bench.release + 3e-6)
            word = await control.trim_status(bench)
            bound = 31 if label == "slow" else 0
            checks.expect(word == {"trim": bound, "trim_fail": 1}, f"TRIM register reads {word}")
            checks.expect(left_reset(visits, bench.release) is not None, "the sequencer stayed in reset")
            checks.finish(dut)
        return run

    case(f"trim_out_of_range_{label}_replica")(make())


@case("trim_override_skips_training")
async def trim_override_skips_training(dut):
    checks = Checks()
    bench = make_bench(dut, params())
    visits = state_watch(bench)
    requests = trim_run_watch(bench)
    await bench.reset(control.RELEASE)
    await bench.run(bench.now() + 4 * bench.reference.period)
    await bench.write(control.OVERRIDE, 0x0088 | (9 << control.TRIM_SHIFT) | control.TRIM_OVERRIDE)
    checks.expect(bench.outputs["trim"] == 9, f"trim port {bench.outputs['trim']} after the override")
    await control.set_channel(bench, 7, 63488)
    await bench.write(CONTROL, ENABLE | OUTPUT_ENABLE)
    await bench.run(bench.now() + 3e-6)
    checks.expect(left_reset(visits, bench.release) is not None, "the sequencer stayed in reset")
    # The request lasts for the search reset's two ref edges and the done
    # flag's synchroniser, about 8 ckdiv cycles, where a search takes 30 ref cycles.
    checks.expect(len(requests) <= 12, f"the search was requested for {len(requests)} ckdiv cycles")
    values = [value for _, value in trim_changes(bench, bench.release)]
    checks.expect(values == [9], f"trim took {values} after the release")
    word = await control.trim_status(bench)
    checks.expect(word == {"trim": 9, "trim_fail": 0}, f"TRIM register reads {word}")
    checks.finish(dut)


# The DTC at twice the LSB that the K preset assumes, as a servo drifted in
# hold would leave it. Every edge still fires at tt, but the residue is
# cancelled twice over, so acquire never locks and LMS never starts.
@case("dtc_gain_doubled_no_lock", LONG_RUN)
async def dtc_gain_doubled_no_lock(dut):
    checks = Checks()
    values = params()
    bench = make_bench(dut, values, lsb=2 * values["dtc_lsb_s"])
    await start(bench, 7, 63488, k_preset=target_gain(values, 7, 63488, values["dtc_lsb_s"]))
    record = await poll(bench, bench.release + 90e-6, every=5e-6)
    checks.expect(not any(lock for _, lock, *_ in bench.samples), "the lock port rose")
    checks.expect(record and record[-1][1]["acquire_fail"], "acquire_fail not set in 90 us")
    dut._log.info(f"{len(bench.loop.dropped_edges)} edges lost at the fall of reload, "
                  f"{len(bench.loop.wide_times)} wide samples")
    checks.finish(dut)
