# ==============================================================================
# cases.py  self-checking cases of the control logic
# ==============================================================================

import copy

import cocotb

from bench.logic import control
from bench.logic.control import (
    CONTROL,
    ENABLE,
    INTEGER,
    OUTPUT_ENABLE,
    cold_start,
    make_bench,
    params,
    poll,
    relock,
    start,
    target_gain,
)

COLD_START = 40e-6
RELOCK     = 5e-6
STEP_V     = 10e-3
LOCK_RUN   = 128
CASES      = []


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


def case(name):
    """Register a coroutine as the cocotb test of that name."""
    def register(function):
        function.__name__ = function.__qualname__ = name
        test = cocotb.test(name=name)(function)
        globals()[name] = test
        CASES.append(name)
        return test
    return register


def quiet(values):
    """Noiseless parameters: no DTC ramp noise."""
    values = copy.deepcopy(values)
    values["dtc_noise_s_rms"] = 0.0
    return values


def fmt(value, scale=1e6, unit="us"):
    return "none" if value is None else f"{value * scale:.2f} {unit}"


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

            case(name)(make())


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

def stopper(condition, gap):
    """Watcher that stops the reference once condition(bench) holds."""
    state = {"done": False, "return": None}

    def watch(bench, event):
        if state["done"] or not condition(bench):
            return
        state["done"] = True
        now = bench.now()
        period = bench.reference.period
        bench.reference.stop(now + 0.5 * period)
        back = now + gap
        bench.reference.start(back)
        state["return"] = bench.reference.next_edge(back - 1e-15)
    return watch, state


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
    await start(bench, 7, 63488)
    await poll(bench, bench.release + 45e-6, every=5e-6)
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
            await start(bench, 7, 63488)
            await poll(bench, bench.release + 45e-6, every=5e-6)
            checks.expect(bench.lock_since() is not None, "no lock before the outage")
            result = await relock(bench, outage)
            checks.expect(result["relock"] is not None and result["relock"] <= RELOCK,
                          f"relock {fmt(result['relock'])} after the return")
            checks.expect(result["step"] is not None and abs(result["step"]) <= STEP_V,
                          f"held vctrl step {fmt(result['step'], 1e3, 'mV')}")
            checks.expect(result["ref_lost"], "ref_lost never set")
            dut._log.info(f"relock {fmt(result['relock'])}, held step {fmt(result['step'], 1e3, 'mV')}")
            checks.finish(dut)
        return run

    case(f"dr9_relock_{label}")(make())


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
    await start(bench, 7, 63488)
    await poll(bench, bench.release + 45e-6, every=5e-6)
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
    await start(bench, 7, 63488)
    await poll(bench, bench.release + 45e-6, every=5e-6)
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
    await start(bench, 7, 63488)
    await poll(bench, bench.release + 45e-6, every=5e-6)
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
    await start(bench, 7, 63488)
    await poll(bench, bench.release + 45e-6, every=5e-6)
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
    await start(bench, 7, 63488)
    await poll(bench, bench.release + 45e-6, every=5e-6)
    checks.expect(bench.lock_since() is not None, "no lock before the stop")
    result = await relock(bench, 20e-6)
    checks.expect(result["ref_lost"], "ref_lost never set")
    checks.expect(result["relock"] is not None and result["relock"] <= RELOCK,
                  f"relock {fmt(result['relock'])}")
    word = await control.status(bench)
    checks.expect(word["lock"] == 1 and word["ref_lost"] == 0, f"status after the return {word}")
    checks.finish(dut)
