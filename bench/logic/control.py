# ==============================================================================
# control.py  register access and common runs of the logic bench
# ==============================================================================

import os

from fulcrum.harness import Bench, HarnessError
from fulcrum.timeloop import Reference, load_params

# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------
CONTROL  = 0x0
FRACTION = 0x1
INTEGER  = 0x2
DIVIDER  = 0x3
LMS      = 0x4
OVERRIDE = 0x5
STATUS   = 0x8
GAIN     = 0x9

ENABLE        = 1 << 0
HOLD_REQUEST  = 1 << 1
RESTART       = 1 << 2
START         = 1 << 3
OUTPUT_ENABLE = 1 << 4
LMS_ENABLE    = 1 << 13

GAIN_ONE  = 64
GAIN_MAX  = 126
FRAC_ONE  = 1 << 16
POLL      = 0.5e-6

RELEASE   = 200e-9
REF_FIRST = 100e-9


def params():
    path = os.environ.get("TIMELOOP_PARAMS")
    if not path:
        raise HarnessError("TIMELOOP_PARAMS is not set")
    return load_params(path)


def channel_value(n_int, frac):
    return n_int + frac / FRAC_ONE


def target_gain(params, n_int, frac, lsb):
    """T_ckp / t_lsb at the channel, in LSB."""
    return 1.0 / (params["f_ref_hz"] * channel_value(n_int, frac)) / lsb


def decode_status(word):
    return {
        "lock":          word & 1,
        "lms_fail":      (word >> 1) & 1,
        "ref_lost":      (word >> 2) & 1,
        "channel_error": (word >> 3) & 1,
        "acquire_fail":  (word >> 4) & 1,
        "state":         (word >> 5) & 7,
        "band":          (word >> 8) & 15,
        "icp":           (word >> 12) & 7,
    }


# ------------------------------------------------------------------------------
# Bench set-up
# ------------------------------------------------------------------------------

def make_bench(dut, values, lsb=None, bbpd_offset=None, bbpd_noise=0.0, leak_sign=-1,
               windows=None, vctrl=None, seed=None):
    """Bench on the corner's parameters.

    A bbpd_offset given here is the bbpd's offset to the pump's lock point,
    as the design review states its cases. Without it the bbpd has the
    bench's measured offset and the pump its measured lock point.
    """
    reference = Reference(values["f_ref_hz"], first=REF_FIRST, windows=windows)
    return Bench(dut, values, reference=reference, lsb=lsb, bbpd_offset=bbpd_offset,
                 bbpd_noise=bbpd_noise, offset_to_lock_point=bbpd_offset is not None,
                 leak_sign=leak_sign, vctrl=vctrl, seed=seed)


async def set_channel(bench, n_int, frac, check=True):
    await bench.write(FRACTION, frac)
    await bench.write(INTEGER, n_int)
    if check:
        held = (await bench.read(INTEGER), await bench.read(FRACTION))
        if held != (n_int, frac):
            raise HarnessError(f"channel {n_int} + {frac}/65536 written, {held[0]} + {held[1]}/65536 read back")


async def start(bench, n_int, frac, k_preset=None, lms=True):
    """Reset, then channel, K preset and enable, as firmware would write them.

    The K preset is T_ckp / t_lsb from the corner's measured LSB, whatever
    LSB the bench's DTC has.
    """
    await bench.reset(RELEASE)

    # The register block leaves reset two refclk edges after rst_n.
    await bench.run(bench.now() + 4 * bench.reference.period)
    if k_preset is None:
        k_preset = target_gain(bench.params, n_int, frac, bench.params["dtc_lsb_s"])
    word = min(int(round(k_preset * GAIN_ONE)), GAIN_MAX * GAIN_ONE)
    await set_channel(bench, n_int, frac)
    await bench.write(LMS, word | (LMS_ENABLE if lms else 0))
    await bench.write(CONTROL, ENABLE | OUTPUT_ENABLE)


async def status(bench):
    return decode_status(await bench.read(STATUS))


async def gain(bench):
    return (await bench.read(GAIN)) / GAIN_ONE


async def poll(bench, until, every=POLL, stop=None):
    """Run to until, reading status and K every poll interval.

    Returns [(time, status, K)]. A read that cannot complete (reference
    stopped) is skipped.
    """
    record = []
    while bench.now() < until:
        await bench.run(min(bench.now() + every, until))
        if stop is not None and stop(record):
            break
        if bench.now() >= until or not bench.reference.running(bench.now()):
            continue
        word = await status(bench)
        record.append((bench.now(), word, await gain(bench)))
    return record


def converged_since(record, target, tolerance=1.0):
    """First poll time after which K stays within tolerance of target, None if it ends outside."""
    since = None
    for time, _, k in record:
        if abs(k - target) <= tolerance:
            if since is None:
                since = time
        else:
            since = None
    return since


# ------------------------------------------------------------------------------
# Cold start and relock
# ------------------------------------------------------------------------------

async def cold_start(bench, n_int, frac, run_for=60e-6, k_preset=None):
    """Reset release to lock with K within 1 LSB of T_ckp / t_lsb.

    Returns (seconds or None, record, target). The figure is the later of
    the lock port's last rise and the first poll after which K stays
    within 1 LSB, so it is rounded up to the poll interval.
    """
    await start(bench, n_int, frac, k_preset=k_preset)
    target = target_gain(bench.params, n_int, frac, bench.lsb)
    record = await poll(bench, bench.release + run_for)
    lock = bench.lock_since()
    converged = converged_since(record, target)
    if lock is None or converged is None or not record or record[-1][1]["lms_fail"]:
        return None, record, target
    return max(lock, converged) - bench.release, record, target


async def relock(bench, outage, after=10e-6):
    """Stop the reference in track for the outage and time its return to lock.

    Returns a dict with the relock time (None if the lock port is not high
    and steady at the end), the held vctrl step from the last reference
    edge to hold entry, and whether ref_lost was seen.
    """
    period = bench.reference.period
    stop_at = bench.now() + 0.5 * period
    bench.reference.stop(stop_at)
    back = bench.reference.grid_edge(stop_at + outage)
    bench.reference.start(back - 0.25 * period)
    await bench.run(back + after)

    vctrl_before = None
    for time, vctrl in reversed(bench.loop.ref_edges):
        if time < stop_at:
            vctrl_before = vctrl
            break
    hold = bench.first_change("pump_enable", 0, after=stop_at)
    lost = bench.first_change("ref_lost", 1, after=stop_at)
    lock = bench.lock_since()
    result = {
        "relock": None if lock is None or lock < back else lock - back,
        "step": None if hold is None or vctrl_before is None else hold[1] - vctrl_before,
        "ref_lost": lost is not None,
        "return": back,
    }
    return result
