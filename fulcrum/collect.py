# ==============================================================================
# collect.py  block bench logs to the parameter JSON
# ==============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

from fulcrum import params

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# codes at which bench/dtc.sp measures the delay
DTC_CODES = (0, 1, 2, 3, 4, 8, 15, 16, 31, 32, 48, 63, 64, 65, 80, 96, 112, 125, 126, 127)

# Assumed input-referred noise of the bbpd. No bench measures it, because its deck is a noiseless transient.
BBPD_NOISE_S_RMS = 1e-12


class CollectError(Exception):
    pass


# ------------------------------------------------------------------------------
# Stage logs
# ------------------------------------------------------------------------------

def read_figures(path):
    """Every 'name = number' line of a log. A name printed twice with two values is refused."""
    path = Path(path)
    if not path.is_file():
        raise CollectError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if name in found and found[name] != value:
            found[name] = math.nan
        else:
            found[name] = value
    return found


def figure(figures, name, stage):
    if name not in figures:
        raise CollectError(f"stage {stage} printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise CollectError(f"stage {stage} printed {name} with more than one value")
    return value


def read_osc_table(path):
    """Tuning points {band: [[vctrl, Hz], ...]} from osc_table.txt (band, vctrl, MHz)."""
    path = Path(path)
    if not path.is_file():
        raise CollectError(f"no oscillator table {path}")
    bands = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            band, vctrl, mhz = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise CollectError(f"{path} line {number} is not 'band vctrl MHz': '{line}'") from None
        bands.setdefault(str(band), []).append([vctrl, mhz * 1e6])
    if not bands:
        raise CollectError(f"{path} holds no tuning points")
    return {band: sorted(points) for band, points in bands.items()}


def pump_currents(figures, side):
    """Currents of the 8 icp codes at vctrl 0.6 V; icp_up_<c>_ua or icp_up_code<c>_ua."""
    currents = []
    for code in range(params.ICP_CODES):
        names = [f"icp_{side}_{code}_ua", f"icp_{side}_code{code}_ua"]
        present = [name for name in names if name in figures]
        if not present:
            raise CollectError(f"stage cp_dc printed no {names[0]}")
        currents.append(figure(figures, present[0], "cp_dc") * 1e-6)
    return currents


def lock_points(figures):
    """{code: [[vctrl, s], ...]} from lock_point_code<c>_<vvv>_ps, vvv in hundredths of a volt."""
    tables = {}
    for name in figures:
        match = re.fullmatch(r"lock_point_code(\d)_(\d{3})_ps", name)
        if match:
            point = [int(match.group(2)) / 100.0, figure(figures, name, "cp_tran") * 1e-12]
            tables.setdefault(match.group(1), []).append(point)
    codes = [str(code) for code in range(params.ICP_CODES)]
    missing = [code for code in codes if code not in tables]
    if missing:
        raise CollectError(f"stage cp_tran printed no lock_point_code<c>_<vvv>_ps for icp code(s) "
                           f"{', '.join(missing)}")
    volts = sorted({point[0] for table in tables.values() for point in table})
    for code in codes:
        tables[code].sort()
        if tables[code][0][0] > 0.3 or tables[code][-1][0] < 0.9:
            raise CollectError(f"stage cp_tran lock points of icp code {code} do not cover vctrl 0.3 to 0.9 V")
        absent = [v for v in volts if v not in [point[0] for point in tables[code]]]
        if absent:
            raise CollectError(f"stage cp_tran printed no lock point of icp code {code} at vctrl "
                               f"{', '.join(f'{v:.2f}' for v in absent)} V, which the other codes have")
    return {code: tables[code] for code in codes}


def dtc_inl_table(figures):
    """[[code, LSB], ...] from inl_code_<code>_lsb, every measured code present."""
    missing = [code for code in DTC_CODES if f"inl_code_{code}_lsb" not in figures]
    if missing:
        raise CollectError(f"stage dtc printed no inl_code_<code>_lsb for code(s) {', '.join(map(str, missing))}")
    return [[code, figure(figures, f"inl_code_{code}_lsb", "dtc")] for code in DTC_CODES]


def ladder_resistance(figures, r1, c2):
    """Thevenin resistance of the preset ladder at a tap, the larger of the two
    steps of bench/cp_pre.sp.

    Half a microsecond into a step the ladder's current flows through R1 into
    C1 and charges C2, so R = (V_tap - vctrl) / ((vctrl - vzero) / R1 + C2 dvctrl/dt).
    """
    values = []
    for step in ("up", "down"):
        drop = figure(figures, f"pre_ladder_drop_{step}_mv", "cp_pre") * 1e-3
        r1_drop = figure(figures, f"pre_r1_drop_{step}_mv", "cp_pre") * 1e-3
        slope = figure(figures, f"pre_slope_{step}_v_per_us", "cp_pre") * 1e6
        current = r1_drop / r1 + c2 * slope
        if drop * current <= 0 or abs(drop) < 1e-3:
            raise CollectError(f"stage cp_pre: the {step} step gives no ladder resistance "
                               f"({drop * 1e3:.3f} mV across it for {current * 1e6:.3f} uA)")
        values.append(drop / current)
    return max(values)


def dtc_noise(noise):
    """White delay noise of one DTC edge, from the noise stage's dtc entry."""
    entry = noise.get("dtc")
    if not isinstance(entry, dict) or "edge_white_s_rms" not in entry:
        raise CollectError("noise.json holds no dtc.edge_white_s_rms")
    value = entry["edge_white_s_rms"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CollectError(f"noise.json dtc.edge_white_s_rms is not a number: {value!r}")
    return float(value)


# ------------------------------------------------------------------------------
# Parameters of one corner
# ------------------------------------------------------------------------------

def collect(folder, corner, vdd, temp, f_ref, noise_path=None, generated_by=None, commit=None,
            stage_decks=None):
    folder = Path(folder)
    logs = {}
    for stage in ("cp_dc", "cp_tran", "cp_pre", "lf_check", "dtc", "dtc_memory", "bbpd_offset", "pfd",
                  "fbdiv_count"):
        logs[stage] = read_figures(folder / stage / "run.log")

    noise_path = Path(noise_path) if noise_path else folder / "noise" / "noise.json"
    try:
        noise = json.loads(noise_path.read_text())
    except OSError as error:
        raise CollectError(f"cannot read {noise_path}: {error}") from None
    except json.JSONDecodeError as error:
        raise CollectError(f"{noise_path} is not valid JSON: {error}") from None
    if not isinstance(noise, dict):
        raise CollectError(f"{noise_path} is not a JSON object")

    def get(stage, name, scale=1.0):
        return figure(logs[stage], name, stage) * scale

    # the pump's output capacitance sits across C2
    c2 = get("lf_check", "c2_pf", 1e-12) + get("cp_tran", "cvctrl_ff", 1e-15)
    r1 = get("lf_check", "r1_kohm", 1e3)
    result = {
        "corner": corner,
        "vdd": vdd,
        "temp": temp,
        "f_ref_hz": f_ref,
        "bands": read_osc_table(folder / "osc" / "osc_table.txt"),
        "icp_up_a": pump_currents(logs["cp_dc"], "up"),
        "icp_dn_a": pump_currents(logs["cp_dc"], "dn"),
        "pump_leak_a": get("cp_dc", "leak_na", 1e-9),
        "lock_point_code_s": lock_points(logs["cp_tran"]),
        "r1_ohm": r1,
        "c1_f": get("lf_check", "c1_pf", 1e-12),
        "c2_f": c2,
        "ladder_ohm": ladder_resistance(logs["cp_pre"], r1, c2),
        "dtc_lsb_s": get("dtc", "lsb_ps", 1e-12),
        "dtc_inl_lsb": abs(get("dtc", "inl_lsb")),
        "dtc_inl_code_lsb": dtc_inl_table(logs["dtc"]),
        "dtc_memory_s": get("dtc_memory", "memory_spread_ps", 1e-12),
        "dtc_noise_s_rms": dtc_noise(noise),
        "dtc_trim_code": get("dtc", "trim_code"),
        "dtc_trim_base": get("dtc", "trim_base"),
        "dtc_replica_s": get("dtc", "replica_ns", 1e-9),
        "dtc_late_window_s": get("dtc", "late_window_ns", 1e-9),
        "bbpd_offset_s": get("bbpd_offset", "bbpd_offset_ps", 1e-12),
        "bbpd_hysteresis_s": get("bbpd_offset", "bbpd_hysteresis_ps", 1e-12),
        "bbpd_noise_s_rms": BBPD_NOISE_S_RMS,
        "pfd_reset_pulse_s": get("pfd", "reset_pulse_ns", 1e-9),
        "pfd_wide_threshold_s": get("pfd", "wide_threshold_ns", 1e-9),
        "pfd_lim_cap_s": get("pfd", "lim_cap_ns", 1e-9),
        # counter reload after its ckp edge, then the DTC at code 0
        "divider_delay_s": get("fbdiv_count", "delay_ps", 1e-12) + get("dtc", "t0_ps", 1e-12),
        "noise": noise,
    }
    if generated_by:
        result["_generated_by"] = generated_by
    if commit:
        result["_generated"] = "generated file, not to be edited"
        result["_commit"] = commit
        result["_schematic"] = f"block stages on the schematic netlists of spice/ at corner {corner}"
    if stage_decks:
        result["_stages"] = dict(stage_decks)
    try:
        return params.validate(result)
    except params.ParamsError as error:
        raise CollectError(f"collected parameters: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.collect",
                                     description="Parameter JSON of one corner from its stage folders.")
    parser.add_argument("folder", help="corner folder holding one sub-folder per stage")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--f-ref", type=float, default=50e6)
    parser.add_argument("--noise", help="noise.json (default FOLDER/noise/noise.json)")
    parser.add_argument("--generated-by", help="command recorded under _generated_by")
    parser.add_argument("--commit", help="commit of the decks and blocks, recorded under _commit")
    parser.add_argument("--stage-deck", action="append", default=[], metavar="STAGE=DECK",
                        help="deck that a stage ran, recorded under _stages")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        stage_decks = []
        for item in args.stage_deck:
            stage, separator, deck = item.partition("=")
            if not separator or not stage or not deck:
                raise CollectError(f"--stage-deck {item!r} is not STAGE=DECK")
            stage_decks.append((stage, deck))
        result = collect(args.folder, args.corner, args.vdd, args.temp, args.f_ref,
                         args.noise, args.generated_by, args.commit, stage_decks)
        params.dump(result, args.out)
    except (CollectError, params.ParamsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"params = {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
