# ==============================================================================
# loopmodel.py  loop transfer functions, bandwidth and phase margin
# ==============================================================================

"""Linear phase-domain model of the type-II, third-order charge-pump loop.

    G(s) = I_cp / (2 pi) * Z(s) * 2 pi K_vco / s * 1 / (2 N) * exp(-s T_ref / 2)

    Z(s) = (R1 + 1 / (s C1)) || 1 / (s C2)
         = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))

K_vco is in Hz/V, and N = N_int + F is the ratio after the divide-by-2, so the
oscillator is divided by 2 N on its way to the PFD. The PFD and pump sample
once a reference period, which is modelled as a delay of half a period. It is
evaluated exactly on the j omega axis (exp(-j omega T_ref / 2)), so no Pade
approximation enters. The closed loop is H = G / (1 + G), normalised to 1 at
DC, and its bandwidth is the highest frequency where |H| falls through -3 dB.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from fulcrum import collect
from fulcrum import params as params_module

F_REF = 50e6
CHANNEL_LOW = 6.4
CHANNEL_HIGH = 8.0
CHANNEL_STEP = 0.05

# Sequencer's icp choice: I_cp K_vco within +-13 % of 6 mA MHz/V
GAIN_TARGET = 6e-3 * 1e6
GAIN_TOLERANCE = 0.13
ICP_NOMINAL_A = 10e-6
ICP_RATIO = 1.22
KVCO_LOW_V = 0.45
KVCO_HIGH_V = 0.75
KVCO_TAPS = (6, 10)
KVCO_COUNT_CYCLES = 128
OPEN_LOOP_N = 9
VCTRL_LOW = 0.3
VCTRL_HIGH = 0.9

SEARCH_LOW_HZ = 1e3
SEARCH_HIGH_HZ = 1e9


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------

def filter_impedance(s, r1, c1, c2):
    """Z(s) of R1 + 1/(s C1) in parallel with 1/(s C2)."""
    s = np.asarray(s, dtype=complex)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, kvco, n, r1, c1, c2, f_ref=F_REF, delay=True):
    """G(j 2 pi f) of the loop at the PFD."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    gain = icp / (2 * math.pi) * filter_impedance(s, r1, c1, c2) * 2 * math.pi * kvco / s / (2 * n)
    if delay:
        gain = gain * np.exp(-s / (2 * f_ref))
    return gain


def closed_loop(f, *args, **kwargs):
    """H = G / (1 + G), the reference-to-output response normalised to 1 at DC."""
    gain = open_loop(f, *args, **kwargs)
    return gain / (1 + gain)


def crossover(icp, kvco, n, r1, c1, c2, f_ref=F_REF, delay=True):
    """Frequency in Hz where |G| = 1. |G| falls monotonically, so it is unique."""
    def log_magnitude(f):
        return math.log(abs(open_loop(f, icp, kvco, n, r1, c1, c2, f_ref, delay)))
    if log_magnitude(SEARCH_LOW_HZ) <= 0 or log_magnitude(SEARCH_HIGH_HZ) >= 0:
        raise ModelError("open-loop gain does not cross unity between 1 kHz and 1 GHz")
    return brentq(log_magnitude, SEARCH_LOW_HZ, SEARCH_HIGH_HZ, xtol=1e-3, rtol=1e-12)


def phase_margin(icp, kvco, n, r1, c1, c2, f_ref=F_REF, delay=True):
    """180 degrees plus the phase of G at crossover."""
    f_c = crossover(icp, kvco, n, r1, c1, c2, f_ref, delay)

    # The delay can carry the phase past -180 degrees, so it is added unwrapped.
    phase = math.degrees(np.angle(open_loop(f_c, icp, kvco, n, r1, c1, c2, f_ref, delay=False)))
    if delay:
        phase -= 180.0 * f_c / f_ref
    return 180.0 + phase


def bandwidth(icp, kvco, n, r1, c1, c2, f_ref=F_REF, delay=True):
    """Highest frequency in Hz where |H| falls through 1/sqrt(2)."""
    level = 1 / math.sqrt(2)
    grid = np.logspace(math.log10(SEARCH_LOW_HZ), math.log10(min(SEARCH_HIGH_HZ, f_ref)), 2000)
    magnitude = np.abs(closed_loop(grid, icp, kvco, n, r1, c1, c2, f_ref, delay))
    above = np.flatnonzero(magnitude >= level)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ModelError("closed-loop response has no -3 dB point below the reference")
    low, high = grid[above[-1]], grid[above[-1] + 1]

    def excess(f):
        return abs(closed_loop(f, icp, kvco, n, r1, c1, c2, f_ref, delay)) - level
    return brentq(excess, low, high, xtol=1e-3, rtol=1e-12)


def loop_figures(icp, kvco, n, r1, c1, c2, f_ref=F_REF):
    return {
        "crossover_hz": crossover(icp, kvco, n, r1, c1, c2, f_ref),
        "pm_deg": phase_margin(icp, kvco, n, r1, c1, c2, f_ref),
        "bw_hz": bandwidth(icp, kvco, n, r1, c1, c2, f_ref),
    }


# ------------------------------------------------------------------------------
# Oscillator and sequencer
# ------------------------------------------------------------------------------

def band_points(points):
    vctrl = np.array([point[0] for point in points], dtype=float)
    f_vco = np.array([point[1] for point in points], dtype=float)
    return vctrl, f_vco


def band_window(points, low=VCTRL_LOW, high=VCTRL_HIGH):
    """Frequencies the band reaches with vctrl inside the pump's window."""
    vctrl, f_vco = band_points(points)
    return np.interp(low, vctrl, f_vco), np.interp(high, vctrl, f_vco)


def vctrl_at(points, frequency):
    vctrl, f_vco = band_points(points)
    return float(np.interp(frequency, f_vco, vctrl))


def local_kvco(points, frequency):
    """Slope in Hz/V of the tuning segment that holds the frequency."""
    vctrl, f_vco = band_points(points)
    index = int(np.clip(np.searchsorted(f_vco, frequency) - 1, 0, len(f_vco) - 2))
    return (f_vco[index + 1] - f_vco[index]) / (vctrl[index + 1] - vctrl[index])


def counted_kvco(points, vdd, f_ref=F_REF):
    """K_vco as the sequencer measures it. With the loop open the counter divides
    by 9, and ckdiv edges are counted over 128 reference cycles at the ladder
    taps 6/16 and 10/16 of vdd. The count difference is taken over the nominal
    0.3 V between the taps, because the logic does not know vdd."""
    vctrl, f_vco = band_points(points)
    low, high = KVCO_TAPS[0] / 16 * vdd, KVCO_TAPS[1] / 16 * vdd
    if vctrl[0] > low or vctrl[-1] < high:
        raise ModelError(f"tuning points do not span {low:.3f} to {high:.3f} V")
    resolution = 2 * OPEN_LOOP_N * f_ref / KVCO_COUNT_CYCLES
    counts = [math.floor(np.interp(v, vctrl, f_vco) / resolution) for v in (low, high)]
    return (counts[1] - counts[0]) * resolution / (KVCO_HIGH_V - KVCO_LOW_V)


def icp_choice(kvco):
    """The icp code whose nominal current 10 uA * 1.22^code brings I_cp K_vco nearest
    6 mA MHz/V. Codes 0 and 7 are taken at the ends even outside +-13 %."""
    if not kvco > 0:
        raise ModelError(f"K_vco of {kvco:g} Hz/V cannot set the pump current")
    codes = np.arange(params_module.ICP_CODES)
    errors = np.abs(np.log(ICP_NOMINAL_A * ICP_RATIO**codes * kvco / GAIN_TARGET))
    return int(codes[np.argmin(errors)])


def channels(low=CHANNEL_LOW, high=CHANNEL_HIGH, step=CHANNEL_STEP):
    count = int(round((high - low) / step))
    return np.linspace(low, high, count + 1)


def bands_in_use(bands, frequency):
    """Bands whose vctrl window reaches the frequency."""
    names = []
    for name, points in bands.items():
        low, high = band_window(points)
        if low <= frequency <= high:
            names.append(name)
    return sorted(names, key=int)


# ------------------------------------------------------------------------------
# Loop parameters from the block stages
# ------------------------------------------------------------------------------

def stage_params(folder, vdd, f_ref=F_REF):
    """The parameters that the loop gain reads, from the stage folders osc,
    cp_dc, cp_load and lf_check. The pump's output capacitance (cvctrl_ff, the
    AC run of bench/cp_tran.sp) sits across C2, as in the parameter file of
    the model bench."""
    folder = Path(folder)
    try:
        logs = {stage: collect.read_figures(folder / stage / "run.log")
                for stage in ("cp_dc", "cp_load", "lf_check")}
        r1 = collect.figure(logs["lf_check"], "r1_kohm", "lf_check") * 1e3
        c1 = collect.figure(logs["lf_check"], "c1_pf", "lf_check") * 1e-12
        c2 = (collect.figure(logs["lf_check"], "c2_pf", "lf_check") * 1e-12
              + collect.figure(logs["cp_load"], "cvctrl_ff", "cp_load") * 1e-15)
        loop = {
            "vdd": params_module._in_range(vdd, *params_module.SCALARS["vdd"], "vdd"),
            "f_ref_hz": params_module._in_range(f_ref, *params_module.SCALARS["f_ref_hz"], "f_ref_hz"),
            "bands": collect.read_osc_table(folder / "osc" / "osc_table.txt"),
            "icp_up_a": params_module._currents(collect.pump_currents(logs["cp_dc"], "up"), "icp_up_a"),
            "icp_dn_a": params_module._currents(collect.pump_currents(logs["cp_dc"], "dn"), "icp_dn_a"),
        }
        for key, value in (("r1_ohm", r1), ("c1_f", c1), ("c2_f", c2)):
            loop[key] = params_module._in_range(value, *params_module.SCALARS[key], key)
        for name, points in loop["bands"].items():
            params_module._pairs(points, f"bands[{name}]", (0.0, loop["vdd"]), params_module.OSC_FREQUENCY, 2)
            frequencies = [point[1] for point in points]
            if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
                raise ModelError(f"band {name} of the oscillator stage does not rise with vctrl")
    except (collect.CollectError, params_module.ParamsError) as error:
        raise ModelError(str(error)) from None
    if loop["c2_f"] >= loop["c1_f"]:
        raise ModelError("C2 with the pump's capacitance is not smaller than C1")
    return loop


# ------------------------------------------------------------------------------
# Sweep over channels and bands
# ------------------------------------------------------------------------------

def settings(params, channel_grid=None):
    """Band, icp code, I_cp and K_vco of every channel and band in use, as the
    sequencer sets them at the corner's own supply."""
    f_ref = params["f_ref_hz"]
    grid = channels() if channel_grid is None else np.asarray(channel_grid, dtype=float)
    rows = []
    for channel in grid:
        frequency = 2 * channel * f_ref
        names = bands_in_use(params["bands"], frequency)
        if not names:
            raise ModelError(f"no band reaches {frequency / 1e6:.3f} MHz (channel {channel:.4f})")
        for name in names:
            points = params["bands"][name]
            code = icp_choice(counted_kvco(points, params["vdd"], f_ref))
            rows.append({"channel": float(channel), "band": int(name), "icp_code": code,
                         "icp_a": 0.5 * (params["icp_up_a"][code] + params["icp_dn_a"][code]),
                         "kvco_hz_per_v": local_kvco(points, frequency),
                         "vctrl_v": vctrl_at(points, frequency)})
    return rows


def sweep(params, channel_grid=None, gain_scale=1.0):
    """Loop figures for every channel and band in use, with the sequencer's icp.
    gain_scale multiplies I_cp K_vco (1.0 for the design)."""
    rows = []
    for row in settings(params, channel_grid):
        row["kvco_hz_per_v"] *= gain_scale
        figures = loop_figures(row["icp_a"], row["kvco_hz_per_v"], row["channel"], params["r1_ohm"],
                               params["c1_f"], params["c2_f"], params["f_ref_hz"])
        rows.append({**row, **figures})
    return rows


def summary(rows):
    if not rows:
        raise ModelError("no channel and band to summarise")
    bw = [row["bw_hz"] for row in rows]
    pm = [row["pm_deg"] for row in rows]
    return {
        "bw_min_mhz": min(bw) / 1e6,
        "bw_max_mhz": max(bw) / 1e6,
        "pm_min_deg": min(pm),
        "loop_cases": len(rows),
    }


def worst_rows(rows):
    return {
        "bw_min": min(rows, key=lambda row: row["bw_hz"]),
        "bw_max": max(rows, key=lambda row: row["bw_hz"]),
        "pm_min": min(rows, key=lambda row: row["pm_deg"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.loopmodel",
                                     description="Bandwidth and phase margin over every channel and band in use.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("params", nargs="?", help="parameter JSON of one corner")
    source.add_argument("--stages", help="folder of the osc, cp_dc, cp_load and lf_check stages")
    parser.add_argument("--vdd", type=float, help="supply of the corner, with --stages")
    parser.add_argument("--f-ref", type=float, default=F_REF, help="reference frequency, with --stages")
    parser.add_argument("--step", type=float, default=CHANNEL_STEP, help="channel grid step")
    args = parser.parse_args(argv)
    if args.stages and args.vdd is None:
        parser.error("--stages needs --vdd")
    try:
        if args.stages:
            data = stage_params(args.stages, args.vdd, args.f_ref)
        else:
            data = params_module.load(args.params)
        rows = sweep(data, channels(step=args.step))
        figures = summary(rows)
    except (params_module.ParamsError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, row in worst_rows(rows).items():
        print(f"# {name}: channel {row['channel']:.3f} band {row['band']} icp {row['icp_code']} "
              f"K_vco {row['kvco_hz_per_v'] / 1e6:.1f} MHz/V crossover {row['crossover_hz'] / 1e6:.3f} MHz "
              f"bw {row['bw_hz'] / 1e6:.3f} MHz pm {row['pm_deg']:.1f} deg")
    print(f"bw_min_mhz = {figures['bw_min_mhz']:.4f}")
    print(f"bw_max_mhz = {figures['bw_max_mhz']:.4f}")
    print(f"pm_min_deg = {figures['pm_min_deg']:.3f}")
    print(f"loop_cases = {figures['loop_cases']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
