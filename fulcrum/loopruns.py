# ==============================================================================
# loopruns.py  short-run checks of the closed loop
# ==============================================================================

import argparse
import sys

import numpy as np

from fulcrum.measure import F_REF, MeasureError, channel_frequency, read_wrdata, rising

COLUMNS = ("ref", "fbdtc", "ckvco", "vctrl")


def short_run(time, ref, fbdtc, ckvco, vctrl, vdd, f_channel, release, cycles):
    """Count and correction sign of a few reference cycles started near lock.

    Count: every feedback period, in oscillator periods, is 2 (N_int + F)
    within a quarter of a prescaled period, because the DTC makes the
    feedback edges evenly spaced while the counter alternates N.
    Sign: vctrl moves the way that removes the first phase error (feedback
    early means a fast oscillator, so vctrl must fall).
    """
    level = vdd / 2.0
    t_ref = rising(time, ref, level)
    t_fb = rising(time, fbdtc, level)
    t_vco = rising(time, ckvco, level)

    t_ref = t_ref[t_ref > release]
    if t_ref.size < cycles + 1:
        raise MeasureError(f"{t_ref.size} reference edges after the release, {cycles + 1} needed")
    t_ref = t_ref[:cycles + 1]

    # The feedback edges are taken in order from the one nearest the first
    # reference edge, so a miscounting divider cannot re-pair them.
    first = int(np.argmin(np.abs(t_fb - t_ref[0]))) if t_fb.size else 0
    t_pair = t_fb[first:first + cycles + 1]
    if t_pair.size < cycles + 1:
        raise MeasureError(f"{t_pair.size} feedback edges from the first paired one, {cycles + 1} needed")
    errors = t_pair - t_ref

    expected = 2.0 * f_channel / (2.0 * F_REF)
    deviations = []
    for start, stop in zip(t_pair[:-1], t_pair[1:]):
        inside = t_vco[(t_vco >= start) & (t_vco <= stop)]
        if inside.size < 2:
            raise MeasureError("fewer than two oscillator edges in a feedback period")
        vco_period = (inside[-1] - inside[0]) / (inside.size - 1)
        deviations.append((stop - start) / vco_period - expected)
    deviations = np.array(deviations)

    def vctrl_at(moment):
        return float(np.interp(moment, time, vctrl))

    # Both samples sit 5 ns before a reference edge, between pump pulses.
    start_level = vctrl_at(t_ref[0] - 5e-9)
    end_level = vctrl_at(t_ref[-1] - 5e-9)
    change = end_level - start_level
    sign_ok = errors[0] != 0 and change != 0 and np.sign(change) == np.sign(errors[0])

    return {
        "short_count_errors": int(np.sum(np.abs(deviations) > 0.5)),
        "short_period_dev_max": float(np.max(np.abs(deviations))),
        "short_first_error_ps": float(errors[0] * 1e12),
        "short_last_error_ps": float(errors[-1] * 1e12),
        "short_dvctrl_mv": float(change * 1e3),
        "short_sign_ok": int(sign_ok),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.loopruns")
    commands = parser.add_subparsers(dest="command", required=True)

    short = commands.add_parser("short", help="count and correction sign of a short run")
    short.add_argument("data")
    short.add_argument("--vdd", type=float, required=True)
    short.add_argument("--n-int", type=int, required=True)
    short.add_argument("--frac", type=int, required=True)
    short.add_argument("--f-ref", type=float, default=F_REF)
    short.add_argument("--release", type=float, required=True, help="PFD release in s")
    short.add_argument("--cycles", type=int, default=10)

    options = parser.parse_args(argv)
    try:
        if not (np.isfinite(options.vdd) and options.vdd > 0):
            raise MeasureError("--vdd must be a positive number")
        if options.cycles < 2:
            raise MeasureError("--cycles must be at least 2")
        time, signals = read_wrdata(options.data, list(COLUMNS))
        figures = short_run(time, signals["ref"], signals["fbdtc"], signals["ckvco"],
                            signals["vctrl"], options.vdd,
                            channel_frequency(options.n_int, options.frac, options.f_ref),
                            options.release, options.cycles)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
