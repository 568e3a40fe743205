# ==============================================================================
# loopruns.py  checks of the closed-loop transistor runs
# ==============================================================================

import argparse
import sys

import numpy as np

from fulcrum.measure import MeasureError, falling, read_wrdata, rising

COLUMNS = ("ref", "fbdtc", "ckvco", "vctrl", "reload",
           "n3", "n2", "n1", "n0",
           "code6", "code5", "code4", "code3", "code2", "code1", "code0", "pfd_reset",
           "pump_enable")

COUNT_TOLERANCE = 0.1
DRIFT_CYCLES = 3
DRIFT_LIMIT_PS = 2.0


# ------------------------------------------------------------------------------
# Free-running core and preset
# ------------------------------------------------------------------------------

def free_frequency(t_vco, start, stop):
    """Mean oscillator frequency over [start, stop] and the change between its halves."""
    if not stop > start:
        raise MeasureError("the free-running window is empty")
    middle = 0.5 * (start + stop)

    def mean(first, last):
        inside = t_vco[(t_vco >= first) & (t_vco <= last)]
        if inside.size < 3:
            raise MeasureError("fewer than three oscillator edges in the free-running window")
        return (inside.size - 1) / (inside[-1] - inside[0])

    whole = mean(start, stop)
    change = mean(middle, stop) / mean(start, middle) - 1.0
    return whole, change


def band_frequency(fit, vctrl):
    """Frequency of the oscillator bench's band at vctrl, interpolated in its points.

    fit holds (vctrl, frequency) points of one band from the oscillator
    bench, and vctrl must lie within them.
    """
    points = np.asarray(fit, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 2:
        raise MeasureError("the band fit needs at least two (vctrl, frequency) points")
    points = points[np.argsort(points[:, 0])]
    if np.any(np.diff(points[:, 1]) <= 0):
        raise MeasureError("the band fit does not rise with vctrl")
    if not (np.isfinite(vctrl) and points[0, 0] <= vctrl <= points[-1, 0]):
        raise MeasureError(f"vctrl of {vctrl:.4f} V lies outside the band fit")
    return float(np.interp(vctrl, points[:, 0], points[:, 1]))


def window_mean(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the window lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def drifts(time, signals, moment, presets):
    """Change of every preset node from its preset to moment, in V."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError("the drift moment lies outside the record")
    missing = sorted(set(presets) - set(signals))
    if missing:
        raise MeasureError(f"no column for the preset of {', '.join(missing)}")
    return {name: float(np.interp(moment, time, signals[name])) - value
            for name, value in presets.items()}


# ------------------------------------------------------------------------------
# DTC settling before the logic starts
# ------------------------------------------------------------------------------

def dtc_drift(t_reload, t_fb, stop, cycles=DRIFT_CYCLES):
    """Largest change of the reload-to-fbdtc delay over the last cycles before stop.

    The logic is held in reset until stop, so every edge has code 0 and the
    delay moves only while the DTC is still settling.
    """
    delays = []
    for edge in t_reload[t_reload < stop]:
        following = t_fb[t_fb > edge]
        if following.size and following[0] < stop:
            delays.append(following[0] - edge)
    delays = np.array(delays)
    if delays.size < cycles + 1:
        raise MeasureError(
            f"{delays.size} DTC edges before the logic starts, {cycles + 1} needed")
    recent = delays[-(cycles + 1):]
    return float(np.max(np.abs(np.diff(recent)))), float(recent[-1])


# ------------------------------------------------------------------------------
# Count and sign after the release
# ------------------------------------------------------------------------------

def word(time, bits, moment, level):
    """Unsigned word of bit waveforms (MSB first) sampled at moment."""
    value = 0
    for bit in bits:
        value = 2 * value + int(np.interp(moment, time, bit) > level)
    return value


def count_check(time, signals, vdd, t_lsb, t_pair):
    """Deviation of every feedback period from its count and codes, in VCO periods.

    The period that ends at feedback edge k lasts n ckp periods, with n as
    loaded at reload k - 1, plus (code_k - code_(k-1)) LSB, with each code
    as applied at its own reload.
    """
    level = vdd / 2.0
    t_vco = rising(time, signals["ckvco"], level)
    t_reload = rising(time, signals["reload"], level)
    n_bits = [signals[f"n{bit}"] for bit in (3, 2, 1, 0)]
    code_bits = [signals[f"code{bit}"] for bit in range(6, -1, -1)]

    loads = []
    for edge in t_pair:
        before = t_reload[t_reload < edge]
        if before.size == 0:
            raise MeasureError("a feedback edge has no reload edge before it")
        moment = before[-1]
        loads.append((word(time, n_bits, moment, level), word(time, code_bits, moment, level)))

    deviations = []
    for k in range(1, len(t_pair)):
        start, stop = t_pair[k - 1], t_pair[k]
        inside = t_vco[(t_vco >= start) & (t_vco <= stop)]
        if inside.size < 2:
            raise MeasureError("fewer than two oscillator edges in a feedback period")
        t_vco_period = (inside[-1] - inside[0]) / (inside.size - 1)
        n_count = loads[k - 1][0]
        expected = 2 * n_count * t_vco_period + (loads[k][1] - loads[k - 1][1]) * t_lsb
        deviations.append((stop - start - expected) / t_vco_period)
    return np.array(deviations), loads


# ------------------------------------------------------------------------------
# Track entry of the whole logic
# ------------------------------------------------------------------------------

def track_entry(time, signals, vdd, release):
    """Time at which the logic entered track, from pump_enable.

    The whole logic raises pump_enable on the ckdiv edge that enters track
    and aligns the modulator. It must stay high from there past the release.
    """
    level = vdd / 2.0
    rises = rising(time, signals["pump_enable"], level)
    rises = rises[rises < release]
    if rises.size == 0 or np.interp(release, time, signals["pump_enable"]) < level:
        raise MeasureError("the logic did not enter track before the release")
    falls = falling(time, signals["pump_enable"], level)
    if np.any(falls > rises[-1]):
        raise MeasureError("pump_enable fell after the logic entered track")
    return float(rises[-1])


# ------------------------------------------------------------------------------
# Pairing of the first reference edge
# ------------------------------------------------------------------------------

def pairing(time, signals, vdd, release):
    """PFD release and the feedback edges it meets before the paired one.

    The deck ends the PFD reset half a reference period before the feedback
    edge that the first reference edge after the release is paired with (the
    feedback edge nearest it). Any other feedback edge between the end of the
    reset and the paired edge reaches the PFD without a reference edge and
    drives the pump for a whole period.
    """
    level = vdd / 2.0
    t_ref = rising(time, signals["ref"], level)
    t_ref = t_ref[t_ref > release]
    t_fb = rising(time, signals["fbdtc"], level)
    ends = falling(time, signals["pfd_reset"], level)
    if ends.size != 1:
        raise MeasureError(f"the PFD reset ends {ends.size} times, once expected")
    if t_ref.size == 0 or t_fb.size == 0:
        raise MeasureError("no reference or feedback edge after the release")
    paired = t_fb[int(np.argmin(np.abs(t_fb - t_ref[0])))]
    if not ends[0] < min(paired, t_ref[0]):
        raise MeasureError("the PFD leaves reset after the first paired edges")
    unpaired = int(np.sum((t_fb > ends[0]) & (t_fb < paired)))
    return {"unpaired_edges": unpaired, "pfd_release_ns": float(ends[0] * 1e9)}


def short_run(time, signals, vdd, release, cycles, t_lsb):
    """Count, codes, first error and correction sign of a few reference cycles from lock.

    transistor_errors counts the periods off their count and codes, plus one
    when the correction has the wrong sign.
    """
    level = vdd / 2.0
    t_ref = rising(time, signals["ref"], level)
    t_fb = rising(time, signals["fbdtc"], level)

    t_ref = t_ref[t_ref > release]
    if t_ref.size < cycles + 1:
        raise MeasureError(f"{t_ref.size} reference edges after the release, {cycles + 1} needed")
    t_ref = t_ref[:cycles + 1]

    # Feedback edges are taken in order from the one nearest the first
    # reference edge, so a miscounting divider cannot re-pair them.
    if t_fb.size == 0:
        raise MeasureError("no feedback edges")
    first = int(np.argmin(np.abs(t_fb - t_ref[0])))
    t_pair = t_fb[first:first + cycles + 1]
    if t_pair.size < cycles + 1:
        raise MeasureError(f"{t_pair.size} feedback edges from the first paired one, {cycles + 1} needed")
    errors = t_pair - t_ref

    deviations, loads = count_check(time, signals, vdd, t_lsb, t_pair)
    worst = int(np.argmax(np.abs(deviations)))

    def vctrl_at(moment):
        return float(np.interp(moment, time, signals["vctrl"]))

    # Both samples sit 5 ns before a reference edge, between pump pulses.
    # Feedback late means a slow oscillator, so vctrl must rise.
    change = vctrl_at(t_ref[-1] - 5e-9) - vctrl_at(t_ref[0] - 5e-9)
    sign_ok = errors[0] != 0 and change != 0 and np.sign(change) == np.sign(errors[0])

    # Period k runs on the count loaded at reload k - 1 and moves the code
    # from code k - 1 to code k.
    counts = np.array([count for count, _ in loads[:-1]])
    codes = np.array([code for _, code in loads])
    steps = np.abs(np.diff(codes))
    count_errors = int(np.sum(np.abs(deviations) > COUNT_TOLERANCE))

    return {
        "transistor_errors": count_errors + (0 if sign_ok else 1),
        "count_errors": count_errors,
        "count_dev_max": float(deviations[worst]),
        "count_codes_moved": int(np.sum(steps != 0)),
        "code_step_min": int(np.min(steps)),
        "code_max": int(np.max(codes)),
        "count_low": int(np.min(counts)),
        "count_high": int(np.max(counts)),
        "first_error_ps": float(errors[0] * 1e12),
        "last_error_ps": float(errors[-1] * 1e12),
        "dvctrl_mv": float(change * 1e3),
        "sign_ok": int(sign_ok),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _positive(name, value):
    if not (np.isfinite(value) and value > 0):
        raise MeasureError(f"--{name} must be a positive number")


def _columns(text):
    return [name.strip() for name in text.split(",")]


def _presets(pairs):
    presets = {}
    for pair in pairs:
        name, _, value = pair.partition("=")
        try:
            presets[name] = float(value)
        except ValueError:
            raise MeasureError(f"--preset needs name=volts, not '{pair}'") from None
    return presets


def _free(options):
    _positive("vdd", options.vdd)
    time, signals = read_wrdata(options.data, _columns(options.columns))
    level = options.vdd / 2.0
    t_vco = rising(time, signals["ckvco"], level)
    frequency, change = free_frequency(t_vco, options.start, options.stop)
    figures = {"free_mhz": frequency / 1e6, "free_change_ppm": change * 1e6}

    # The free-running core is held against the oscillator bench at the
    # vctrl it actually had over the window, which presets the transistor runs.
    if options.fit is not None:
        values = [float(value) for value in options.fit.replace(",", " ").split()]
        if len(values) % 2:
            raise MeasureError("--fit needs vctrl, frequency pairs")
        vctrl = window_mean(time, signals["vctrl"], options.start, options.stop)
        bench = band_frequency(np.reshape(values, (-1, 2)), vctrl)
        figures["vctrl_window_v"] = vctrl
        figures["bench_mhz"] = bench / 1e6
        figures["free_offset_pct"] = (frequency / bench - 1.0) * 100.0
    if options.logic_start is not None:
        t_reload = rising(time, signals["reload"], level)
        t_fb = rising(time, signals["fbdtc"], level)
        drift, delay = dtc_drift(t_reload, t_fb, options.logic_start, options.drift_cycles)
        figures["dtc_drift_ps"] = drift * 1e12
        figures["dtc_delay_ns"] = delay * 1e9
    return figures


def _drift(options):
    presets = _presets(options.preset)
    if not presets:
        raise MeasureError("--preset names no node")
    time, signals = read_wrdata(options.data, _columns(options.columns))
    changes = drifts(time, signals, options.at, presets)
    return {f"drift_{name}_mv": value * 1e3 for name, value in changes.items()}


def pfd_release(time, signals, vdd):
    """The one falling edge of pfd_reset, where the PFD leaves reset."""
    ends = falling(time, signals["pfd_reset"], vdd / 2.0)
    if ends.size != 1:
        raise MeasureError(f"the PFD reset ends {ends.size} times, once expected")
    return float(ends[0])


def _short(options):
    _positive("vdd", options.vdd)
    _positive("lsb", options.lsb)
    if options.cycles < 2:
        raise MeasureError("--cycles must be at least 2")
    time, signals = read_wrdata(options.data, list(COLUMNS))
    release = options.release
    if release is None:
        release = pfd_release(time, signals, options.vdd)
    figures = short_run(time, signals, options.vdd, release, options.cycles, options.lsb)
    level = options.vdd / 2.0

    # The codes stay at 0 until the logic starts them: at the rst_n release
    # given, or else at the track entry of the whole logic.
    start = options.logic_start
    if start is None:
        start = track_entry(time, signals, options.vdd, release)
        figures["track_entry_ns"] = start * 1e9
    drift, delay = dtc_drift(rising(time, signals["reload"], level),
                             rising(time, signals["fbdtc"], level),
                             start, options.drift_cycles)
    figures["dtc_drift_ps"] = drift * 1e12
    figures["dtc_delay_ns"] = delay * 1e9
    figures.update(pairing(time, signals, options.vdd, release))
    return figures


def _pairing(options):
    _positive("vdd", options.vdd)
    time, signals = read_wrdata(options.data, _columns(options.columns))
    return pairing(time, signals, options.vdd, options.release)


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.loopruns")
    commands = parser.add_subparsers(dest="command", required=True)

    free = commands.add_parser("free", help="free-running frequency, preset and DTC drift")
    free.add_argument("data")
    free.add_argument("--columns", default=",".join(COLUMNS))
    free.add_argument("--vdd", type=float, required=True)
    free.add_argument("--start", type=float, required=True, help="window start in s")
    free.add_argument("--stop", type=float, required=True, help="window end in s")
    free.add_argument("--logic-start", type=float, help="rst_n release in s, for the DTC drift")
    free.add_argument("--drift-cycles", type=int, default=DRIFT_CYCLES)
    free.add_argument("--fit", help="band points of the oscillator bench 'vctrl,Hz, vctrl,Hz, ...'")

    short = commands.add_parser("short", help="count, first error and sign of a short run")
    short.add_argument("data")
    short.add_argument("--vdd", type=float, required=True)
    short.add_argument("--release", type=float,
                       help="PFD release in s; without it, the fall of pfd_reset")
    short.add_argument("--logic-start", type=float,
                       help="rst_n release in s; without it, the track entry read from pump_enable")
    short.add_argument("--lsb", type=float, required=True, help="DTC LSB in s")
    short.add_argument("--cycles", type=int, default=10)
    short.add_argument("--drift-cycles", type=int, default=DRIFT_CYCLES)

    drift = commands.add_parser("drift", help="change of preset nodes up to a moment")
    drift.add_argument("data")
    drift.add_argument("--columns", required=True, help="node names in file order")
    drift.add_argument("--at", type=float, required=True, help="moment in s")
    drift.add_argument("--preset", action="append", default=[], help="name=volts, repeated")

    paired = commands.add_parser("pairing", help="feedback edges the PFD meets unpaired")
    paired.add_argument("data")
    paired.add_argument("--columns", default=",".join(COLUMNS))
    paired.add_argument("--vdd", type=float, required=True)
    paired.add_argument("--release", type=float, required=True, help="run's stop for the placement in s")
    return parser


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        if options.command == "free":
            figures = _free(options)
        elif options.command == "drift":
            figures = _drift(options)
        elif options.command == "pairing":
            figures = _pairing(options)
        else:
            figures = _short(options)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    prefix = "short_" if options.command == "short" else ""
    for name, value in figures.items():
        text = f"{value}" if isinstance(value, int) else f"{value:.4f}"
        print(f"{prefix}{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
