# ==============================================================================
# params.py  model parameters of one corner
# ==============================================================================

import json
import math
from pathlib import Path

ICP_CODES = 8
BAND_COUNT = 16


class ParamsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Ranges of the scalar keys
# ------------------------------------------------------------------------------
# The ranges are wide sanity bounds. They catch a unit slip (ps read as s, kohm
# as ohm) or a sign error, not a design that misses its row.

#  key                      low        high
SCALARS = {
    "vdd":                  (0.9,      1.5),
    "temp":                 (-55.0,    150.0),
    "f_ref_hz":             (1e6,      1e9),
    "pump_leak_a":          (0.0,      1e-6),
    "r1_ohm":               (100.0,    1e6),
    "c1_f":                 (1e-13,    1e-9),
    "c2_f":                 (1e-15,    1e-10),
    "dtc_lsb_s":            (1e-12,    200e-12),
    "dtc_inl_lsb":          (0.0,      16.0),
    "dtc_memory_s":         (0.0,      1e-9),
    "dtc_noise_s_rms":      (0.0,      1e-10),
    "bbpd_offset_s":        (-1e-9,    1e-9),
    "bbpd_hysteresis_s":    (-1e-9,    1e-9),
    "pfd_reset_pulse_s":    (10e-12,   5e-9),
    "pfd_wide_threshold_s": (10e-12,   10e-9),
    "pfd_lim_cap_s":        (100e-12,  50e-9),
    "divider_delay_s":      (0.0,      20e-9),
    "dtc_replica_s":        (0.5e-9,   1e-6),
    "dtc_late_window_s":    (0.5e-9,   1e-6),
}

# trained trim and the sink fingers at trim 0, whole numbers
#  key                      low        high
COUNTS = {
    "dtc_trim_code":        (0,        31),
    "dtc_trim_base":        (1,        1024),
}

# Files written before a bench printed these figures lack them, as they lack
# dtc_inl_code_lsb. The collection always writes them, and the time loop fails
# without them.
#  key                      low        high
OPTIONAL_SCALARS = {
    "ladder_ohm":           (10.0,     1e6),
    "bbpd_noise_s_rms":     (0.0,      1e-10),
}

PUMP_CURRENT = (0.5e-6, 500e-6)
OSC_FREQUENCY = (10e6, 10e9)
LOCK_POINT = (-5e-9, 5e-9)
DTC_CODE = (0, 127)
DTC_INL = (-16.0, 16.0)

KEYS = {"corner", "bands", "icp_up_a", "icp_dn_a", "lock_point_code_s", "noise"} | set(SCALARS) | set(COUNTS)

OPTIONAL_KEYS = {"dtc_inl_code_lsb"} | set(OPTIONAL_SCALARS)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError(f"{where} is not finite: {value!r}")
    return value


def _in_range(value, low, high, where):
    value = _number(value, where)
    if not low <= value <= high:
        raise ParamsError(f"{where} = {value:g} is outside {low:g} to {high:g}")
    return value


def _count(value, low, high, where):
    value = _in_range(value, low, high, where)
    if not value.is_integer():
        raise ParamsError(f"{where} = {value:g} is not a whole number")
    return int(value)


def _pairs(value, where, first_range, second_range, minimum):
    if not isinstance(value, list) or len(value) < minimum:
        raise ParamsError(f"{where} needs a list of at least {minimum} pairs")
    pairs = []
    for index, pair in enumerate(value):
        if not isinstance(pair, list) or len(pair) != 2:
            raise ParamsError(f"{where}[{index}] is not a pair: {pair!r}")
        pairs.append([_in_range(pair[0], *first_range, f"{where}[{index}][0]"),
                      _in_range(pair[1], *second_range, f"{where}[{index}][1]")])
    abscissa = [pair[0] for pair in pairs]
    if any(b <= a for a, b in zip(abscissa, abscissa[1:])):
        raise ParamsError(f"{where} is not in strictly rising order of its first value")
    return pairs


def _inl_table(value, where):
    """[[code, INL in LSB], ...] over whole codes from 0 to 127, both ends included."""
    pairs = _pairs(value, where, DTC_CODE, DTC_INL, 2)
    for index, pair in enumerate(pairs):
        if not pair[0].is_integer():
            raise ParamsError(f"{where}[{index}][0] = {pair[0]:g} is not a whole code")
        pair[0] = int(pair[0])
    if pairs[0][0] != DTC_CODE[0] or pairs[-1][0] != DTC_CODE[1]:
        raise ParamsError(f"{where} must run from code {DTC_CODE[0]} to code {DTC_CODE[1]}")
    return pairs


def _currents(value, where):
    if not isinstance(value, list) or len(value) != ICP_CODES:
        raise ParamsError(f"{where} needs {ICP_CODES} currents, one per icp code")
    currents = [_in_range(item, *PUMP_CURRENT, f"{where}[{code}]") for code, item in enumerate(value)]
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise ParamsError(f"{where} does not rise with the icp code")
    return currents


def _lock_points(value, where, vdd):
    """{code: [[vctrl, s], ...]} with a table for every icp code."""
    if not isinstance(value, dict):
        raise ParamsError(f"{where} must be an object of lock-point tables by icp code")
    names = [str(code) for code in range(ICP_CODES)]
    missing = [name for name in names if name not in value]
    if missing:
        raise ParamsError(f"{where} has no table for icp code(s) {', '.join(missing)}")
    unknown = sorted(name for name in value if name not in names)
    if unknown:
        raise ParamsError(f"{where} names no icp code: {', '.join(unknown)}")
    return {name: _pairs(value[name], f"{where}[{name}]", (0.0, vdd), LOCK_POINT, 2) for name in names}


def validate(params):
    """The checked copy of a parameter dict, or ParamsError naming the first bad key."""
    if not isinstance(params, dict):
        raise ParamsError("parameters must be a JSON object")
    missing = sorted(KEYS - set(params))
    if missing:
        hint = ""
        if set(missing) & set(COUNTS) or {"dtc_replica_s", "dtc_late_window_s"} & set(missing):
            hint = (" (the DTC trim keys come from the DTC bench's trim_code, trim_base, replica_ns"
                    " and late_window_ns)")
        raise ParamsError(f"missing key(s): {', '.join(missing)}{hint}")
    unknown = sorted(key for key in set(params) - KEYS - OPTIONAL_KEYS if not key.startswith("_"))
    if unknown:
        raise ParamsError(f"unknown key(s): {', '.join(unknown)}")

    checked = {key: value for key, value in params.items() if key.startswith("_")}
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ParamsError("corner must be a non-empty name")
    checked["corner"] = params["corner"]
    for key, (low, high) in SCALARS.items():
        checked[key] = _in_range(params[key], low, high, key)
    for key, (low, high) in OPTIONAL_SCALARS.items():
        if key in params:
            checked[key] = _in_range(params[key], low, high, key)
    for key, (low, high) in COUNTS.items():
        checked[key] = _count(params[key], low, high, key)
    vdd = checked["vdd"]

    # tuning points of every band
    bands = params["bands"]
    if not isinstance(bands, dict) or not bands:
        raise ParamsError("bands must be an object with at least one band")
    checked["bands"] = {}
    for name in sorted(bands, key=lambda text: int(text) if text.isdigit() else -1):
        if not name.isdigit() or not 0 <= int(name) < BAND_COUNT:
            raise ParamsError(f"band name '{name}' is not 0 to {BAND_COUNT - 1}")
        points = _pairs(bands[name], f"bands[{name}]", (0.0, vdd), OSC_FREQUENCY, 2)
        frequencies = [point[1] for point in points]
        if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
            raise ParamsError(f"bands[{name}] frequency does not rise with vctrl")
        checked["bands"][name] = points

    checked["icp_up_a"] = _currents(params["icp_up_a"], "icp_up_a")
    checked["icp_dn_a"] = _currents(params["icp_dn_a"], "icp_dn_a")
    checked["lock_point_code_s"] = _lock_points(params["lock_point_code_s"], "lock_point_code_s", vdd)
    if "dtc_inl_code_lsb" in params:
        checked["dtc_inl_code_lsb"] = _inl_table(params["dtc_inl_code_lsb"], "dtc_inl_code_lsb")

    if checked["c2_f"] >= checked["c1_f"]:
        raise ParamsError("c2_f must be smaller than c1_f")
    if not isinstance(params["noise"], dict):
        raise ParamsError("noise must be an object")
    checked["noise"] = params["noise"]
    return checked


def load(path):
    """Parameters of one corner from a JSON file, checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    try:
        params = json.loads(text, parse_constant=lambda name: float(name))
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not valid JSON: {error}") from error
    try:
        return validate(params)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from error


def dump(params, path):
    """Write checked parameters as JSON, keys in a fixed order."""
    checked = validate(params)
    Path(path).write_text(json.dumps(checked, indent=1, sort_keys=True) + "\n")
