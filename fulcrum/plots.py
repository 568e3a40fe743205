# ==============================================================================
# plots.py  plots for the datasheet
# ==============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from fulcrum.measure import MeasureError, nearest_errors, read_wrdata, rising


def save(figure, axes, title, output):
    if title:
        axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def lock_transient(data, output, vdd, columns=("ref", "fbdtc", "ckvco", "vctrl"), title=None, start=0.0):
    time, signals = read_wrdata(data, list(columns))
    level = vdd / 2.0
    t_ref = rising(time, signals["ref"], level)
    t_fb = rising(time, signals["fbdtc"], level)
    if t_ref.size == 0 or t_fb.size == 0:
        raise MeasureError("no reference or feedback edges to plot")
    t_ref = t_ref[t_ref > start]
    if t_ref.size == 0:
        raise MeasureError("no reference edges after the start")
    errors = nearest_errors(t_ref, t_fb)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)
    top.plot(time * 1e6, signals["vctrl"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(t_ref * 1e6, errors * 1e12, ".-", markersize=3, linewidth=0.6)
    bottom.axhline(100, color="tab:red", linewidth=0.6, linestyle="--")
    bottom.axhline(-100, color="tab:red", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("t_fb - t_ref (ps)")
    bottom.set_xlabel("time (µs)")
    bottom.grid(True, alpha=0.3)
    save(figure, top, title, output)


def tuning_curves(table, output, title=None):
    """Frequency against vctrl for every band, from the oscillator bench's table."""
    try:
        rows = np.loadtxt(table, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{table}: {error}") from None
    if rows.shape[1] != 3 or rows.shape[0] < 2:
        raise MeasureError(f"{table}: expected rows of band, vctrl and MHz")

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for band in np.unique(rows[:, 0]):
        points = rows[rows[:, 0] == band]
        points = points[np.argsort(points[:, 1])]
        axes.plot(points[:, 1], points[:, 2], ".-", linewidth=0.8, markersize=3)
    axes.axhspan(640, 800, color="tab:green", alpha=0.12)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(True, alpha=0.3)
    save(figure, axes, title, output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    lock = commands.add_parser("lock", help="vctrl and PFD phase error against time")
    lock.add_argument("data", help="wrdata file with ref, fbdtc, ckvco and vctrl")
    lock.add_argument("output", help="PNG file")
    lock.add_argument("--vdd", type=float, required=True)
    lock.add_argument("--title", default=None)
    lock.add_argument("--start", type=float, default=0.0,
                      help="plot phase errors of reference edges after this time (s)")
    lock.add_argument("--columns", default="ref,fbdtc,ckvco,vctrl",
                      help="signal names in file order (default: ref,fbdtc,ckvco,vctrl)")
    tuning = commands.add_parser("tuning", help="tuning curves of every band")
    tuning.add_argument("table", help="osc_table.txt of the oscillator bench")
    tuning.add_argument("output", help="PNG file")
    tuning.add_argument("--title", default=None)
    options = parser.parse_args(argv)
    try:
        if options.command == "tuning":
            tuning_curves(options.table, options.output, title=options.title)
            return 0
        columns = tuple(name.strip() for name in options.columns.split(","))
        for needed in ("ref", "fbdtc", "vctrl"):
            if needed not in columns:
                raise MeasureError(f"--columns must name {needed}")
        lock_transient(options.data, options.output, options.vdd, columns=columns,
                       title=options.title, start=options.start)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
