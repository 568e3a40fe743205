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
TRIM     = 0xA

ENABLE        = 1 << 0
HOLD_REQUEST  = 1 << 1
RESTART       = 1 << 2
START         = 1 << 3
OUTPUT_ENABLE = 1 << 4
POWER_DOWN    = 1 << 5
LMS_ENABLE    = 1 << 13

# trim override in OVERRIDE
TRIM_SHIFT    = 9
TRIM_OVERRIDE = 1 << 14
TRIM_RESET    = 16

# sequencer state codes
RESET_STATE = 0
SEARCH      = 1
KVCO        = 2
ACQUIRE     = 3
CALIBRATE   = 4
TRACK       = 5
HOLD        = 6

GAIN_ONE  = 64
GAIN_MAX  = 126
FRAC_ONE  = 1 << 16
POLL      = 0.5e-6

RELEASE   = 200e-9
REF_FIRST = 100e-9

# outputs that hold keeps still with K, and the cycles before it ties vctrl
FROZEN      = ("bnd", "icp", "n", "code", "trim")
HOLD_TIE    = 50000
TIE_SLACK   = 0.03
SETTLE_KICK = 0.2e-6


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


def decode_trim(word):
    return {"trim": word & 31, "trim_fail": (word >> 5) & 1}


# ------------------------------------------------------------------------------
# Bench set-up
# ------------------------------------------------------------------------------

def make_bench(dut, values, lsb=None, bbpd_offset=None, bbpd_noise=None, leak_sign=-1,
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


async def write_burst(bench, writes, timeout=20e-6):
    """Register writes on consecutive refclk cycles, so they cross as one word."""
    operations = [{"write": True, "address": address, "data": data, "done": False}
                  for address, data in writes]
    bench.operations.extend(operations)
    await bench.run(bench.now() + timeout, stop=lambda: operations[-1]["done"])
    if not all(operation["done"] for operation in operations):
        raise HarnessError("a burst of register writes did not complete (ref stopped?)")


async def status(bench):
    return decode_status(await bench.read(STATUS))


async def gain(bench):
    return (await bench.read(GAIN)) / GAIN_ONE


async def trim_status(bench):
    return decode_trim(await bench.read(TRIM))


def trim_changes(bench, after=0.0):
    """(time, trim) of every change of the trim port after a time."""
    return [(time, value) for time, name, value, _ in bench.changes if name == "trim" and time > after]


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


def sequencer_state(bench):
    """State code of the sequencer, read inside the logic."""
    return int(bench.dut.control.state_code.value)


def state_watch(bench):
    """Watcher that records (time, state, K) at every change of the sequencer state."""
    visits = []

    def watch(bench, event):
        if event.pin != "ckdiv":
            return
        state = sequencer_state(bench)
        if not visits or visits[-1][1] != state:
            visits.append((bench.now(), state, int(bench.dut.gain_loop.gain.value) / GAIN_ONE))

    bench.watchers.append(watch)
    return visits


class HoldWatch:
    """Every change of the state, band, icp, N, code, pre and K from its start.

    Value-change triggers see the changes inside a free run too, where the
    bench itself reads the outputs only between segments. Each signal stops
    being watched after LIMIT changes, which a frozen hold never reaches.
    Each change is kept with the loop's vctrl at the time it was seen.
    """

    LIMIT = 64

    def __init__(self, bench):
        import cocotb
        self.bench = bench
        handles = {name: getattr(bench.dut, name) for name in FROZEN + ("pre",)}
        handles["K"] = bench.dut.gain_loop.gain
        handles["state"] = bench.dut.control.state_code
        now = bench.now()
        self.changes = [(now, name, int(handle.value), bench.loop.vctrl) for name, handle in handles.items()]
        self.tasks = [cocotb.start_soon(self._watch(name, handle)) for name, handle in handles.items()]

    async def _watch(self, name, handle):
        for _ in range(self.LIMIT):
            await handle.value_change
            self.changes.append((self.bench.now(), name, int(handle.value), self.bench.loop.vctrl))

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def value(self, name, time):
        """Value of a watched signal at a time, after the changes at that time."""
        return next((value for moment, which, value, _ in reversed(self.changes)
                     if which == name and moment <= time), None)

    def between(self, names, start, end):
        """Changes of the named signals strictly inside (start, end)."""
        return [(time, name, value) for time, name, value, _ in self.changes
                if start < time < end and name in names]

    def hold(self, after):
        """(entry, end, vctrl at the entry) of the first hold after a time, None if none.

        The hold ends at the next change of state, or at the last change seen.
        """
        states = sorted((time, value, vctrl) for time, name, value, vctrl in self.changes if name == "state")
        for index, (time, value, vctrl) in enumerate(states):
            if value == HOLD and time > after:
                end = states[index + 1][0] if index + 1 < len(states) else max(moment for moment, *_ in self.changes)
                return time, end, vctrl
        return None


def value_at(bench, name, time):
    """Value of a traced output at a time, from the bench's record of changes."""
    value = None
    for moment, which, level, _ in bench.changes:
        if moment > time:
            break
        if which == name:
            value = level
    return value


def hold_checks(bench, watch, checks, after, label="hold", still=False):
    """Frozen codes and the vctrl tie over the first hold after a time.

    Band, icp, N, code and K must not move between the edge that enters hold
    and the edge that leaves it. pre must stay off for HOLD_TIE held ckdiv
    periods and then tie vctrl once, within TIE_SLACK of that time. With
    still the hold has not ended yet and runs to the present time.
    """
    found = watch.hold(after)
    if not checks.expect(found is not None, f"{label}: hold was never entered"):
        return
    entered, end, vctrl = found
    if still and watch.value("state", bench.now()) == HOLD:
        end = bench.now()

    moved = watch.between(FROZEN + ("K",), entered, end)
    if moved:
        names = ", ".join(sorted({name for _, name, _ in moved}))
        checks.expect(False, f"{label}: {names} moved in hold, first {(moved[0][0] - entered) * 1e6:.3f} us "
                             f"after the entry")

    # Held ckdiv period from the frozen N and band and the mean frequency up
    # to the tie. vctrl is taken from the bench's samples after the entry,
    # because a hold entered with the pump unlimited starts with a kick on
    # C2 that relaxes within some 100 ns.
    n_held, band = watch.value("n", entered), watch.value("bnd", entered)
    ties = watch.between(("pre",), entered, end)
    until = ties[0][0] if ties else end
    levels = [level for time, *_, level in bench.samples if entered + SETTLE_KICK < time < until] or [vctrl]
    frequency = sum(bench.loop.oscillator.frequency(band, level) for level in levels) / len(levels)
    tie = HOLD_TIE * 2 * n_held / frequency
    offsets = [(round((time - entered) * 1e6, 1), value) for time, _, value in ties]
    bench.dut._log.info(f"{label}: hold {(end - entered) * 1e6:.1f} us, N {n_held}, band {band}, "
                        f"tie expected at {tie * 1e6:.1f} us, pre changes {offsets}")
    early = [time for time, _, _ in ties if time - entered < (1 - TIE_SLACK) * tie]
    checks.expect(not early, f"{label}: pre changed before {HOLD_TIE} held cycles ({tie * 1e6:.1f} us): {offsets}")
    if end - entered > (1 + TIE_SLACK) * tie:
        tied = len(ties) == 1 and ties[0][2] != 0 and ties[0][0] - entered <= (1 + TIE_SLACK) * tie
        checks.expect(tied, f"{label}: pre changes in a hold of {(end - entered) * 1e3:.3f} ms were {offsets}, "
                            f"not one tie at {tie * 1e6:.1f} us")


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
    edge to hold entry, whether ref_lost was seen, the stop time, the
    changes of trim from the stop on and the HoldWatch of the outage.
    """
    period = bench.reference.period
    stop_at = bench.now() + 0.5 * period
    bench.reference.stop(stop_at)
    back = bench.reference.grid_edge(stop_at + outage)
    bench.reference.start(back - 0.25 * period)
    watch = HoldWatch(bench)
    await bench.run(back + after)
    watch.stop()

    vctrl_before = None
    for time, vctrl in reversed(bench.loop.ref_edges):
        if time < stop_at:
            vctrl_before = vctrl
            break
    hold = bench.first_change("pump_enable", 0, after=stop_at)
    lost = bench.first_change("ref_lost", 1, after=stop_at)
    lock = bench.lock_since()
    result = {
        "trim_moved": trim_changes(bench, stop_at),
        "relock": None if lock is None or lock < back else lock - back,
        "step": None if hold is None or vctrl_before is None else hold[1] - vctrl_before,
        "ref_lost": lost is not None,
        "return": back,
        "stop": stop_at,
        "watch": watch,
    }
    return result
