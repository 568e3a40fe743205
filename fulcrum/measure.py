# ==============================================================================
# measure.py  lock figures from ngspice wrdata files
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

F_REF = 50e6
FRAC_BITS = 16
LOCK_CYCLES = 64


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated between samples."""
    time, value = _check_waveform(time, value)
    if not np.isfinite(level):
        raise MeasureError("crossing level is not finite")

    # A sample exactly at the level counts as above, so a flat top is one edge.
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"unknown edge '{edge}' (rise or fall)")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def rising(time, value, level):
    return crossings(time, value, level, "rise")


def falling(time, value, level):
    return crossings(time, value, level, "fall")


# ------------------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------------------

def channel_frequency(n_int, frac, f_ref=F_REF):
    """Oscillator frequency of a channel, frac in units of 2^-16."""
    if not 0 <= frac < 2**FRAC_BITS:
        raise MeasureError(f"fraction {frac} outside 0 to {2**FRAC_BITS - 1}")
    return 2.0 * (n_int + frac / 2**FRAC_BITS) * f_ref


def modulator_period(frac):
    """Reference cycles after which the first-order modulator repeats."""
    if not 0 <= frac < 2**FRAC_BITS:
        raise MeasureError(f"fraction {frac} outside 0 to {2**FRAC_BITS - 1}")
    return 2**FRAC_BITS // math.gcd(frac, 2**FRAC_BITS)


def lock_cycles(frac, minimum=LOCK_CYCLES):
    """Whole modulator periods that cover at least minimum reference cycles."""
    if minimum < 1:
        raise MeasureError("the lock window needs at least one cycle")
    period = modulator_period(frac)
    return period * -(-minimum // period)


def nearest_errors(t_ref, t_fb):
    """Signed t_fb - t_ref for every ref edge, paired with the nearest fb edge."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_fb = np.asarray(t_fb, dtype=float)
    if t_fb.size == 0:
        raise MeasureError("no feedback edges to pair with the reference")
    after = np.clip(np.searchsorted(t_fb, t_ref), 0, t_fb.size - 1)
    before = np.clip(after - 1, 0, t_fb.size - 1)
    late = t_fb[after] - t_ref
    early = t_fb[before] - t_ref
    return np.where(np.abs(early) < np.abs(late), early, late)


def lock_window(t_ref, cycles=LOCK_CYCLES):
    """The last cycles + 1 reference edges, bounding the last cycles periods."""
    if t_ref.size < cycles + 1:
        raise MeasureError(
            f"{t_ref.size} usable reference edges, {cycles + 1} needed for "
            f"{cycles} cycles")
    return t_ref[-(cycles + 1):]


def mean_frequency(t_rise, start, stop):
    """Cycles between the first and last edge inside [start, stop], over their span."""
    inside = t_rise[(t_rise >= start) & (t_rise <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two oscillator edges in the lock window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def step_trajectory(time, ref, fbdtc, vdd, release):
    """Reference-edge times after the release and t_fbdtc - t_ref at each.

    The last edge is dropped when its feedback edge may fall after the end
    of the record, as in the lock figures.
    """
    level = vdd / 2.0
    t_ref = rising(time, ref, level)
    t_fb = rising(time, fbdtc, level)
    t_ref = t_ref[(t_ref > release) & (t_ref < time[-1] - 0.5 / F_REF)]
    if t_ref.size < 2:
        raise MeasureError(f"{t_ref.size} reference edges after the release, at least 2 needed")
    return t_ref, nearest_errors(t_ref, t_fb)


def lock_figures(time, ref, fbdtc, ckvco, vdd, f_channel, cycles=LOCK_CYCLES):
    level = vdd / 2.0
    t_ref = rising(time, ref, level)
    t_fb = rising(time, fbdtc, level)
    t_vco = rising(time, ckvco, level)

    # Drop ref edges within half a period of the end of the record, because
    # their feedback edge may fall after the last sample and pair wrongly.
    if t_ref.size >= 2:
        half_period = 0.5 * np.median(np.diff(t_ref))
        t_ref = t_ref[t_ref <= time[-1] - half_period]
    window = lock_window(t_ref, cycles)
    half_period = 0.5 * np.median(np.diff(window))

    near = t_fb[(t_fb >= window[0] - half_period) & (t_fb <= window[-1] + half_period)]
    if near.size == 0:
        raise MeasureError("no feedback edges in the lock window")
    errors = nearest_errors(window[1:], t_fb)
    worst = np.argmax(np.abs(errors))

    f_mean = mean_frequency(t_vco, window[0], window[-1])
    figures = {
        "lock_phase_ps": abs(errors[worst]) * 1e12,
        "lock_phase_mean_ps": np.mean(errors) * 1e12,
        "lock_freq_ppm": abs(f_mean / f_channel - 1.0) * 1e6,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, names, single_scale=False):
    """Time and named columns of a wrdata file (time, value pairs by default)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    expected = len(names) + 1 if single_scale else 2 * len(names)

    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != expected:
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} columns, {expected} expected "
                    f"for {', '.join(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]
        raise MeasureError(f"{path}: NaN or infinite value in sample {row + 1}")

    if single_scale:
        time = table[:, 0]
        values = table[:, 1:]
    else:
        time = table[:, 0]
        if not np.array_equal(table[:, 0::2], np.repeat(time[:, None], len(names), axis=1)):
            raise MeasureError(f"{path}: the time columns of the pairs differ")
        values = table[:, 1::2]
    if np.any(np.diff(time) <= 0):
        row = np.flatnonzero(np.diff(time) <= 0)[0]
        raise MeasureError(f"{path}: time does not increase at sample {row + 2}")
    return time, {name: values[:, k] for k, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    lock = commands.add_parser("lock", help="phase and frequency error at lock")
    lock.add_argument("data", help="ngspice wrdata file")
    lock.add_argument("--columns", default="ref,fbdtc,ckvco,vctrl",
                      help="signal names in file order, one time, value pair each "
                           "(default: ref,fbdtc,ckvco,vctrl)")
    lock.add_argument("--single-scale", action="store_true",
                      help="one time column, then the values (wr_singlescale)")
    lock.add_argument("--vdd", type=float, required=True, help="supply in V")
    lock.add_argument("--n-int", type=int, required=True, help="integer part N_int")
    lock.add_argument("--frac", type=int, required=True, help="fraction F in units of 2^-16")
    lock.add_argument("--f-ref", type=float, default=F_REF, help="reference in Hz")
    lock.add_argument("--min-cycles", type=int, default=LOCK_CYCLES,
                      help="fewest reference cycles in the window, which is rounded "
                           "up to whole modulator periods (default: 64)")

    trajectory = commands.add_parser("trajectory", help="phase error at every reference edge")
    trajectory.add_argument("data", help="ngspice wrdata file")
    trajectory.add_argument("--columns", default="ref,fbdtc,ckvco,vctrl",
                            help="signal names in file order (default: ref,fbdtc,ckvco,vctrl)")
    trajectory.add_argument("--vdd", type=float, required=True, help="supply in V")
    trajectory.add_argument("--release", type=float, required=True,
                            help="time from which reference edges count, in s")
    trajectory.add_argument("--out", required=True, help="two-column file: time_s error_s")
    return parser


def _trajectory(options):
    names = [name.strip() for name in options.columns.split(",")]
    for needed in ("ref", "fbdtc"):
        if needed not in names:
            raise MeasureError(f"--columns must name {needed}")
    if not (np.isfinite(options.vdd) and options.vdd > 0):
        raise MeasureError("--vdd must be a positive number")
    time, signals = read_wrdata(options.data, names)
    t_ref, errors = step_trajectory(time, signals["ref"], signals["fbdtc"], options.vdd,
                                    options.release)
    lines = ["# time_s error_s (t_fbdtc - t_ref at each reference edge)"]
    lines += [f"{edge:.9e} {error:.6e}" for edge, error in zip(t_ref, errors)]
    Path(options.out).write_text("\n".join(lines) + "\n")
    return {"trajectory_edges": int(t_ref.size)}


def _lock(options):
    names = [name.strip() for name in options.columns.split(",")]
    for needed in ("ref", "fbdtc", "ckvco"):
        if needed not in names:
            raise MeasureError(f"--columns must name {needed}")
    if not (np.isfinite(options.vdd) and options.vdd > 0):
        raise MeasureError("--vdd must be a positive number")

    f_channel = channel_frequency(options.n_int, options.frac, options.f_ref)
    cycles = lock_cycles(options.frac, options.min_cycles)
    time, signals = read_wrdata(options.data, names, options.single_scale)
    figures = lock_figures(time, signals["ref"], signals["fbdtc"], signals["ckvco"],
                           options.vdd, f_channel, cycles)
    figures["lock_cycles"] = cycles
    return figures


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        figures = _trajectory(options) if options.command == "trajectory" else _lock(options)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
