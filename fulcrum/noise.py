# ==============================================================================
# noise.py  phase noise and random jitter by source
# ==============================================================================

"""Random jitter of the forwarded clock, source by source.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an estimate from simulated sensitivities,
device noise from .noise and the DTC quantization. The reference floor of
-150 dBc/Hz is an assumption.

Each source is a one-sided time-error spectrum S_t(f) in s^2/Hz. Division
keeps time error, so the oscillator, the forwarded clock (f_vco / 2) and the
feedback edge share one scale. With the open-loop gain G(s):

    oscillator sources   S_t,out = S_t,vco        |1 / (1 + G)|^2
    noise at vctrl       S_t,out = S_v  |K_vco / (f_vco s) / (1 + G)|^2
    PFD input sources    S_t,out = S_t,in         |G / (1 + G)|^2

A white current into a node of sensitivity h(phi) (s/C) moves the edges by
dt/dt = h i, so S_t,vco = mean(h^2 S_w) / (2 pi f)^2. Flicker is slow against
a cycle and is seen through the mean of h alpha, where alpha^2 is the flicker
level over the cycle, so S_t,vco = mean(h sqrt(S_f))^2 / (2 pi f)^2 for each
device on its own.

The jitter is the root of S_t,out integrated from 10 kHz to 25 MHz, and the
figure is the worst over every channel and band in use, each with the icp
that the sequencer picks at the corner's supply. The DTC's residual gain error
and INL repeat with the residue, so they are deterministic and are taken in
fulcrum.spurs, not here.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from numpy.polynomial import legendre

from fulcrum.measure import MeasureError, read_wrdata, rising

BOLTZMANN = 1.380649e-23

CHANNEL = 7 + 31 / 32
OUTPUT_DIVIDE = 2
JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 25e6

# assumed reference floor at 50 MHz
REFERENCE_FLOOR_DBC = -150.0

# used when no parameter file is given
TYPICAL_PARAMS = {
    "corner": "typical",
    "vdd": 1.2,
    "f_ref_hz": 50e6,
    "bands": {"9": [[0.3, 600e6], [0.45, 667e6], [0.6, 722e6], [0.75, 776e6], [0.9, 828e6]],
              "10": [[0.3, 650e6], [0.45, 717e6], [0.6, 772e6], [0.75, 826e6], [0.9, 878e6]]},
    "icp_up_a": [10e-6 * 1.22**code for code in range(8)],
    "icp_dn_a": [10e-6 * 1.22**code for code in range(8)],
    "r1_ohm": 16e3,
    "c1_f": 50e-12,
    "c2_f": 1.25e-12,
    "dtc_lsb_s": 30e-12,
    "dtc_inl_code_lsb": [[0, 0.0], [127, 0.0]],
    "pfd_reset_pulse_s": 0.4e-9,
}

SOURCES = ("ring", "vcobias", "r1", "pump", "dtc_quant", "dtc_ramp", "ref", "output")

# decks that the noise stage can run: every one, or the DTC deck alone
NOISE_CHOICES = ("all", "dtc")


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice results
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII ngspice raw file as {name: [arrays]}, repeated names kept."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start + 1:start + 1 + variables]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: bad variable line '{line}'")
        names.append(fields[1])
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (variables + 1):
        raise NoiseError(f"{path}: {len(tokens)} values, {points * (variables + 1)} expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, variables + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: NaN or infinite value")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, []).append(table[:, index])
    return vectors


def spectrum_of(vectors, name="onoise_spectrum"):
    """Frequency and power density (square of the ngspice density)."""
    if "frequency" not in vectors or name not in vectors:
        raise NoiseError(f"raw file holds no frequency or {name}")
    return vectors["frequency"][0], vectors[name][0] ** 2


DEVICE = re.compile(r"^onoise_n\.(?P<path>.+)\.nsg13_lv_(?P<kind>nmos|pmos)(?:_(?P<source>\w+))?$")


def device_noise(vectors, holder):
    """Flicker and remaining power density of every MOSFET under the instance holder."""
    frequency = vectors["frequency"][0]
    devices = {}
    for name, columns in vectors.items():
        match = DEVICE.match(name)
        if not match or not match["path"].startswith(holder + "."):
            continue
        device = match["path"][len(holder) + 1:]
        entry = devices.setdefault(device, {"kind": match["kind"],
                                            "total": np.zeros_like(frequency),
                                            "flicker": np.zeros_like(frequency)})
        power = sum(column ** 2 for column in columns)
        if match["source"] is None:
            entry["total"] = entry["total"] + power
        elif match["source"] == "flicker":
            entry["flicker"] = entry["flicker"] + power
    if not devices:
        raise NoiseError(f"no device noise of {holder} in the raw file; was the summary asked for?")
    return frequency, devices


# ------------------------------------------------------------------------------
# Impulse sensitivity from charge kicks
# ------------------------------------------------------------------------------

def kick_shifts(crossings, kicks, period, settle=2.0, degree=8):
    """Edge shift caused by each kick, by least squares over every edge.

    The edges are modelled as a smooth drift (Legendre terms up to degree in
    the edge count) plus a step at each kick. The ring's own frequency still
    creeps after start-up, so a single line would leak the drift into the
    steps. Edges within settle periods after a kick are left out, because the
    ring is still recovering its amplitude there. Returns the shifts, the
    phase of each kick after the preceding edge and the rms residual.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.size < kicks.size + degree + 8:
        raise NoiseError(f"{crossings.size} edges are too few for {kicks.size} kicks")
    steps = np.diff(crossings)
    if np.any(steps <= 0.5 * period) or np.any(steps >= 1.5 * period):
        raise NoiseError("the edges do not follow one another a period apart")
    if kicks[0] < crossings[0] or kicks[-1] > crossings[-1] - settle * period:
        raise NoiseError("a kick lies outside the edges or too near the end")

    index = np.arange(crossings.size, dtype=float)
    scaled = 2 * index / index[-1] - 1
    drift = legendre.legvander(scaled, degree)
    after = (crossings[:, None] > kicks[None, :]).astype(float)
    recovering = (crossings[:, None] > kicks[None, :] - 0.05 * period) & \
                 (crossings[:, None] < kicks[None, :] + settle * period)
    keep = ~np.any(recovering, axis=1)
    columns = np.column_stack([drift, after])
    rows = columns[keep]
    if rows.shape[0] <= rows.shape[1]:
        raise NoiseError("too few undisturbed edges between the kicks")
    solution, _, rank, _ = np.linalg.lstsq(rows, crossings[keep], rcond=None)
    if rank < rows.shape[1]:
        raise NoiseError("a kick has no undisturbed edge after it")
    residual = crossings[keep] - rows @ solution
    shifts = solution[degree + 1:]

    before = np.searchsorted(crossings, kicks) - 1
    fitted = columns[before] @ solution
    slope = legendre.legval(scaled[before], legendre.legder(solution[:degree + 1])) * 2 / index[-1]
    phases = np.mod((kicks - fitted) / slope, 1.0)
    return shifts, phases, float(np.sqrt(np.mean(residual**2)))


def periodic_interp(phase, sample_phase, sample_value):
    """Linear interpolation of a quantity that repeats every cycle."""
    order = np.argsort(sample_phase)
    x = np.asarray(sample_phase, dtype=float)[order]
    y = np.asarray(sample_value, dtype=float)[order]
    x = np.concatenate([x[-1:] - 1.0, x, x[:1] + 1.0])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.mod(phase, 1.0), x, y)


def isf_from_wave(path, kick_start, kick_period, count, offsets, charges, rise, flat,
                  bias_points=24):
    """Impulse sensitivity of every kicked node, and the node voltages over one
    undisturbed cycle, from the kick run's waveform file."""
    names = ["a1", "b1", "a2", "b2", "a3", "b3", "vring"]
    try:
        time, signals = read_wrdata(path, names, single_scale=True)
    except MeasureError as error:
        raise NoiseError(str(error)) from None
    difference = signals["a2"] - signals["b2"]
    edges = rising(time, difference, 0.0)
    period_guess = 1 / (OUTPUT_DIVIDE * CHANNEL * 50e6)
    edges = edges[edges > kick_start - 10 * period_guess]
    if edges.size < 20:
        raise NoiseError("the ring shows too few edges before and during the kicks")
    period = float(np.median(np.diff(edges)))

    # kick centres of every node, in time order
    labels, centres, charge = [], [], []
    for node, offset in offsets.items():
        for k in range(count):
            labels.append(node)
            centres.append(kick_start + offset + k * kick_period + rise + flat / 2)
            charge.append(charges[node])
    centres = np.array(centres)
    order = np.argsort(centres)
    labels = [labels[k] for k in order]
    centres = centres[order]
    charge = np.array(charge)[order]
    if centres[-1] > edges[-1] - period:
        raise NoiseError("the waveform ends before the last kick has settled")

    shifts, phases, residual = kick_shifts(edges, centres, period)
    if residual > 0.05 * math.sqrt(np.mean(shifts**2)):
        raise NoiseError(f"edge residual of {residual * 1e15:.1f} fs is too large against "
                         f"kick shifts of {math.sqrt(np.mean(shifts**2)) * 1e12:.2f} ps rms")
    nodes = {}
    for node in offsets:
        pick = [k for k, label in enumerate(labels) if label == node]
        sensitivity = shifts[pick] / charge[pick]
        order = np.argsort(phases[pick])
        nodes[node] = {"phase": phases[pick][order].tolist(),
                       "h_s_per_c": sensitivity[order].tolist()}

    # bias points over the last undisturbed cycle
    start = edges[edges < kick_start - period][-1]
    bias_phase = np.arange(bias_points) / bias_points
    bias = {name: np.interp(start + bias_phase * period, time, signals[name]).tolist()
            for name in names}
    return {
        "f_hz": 1 / period,
        "edge_residual_s": residual,
        "kicks": nodes,
        "bias_phase": bias_phase.tolist(),
        "bias_v": bias,
    }


# ------------------------------------------------------------------------------
# Ring and vcobias sources
# ------------------------------------------------------------------------------

# ring devices whose source is vring: drivers XP and keepers XKP
SUPPLY_DEVICE = re.compile(r"^xk?p[ab][123]$")

PHASE_GRID = 240


def ring_source(isf, node_spectra, counts, f_white, kvring):
    """White level and flicker spectrum of dt/dt over the ring's own devices.

    node_spectra maps a node to (frequency, devices per bias point). A PMOS
    whose source is vring pushes its current out of vring as well, so it sees
    h_node - h_vring, with h_vring = -kvring / f from the steady supply gain.
    Returns the white level in 1/Hz, the frequency grid and the flicker
    spectrum in 1/Hz, in total and by node.
    """
    grid = np.arange(PHASE_GRID) / PHASE_GRID
    bias_phase = np.asarray(isf["bias_phase"])
    kicks = isf["kicks"]
    h_vring = -kvring / isf["f_hz"]

    white_total = 0.0
    flicker_total = None
    split = {}
    frequency = None
    for node, (node_frequency, per_point) in node_spectra.items():
        if frequency is None:
            frequency = node_frequency
        elif not np.allclose(frequency, node_frequency):
            raise NoiseError("the ring noise runs use different frequency grids")
        if len(per_point) != bias_phase.size:
            raise NoiseError(f"{node}: {len(per_point)} bias points, {bias_phase.size} expected")
        h_node = periodic_interp(grid, kicks[node]["phase"], kicks[node]["h_s_per_c"])
        white_index = int(np.argmin(np.abs(np.log(frequency / f_white))))

        white = 0.0
        flicker = np.zeros_like(frequency)
        for device in per_point[0]:
            h = h_node - h_vring if SUPPLY_DEVICE.match(device) else h_node
            s_white = np.array([point[device]["total"][white_index] - point[device]["flicker"][white_index]
                                for point in per_point])
            s_flicker = np.array([point[device]["flicker"] for point in per_point])
            white += np.mean(h**2 * periodic_interp(grid, bias_phase, np.maximum(s_white, 0.0)))
            root = np.array([periodic_interp(grid, bias_phase, np.sqrt(s_flicker[:, k]))
                             for k in range(frequency.size)])
            flicker += np.mean(h[None, :] * root, axis=1)**2
        count = counts[node]
        split[node] = {"count": count, "white_per_hz": count * white,
                       "flicker_per_hz": (count * flicker).tolist()}
        white_total += count * white
        flicker_total = count * flicker if flicker_total is None else flicker_total + count * flicker
    return {"white_per_hz": white_total, "f_hz": frequency.tolist(),
            "flicker_per_hz": flicker_total.tolist(), "nodes": split}


def vcobias_source(frequency, current_psd, kvring, f_vco):
    """dt/dt from the bias block's noise current into vring.

    A development kick run on vring at tt gave an ISF within 15 % of its mean
    over the whole cycle, so vring noise folds down from the harmonics very
    little. It is taken through the steady supply gain kvring (Hz/A) alone.
    """
    return {
        "f_hz": np.asarray(frequency).tolist(),
        "slow_per_hz": ((kvring / f_vco)**2 * np.asarray(current_psd)).tolist(),
        "kvring_hz_per_a": kvring,
    }


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def loop_settings(params, channel=CHANNEL):
    """Band, K_vco, I_cp and ratio of the loop at one channel, in the band whose
    vctrl lies nearest 0.6 V, with the sequencer's icp at the corner's supply."""
    from fulcrum import loopmodel

    f_vco = 2 * channel * params["f_ref_hz"]
    names = loopmodel.bands_in_use(params["bands"], f_vco)
    if not names:
        raise NoiseError(f"no band reaches {f_vco / 1e6:.3f} MHz within the vctrl window")
    band = min(names, key=lambda name: abs(loopmodel.vctrl_at(params["bands"][name], f_vco) - 0.6))
    try:
        rows = loopmodel.settings({**params, "bands": {band: params["bands"][band]}}, [channel])
    except loopmodel.ModelError as error:
        raise NoiseError(str(error)) from None
    return loop_of(params, rows[0])


def loop_cases(params, channel_grid=None):
    """Loop settings of every channel and band in use, on the grid of fulcrum.loopmodel."""
    from fulcrum import loopmodel
    try:
        rows = loopmodel.settings(params, channel_grid)
    except loopmodel.ModelError as error:
        raise NoiseError(str(error)) from None
    return [loop_of(params, row) for row in rows]


def loop_of(params, row):
    f_ref = params["f_ref_hz"]
    return {"band": row["band"], "vctrl_v": row["vctrl_v"], "kvco_hz_per_v": row["kvco_hz_per_v"],
            "icp_code": row["icp_code"], "icp_a": row["icp_a"], "n": row["channel"],
            "f_vco_hz": 2 * row["channel"] * f_ref, "f_ref_hz": f_ref,
            "r1_ohm": params["r1_ohm"], "c1_f": params["c1_f"], "c2_f": params["c2_f"]}


def open_loop_gain(f, loop):
    from fulcrum import loopmodel
    return loopmodel.open_loop(f, loop["icp_a"], loop["kvco_hz_per_v"], loop["n"], loop["r1_ohm"],
                               loop["c1_f"], loop["c2_f"], loop["f_ref_hz"])


def shaping(f, loop):
    """|1/(1+G)|^2, |G/(1+G)|^2 and |K_vco/(f_vco s)/(1+G)|^2 in s^2/V^2."""
    gain = open_loop_gain(f, loop)
    s = 2j * math.pi * np.asarray(f, dtype=float)
    vco = np.abs(1 / (1 + gain))**2
    reference = np.abs(gain / (1 + gain))**2
    vctrl = np.abs(loop["kvco_hz_per_v"] / (loop["f_vco_hz"] * s) / (1 + gain))**2
    return vco, reference, vctrl


def log_interp(f, table_f, table_value):
    table_f = np.asarray(table_f, dtype=float)
    table_value = np.maximum(np.asarray(table_value, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(table_f), np.log(table_value)))


# ------------------------------------------------------------------------------
# Time-error spectra at the output
# ------------------------------------------------------------------------------

def source_spectra(f, params, noise, loop):
    """S_t,out of every source in s^2/Hz on the grid f. Missing sources are None."""
    f = np.asarray(f, dtype=float)
    omega2 = (2 * math.pi * f)**2
    f_ref = loop["f_ref_hz"]
    vco, reference, vctrl = shaping(f, loop)
    spectra = dict.fromkeys(SOURCES)

    ring = noise.get("ring")
    if ring is not None:
        flicker = log_interp(f, ring["f_hz"], ring["flicker_per_hz"])
        spectra["ring_thermal"] = ring["white_per_hz"] / omega2 * vco
        spectra["ring_flicker"] = flicker / omega2 * vco
        spectra["ring"] = spectra["ring_thermal"] + spectra["ring_flicker"]

    vcobias = noise.get("vcobias")
    if vcobias is not None:
        slow = log_interp(f, vcobias["f_hz"], vcobias["slow_per_hz"])
        spectra["vcobias"] = slow / omega2 * vco

    r1 = noise.get("r1")
    if r1 is not None:
        spectra["r1"] = log_interp(f, r1["f_hz"], r1["v2_per_hz"]) * vctrl

    # The pump noise flows only while UP and DN are both on. White noise is
    # scaled by the duty and flicker, slow against the pulses, by its square.
    pump = noise.get("pump")
    if pump is not None:
        duty = params["pfd_reset_pulse_s"] * f_ref
        total = log_interp(f, pump["f_hz"], pump["a2_per_hz"])
        white = pump["white_a2_per_hz"]
        current = duty * white + duty**2 * np.maximum(total - white, 0.0)
        s = 2j * math.pi * f
        impedance = filter_impedance(s, loop)
        spectra["pump"] = current * np.abs(impedance)**2 * vctrl

    # 7-bit requantization with first-order error feedback: (1 - z^-1) q,
    # q uniform over one LSB, one sample a reference period
    lsb = params["dtc_lsb_s"]
    spectra["dtc_quant"] = (lsb**2 / 12) * (2 / f_ref) * 4 * np.sin(math.pi * f / f_ref)**2 * reference

    dtc = noise.get("dtc")
    if dtc is not None:
        per_edge = dtc["edge_white_s_rms"]**2
        flicker = log_interp(f, dtc["f_hz"], dtc["flicker_s2_per_hz"])
        spectra["dtc_ramp"] = (2 * per_edge / f_ref + flicker) * reference

    # The LMS residual gain error repeats with the residue, so it is a
    # deterministic error (fulcrum.spurs) and is not summed here.

    floor = 2 * 10**(REFERENCE_FLOOR_DBC / 10) / (2 * math.pi * f_ref)**2
    spectra["ref"] = floor * np.ones_like(f) * reference

    output = noise.get("output")
    if output is not None:
        f_out = loop["f_vco_hz"] / OUTPUT_DIVIDE
        spectra["output"] = 2 * output["edge_white_s_rms"]**2 / f_out * np.ones_like(f)
    return spectra


def filter_impedance(s, loop):
    from fulcrum import loopmodel
    return loopmodel.filter_impedance(s, loop["r1_ohm"], loop["c1_f"], loop["c2_f"])


def integrate(f, spectrum, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """rms of a one-sided spectrum between low and high, trapezoids in f."""
    f = np.asarray(f, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if f.ndim != 1 or f.shape != spectrum.shape or f.size < 2:
        raise NoiseError("frequency and spectrum must be 1-D and of equal length")
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise NoiseError("a spectrum needs rising frequencies and finite, non-negative values")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    inside = (f >= low) & (f <= high)
    grid = np.unique(np.concatenate([[low], f[inside], [high]]))
    values = np.interp(grid, f, spectrum)
    return math.sqrt(np.trapezoid(values, grid))


def frequency_grid(points=2000):
    return np.logspace(math.log10(JITTER_LOW_HZ), math.log10(JITTER_HIGH_HZ), points)


def jitter_at(params, noise, loop, points=2000):
    """Jitter in s rms of every source and of their root sum of squares at one loop setting."""
    f = frequency_grid(points)
    spectra = source_spectra(f, params, noise, loop)
    shares = {name: integrate(f, value) for name, value in spectra.items() if value is not None}
    total = math.sqrt(sum(shares[name]**2 for name in SOURCES if name in shares))
    return total, shares


def jitter(params, noise, points=2000, channel_grid=None):
    """Worst jitter over every channel and band in use: its total, its shares
    by source and its loop setting."""
    if "only" in noise:
        raise NoiseError(f"noise.json holds only {', '.join(noise['only'])}, "
                         "and the jitter needs every source of the noise stage")
    worst = None
    for loop in loop_cases(params, channel_grid):
        total, shares = jitter_at(params, noise, loop, points)
        if worst is None or total > worst[0]:
            worst = (total, shares, loop)
    if worst is None:
        raise NoiseError("no channel and band in use")
    return worst


def phase_noise_dbc(f_vco, spectrum):
    """SSB phase noise of the forwarded clock from its time-error spectrum."""
    f_out = f_vco / OUTPUT_DIVIDE
    return 10 * np.log10((2 * math.pi * f_out)**2 * np.asarray(spectrum) / 2)


# ------------------------------------------------------------------------------
# noise.json from the run folder
# ------------------------------------------------------------------------------

def figures(path):
    """Lines 'name = number' of an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def need(found, name, where):
    if name not in found:
        raise NoiseError(f"{where} printed no {name}")
    value = found[name]
    if not math.isfinite(value):
        raise NoiseError(f"{where}: {name} is not finite")
    return value


def collect(folder, temperature, command="", sources="all"):
    """noise.json of one corner from the stage folders of scripts/noise.tcl.
    temperature is the corner's, in degrees Celsius.

    With sources "dtc" only the DTC deck has run. The file then holds the
    dtc entry alone, which is all that fulcrum.collect and the time loop
    read, and its key "only" makes the jitter refuse it.
    """
    folder = Path(folder)
    kelvin = temperature + 273.15
    if sources not in NOISE_CHOICES:
        raise NoiseError(f"noise sources '{sources}' are not one of {', '.join(NOISE_CHOICES)}")
    if sources == "dtc":
        return {
            "_generated_by": command,
            "estimate": "DTC ramp noise from .noise; the other sources were not run",
            "only": ["dtc"],
            "dtc": dtc_from_folder(folder, kelvin),
        }

    isf = json.loads((folder / "isf" / "isf.json").read_text())
    f_vco = isf["f_hz"]

    # ring devices at the held nodes
    ring_log = figures(folder / "ring" / "run.log")
    points = int(need(ring_log, "bias_points", "noise_ring"))
    node_spectra = {}
    for node in ("a1", "a3"):
        per_point = []
        frequency = None
        for k in range(points):
            vectors = read_raw(folder / "ring" / f"ring_{node}_{k}")
            frequency, devices = device_noise(vectors, "xheld")
            per_point.append(devices)
        node_spectra[node] = (frequency, per_point)
    isf_log = figures(folder / "isf" / "run.log")
    kvring = need(isf_log, "kvring_hz_per_a", "ring_isf")
    ring = ring_source(isf, node_spectra, {"a1": 4, "a3": 2}, f_vco, kvring)

    frequency, current = spectrum_of(read_raw(folder / "ring" / "vcobias"))
    vcobias = vcobias_source(frequency, current, kvring, f_vco)

    frequency, pump = spectrum_of(read_raw(folder / "pump" / "pump"))
    pump_log = figures(folder / "pump" / "run.log")
    white_at = float(np.exp(np.interp(math.log(1e9), np.log(frequency), np.log(pump))))

    frequency_r1, r1 = spectrum_of(read_raw(folder / "filter" / "filter"))
    filter_log = figures(folder / "filter" / "run.log")
    density = need(filter_log, "vctrl_noise_nv", "noise_filter") * 1e-9
    resistance = need(filter_log, "filter_resistance_kohm", "noise_filter") * 1e3
    if resistance <= 0:
        raise NoiseError("noise_filter gave a filter with no resistance at 1 MHz")

    dtc = dtc_from_folder(folder, kelvin)

    output_log = figures(folder / "output" / "run.log")
    output = {"edge_white_s_rms": need(output_log, "edge_jitter_fs", "noise_output") * 1e-15,
              "covers": "the forwarded-clock buffer; the divider and the ring's slicer are not simulated"}

    return {
        "_generated_by": command,
        "estimate": "from .noise, charge kicks in one transient and DTC quantization; "
                    "ngspice has no periodic noise analysis",
        "f_vco_hz": f_vco,
        "isf": {"band": need(isf_log, "isf_band", "ring_isf"),
                "vctrl_v": need(isf_log, "isf_vctrl_v", "ring_isf"),
                "edge_residual_s": isf["edge_residual_s"], "kicks": isf["kicks"]},
        "ring": ring,
        "vcobias": vcobias,
        "pump": {"f_hz": frequency.tolist(), "a2_per_hz": pump.tolist(), "white_a2_per_hz": white_at,
                 "current_a": need(pump_log, "pump_current_ua", "noise_pump") * 1e-6},
        "r1": {"f_hz": frequency_r1.tolist(), "v2_per_hz": r1.tolist(),
               "nyquist_ratio": density**2 / (4 * BOLTZMANN * kelvin * resistance)},
        "dtc": dtc,
        "output": output,
    }


def dtc_from_folder(folder, kelvin):
    dtc_log = figures(folder / "dtc" / "run.log")
    frequency, sink = spectrum_of(read_raw(folder / "dtc" / "sink"))
    return dtc_source(dtc_log, frequency, sink, kelvin)


def dtc_source(found, frequency, sink_psd, kelvin):
    """Delay noise of one DTC edge at code 127.

    White sink noise integrates on the ramp capacitance C over the ramp time
    T, so its delay variance is S_w T / (2 I^2). The sink noise above that
    white level (flicker, and the bias noise below some tens of MHz) is slow
    against T and moves the delay by T / I per ampere. kT/C sampled on the
    ramp at reset and the comparator's noise, referred to its input through
    its gain at the trip point, are divided by the slope I / C.
    """
    current = need(found, "sink_current_ua", "noise_dtc") * 1e-6
    capacitance = need(found, "ramp_capacitance_pf", "noise_dtc") * 1e-12
    ramp_time = need(found, "ramp_time_ns", "noise_dtc") * 1e-9
    comparator = need(found, "comparator_input_uv", "noise_dtc") * 1e-6
    if current <= 0 or capacitance <= 0 or ramp_time <= 0:
        raise NoiseError("noise_dtc gave a ramp with no current, capacitance or time")
    slope = current / capacitance

    # The ramp integrates over about 5 ns, so the white level is read at
    # 100 MHz. Above that the plate drivers' noise couples in through the DAC
    # capacitors and rises with frequency.
    white = float(np.exp(np.interp(math.log(100e6), np.log(frequency), np.log(sink_psd))))
    sink = math.sqrt(white * ramp_time / 2) / current
    reset = math.sqrt(BOLTZMANN * kelvin / capacitance) / slope
    trip = comparator / slope
    flicker = (ramp_time / current)**2 * np.maximum(np.asarray(sink_psd) - white, 0.0)
    return {
        "f_hz": np.asarray(frequency).tolist(),
        "flicker_s2_per_hz": np.maximum(flicker, 1e-300).tolist(),
        "sink_s_rms": sink, "reset_s_rms": reset, "comparator_s_rms": trip,
        "edge_white_s_rms": math.sqrt(sink**2 + reset**2 + trip**2),
        "slope_v_per_s": slope,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def load_noise(path):
    path = Path(path)
    try:
        noise = json.loads(path.read_text())
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise NoiseError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(noise, dict):
        raise NoiseError(f"{path} is not a JSON object")
    check_noise(noise)
    return noise


def check_noise(noise):
    """Shape and finiteness of the sources that noise.json holds."""
    tables = {"ring": ("f_hz", "flicker_per_hz"), "vcobias": ("f_hz", "slow_per_hz"),
              "pump": ("f_hz", "a2_per_hz"), "r1": ("f_hz", "v2_per_hz"),
              "dtc": ("f_hz", "flicker_s2_per_hz")}
    scalars = {"ring": ("white_per_hz",), "pump": ("white_a2_per_hz",),
               "dtc": ("edge_white_s_rms",), "output": ("edge_white_s_rms",)}
    only = noise.get("only")
    if only is not None:
        if not isinstance(only, list) or not only or any(source not in noise for source in only):
            raise NoiseError(f"noise.json names {only!r} as its only entries and does not hold them")
    for source in set(tables) | set(scalars):
        if source not in noise:
            continue
        entry = noise[source]
        if not isinstance(entry, dict):
            raise NoiseError(f"noise source {source} is not an object")
        for key in scalars.get(source, ()):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0:
                raise NoiseError(f"{source}.{key} is missing or not a finite, non-negative number")
        if source in tables:
            abscissa, ordinate = tables[source]
            try:
                x = np.asarray(entry[abscissa], dtype=float)
                y = np.asarray(entry[ordinate], dtype=float)
            except (KeyError, TypeError, ValueError):
                raise NoiseError(f"{source} needs numeric lists {abscissa} and {ordinate}") from None
            if x.ndim != 1 or x.shape != y.shape or x.size < 2 or np.any(np.diff(x) <= 0) \
                    or np.any(x <= 0) or not np.all(np.isfinite(y)) or np.any(y < 0):
                raise NoiseError(f"{source}.{ordinate} is not a spectrum over rising {abscissa}")


def load_params(path):
    if path is None:
        return dict(TYPICAL_PARAMS), "typical values"
    from fulcrum import params as params_module
    try:
        return params_module.load(path), str(path)
    except params_module.ParamsError as error:
        raise NoiseError(str(error)) from None


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.noise")
    commands = parser.add_subparsers(dest="command", required=True)

    isf = commands.add_parser("isf", help="impulse sensitivity from the kick run")
    isf.add_argument("wave", help="wrdata file of the kick run")
    isf.add_argument("--log", required=True, help="ngspice log of the kick run")
    isf.add_argument("--out", required=True, help="isf.json to write")

    gather = commands.add_parser("collect", help="noise.json from the stage folders")
    gather.add_argument("folder")
    gather.add_argument("--temp", type=float, required=True, help="corner temperature in C")
    gather.add_argument("--out", required=True)
    gather.add_argument("--generated-by", default="", help="command recorded in _generated_by")
    gather.add_argument("--sources", choices=NOISE_CHOICES, default="all",
                        help="decks that ran: all, or dtc alone for the time loop")

    budget = commands.add_parser("jitter", help="jitter by source")
    budget.add_argument("--params", help="model parameter JSON (typical values if left out)")
    budget.add_argument("--noise", required=True, help="noise.json")
    budget.add_argument("--coldstart", help="the time loop's cold-start folder, for the DTC gain error")
    return parser


def _isf(options):
    found = figures(options.log)
    kick = {name: need(found, name, "ring_isf") for name in
            ("kick_start_s", "kick_period_s", "kick_count", "kick_charge_c", "kick_rise_s",
             "kick_flat_s", "kick_offset_a3_s")}
    offsets = {"a1": 0.0, "a3": kick["kick_offset_a3_s"]}
    charges = {"a1": kick["kick_charge_c"], "a3": kick["kick_charge_c"]}
    result = isf_from_wave(options.wave, kick["kick_start_s"], kick["kick_period_s"],
                           int(kick["kick_count"]), offsets, charges, kick["kick_rise_s"],
                           kick["kick_flat_s"])
    Path(options.out).write_text(json.dumps(result, indent=1) + "\n")
    print(f"isf_edge_residual_fs = {result['edge_residual_s'] * 1e15:.3f}")
    grid = np.arange(PHASE_GRID) / PHASE_GRID
    for node, entry in result["kicks"].items():
        h = periodic_interp(grid, entry["phase"], entry["h_s_per_c"])
        print(f"isf_{node}_rms_ps_per_fc = {math.sqrt(np.mean(h**2)) * 1e12 * 1e-15:.5f}")
        print(f"isf_{node}_mean_ps_per_fc = {np.mean(h) * 1e12 * 1e-15:.5f}")
    for name, values in result["bias_v"].items():
        print(f"bias_{name} = " + " ".join(f"{value:.5f}" for value in values))


def _jitter(options):
    params, source = load_params(options.params)
    noise = load_noise(options.noise)
    total, shares, loop = jitter(params, noise)
    single, _ = jitter_at(params, noise, loop_settings(params))
    print(f"jitter_ps = {total * 1e12:.3f}")
    print(f"jitter_worst_channel = {loop['n']:.5f}")
    print(f"jitter_worst_band = {loop['band']}")
    print(f"jitter_single_channel_ps = {single * 1e12:.3f}")
    for name in SOURCES + ("ring_thermal", "ring_flicker"):
        if name in shares:
            print(f"jitter_{name}_ps = {shares[name] * 1e12:.3f}")
    missing = [name for name in SOURCES if name not in shares]
    print(f"loop_band = {loop['band']}")
    print(f"loop_icp_code = {loop['icp_code']}")
    print(f"loop_kvco_mhz_per_v = {loop['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"# parameters: {source}")
    print(f"# single channel: {CHANNEL:.5f} in the band whose vctrl lies nearest 0.6 V")
    if missing:
        print(f"# not in the sum: {', '.join(missing)}")
    sys.stdout.flush()

    # deterministic part, after the random figures so that they stand if it fails
    from fulcrum import loopmodel, spurs
    try:
        k_errors, origin = spurs.k_errors_of(options.coldstart)
        periodic = spurs.deterministic_jitter(params, k_errors)
    except (spurs.SpurError, loopmodel.ModelError) as error:
        raise NoiseError(f"deterministic jitter: {error}") from None
    print(f"deterministic_jitter_ps = {periodic['deterministic_jitter_s'] * 1e12:.3f}")
    print(f"deterministic_jitter_channel = {periodic['deterministic_channel']:.5f}")
    print(f"deterministic_jitter_band = {periodic['deterministic_band']}")
    print(f"# deterministic: DTC gain error {periodic['deterministic_k_error_lsb']:+.2f} LSB ({origin}) "
          "and INL per code, periodic with the residue, through the loop, 10 kHz to 25 MHz")


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        if options.command == "isf":
            _isf(options)
        elif options.command == "collect":
            noise = collect(options.folder, options.temp, options.generated_by, options.sources)
            check_noise(noise)
            Path(options.out).write_text(json.dumps(noise, indent=1) + "\n")
        else:
            _jitter(options)
    except (NoiseError, OSError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
