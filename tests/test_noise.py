# ==============================================================================
# test_noise.py  tests of the jitter estimate
# ==============================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fulcrum import noise
from fulcrum.noise import NoiseError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 1 / 796.875e6


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_flat_spectrum_integrates_to_its_width():
    f = np.logspace(3, 8, 400)
    level = 4e-30
    expected = math.sqrt(level * (25e6 - 10e3))
    assert noise.integrate(f, np.full_like(f, level)) == pytest.approx(expected, rel=1e-9)


def test_single_pole_integrates_to_arctangent():
    f = np.logspace(3, 8, 20000)
    level, pole = 1e-28, 2e6
    spectrum = level / (1 + (f / pole)**2)
    expected = math.sqrt(level * pole * (math.atan(25e6 / pole) - math.atan(10e3 / pole)))
    assert noise.integrate(f, spectrum) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("change", ["short", "negative", "nan", "falling"])
def test_bad_spectrum_fails(change):
    f = np.logspace(3, 8, 50)
    spectrum = np.full_like(f, 1e-30)
    if change == "short":
        f = np.logspace(5, 8, 50)
    elif change == "negative":
        spectrum[10] = -1e-30
    elif change == "nan":
        spectrum[10] = np.nan
    else:
        f = f[::-1]
    with pytest.raises(NoiseError):
        noise.integrate(f, spectrum)


# ------------------------------------------------------------------------------
# Kick response
# ------------------------------------------------------------------------------

def edges_with_kicks(kicks, shifts, count=200, drift=0.02e-12):
    """Rising edges of a ring whose period creeps, moved by known kicks."""
    index = np.arange(count)
    edges = 5e-9 + index * PERIOD - drift * index**2 / 2
    for kick, shift in zip(kicks, shifts):
        edges = edges + np.where(edges > kick, shift, 0.0)
    return edges


def test_kick_shifts_and_phases_are_recovered():
    phases = np.array([0.05, 0.3, 0.55, 0.8, 0.15, 0.9])
    shifts = np.array([1.5e-12, -2.0e-12, -0.5e-12, 3.0e-12, 0.2e-12, -1.0e-12])
    steady = 5e-9 + (np.arange(6) * 20 + 10 + phases) * PERIOD
    kicks = steady + np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    edges = edges_with_kicks(kicks, shifts, drift=0.0)
    found, found_phase, residual = noise.kick_shifts(edges, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=5e-15)
    assert found_phase == pytest.approx(phases, abs=1e-6)
    assert residual < 1e-15

    drifting = edges_with_kicks(kicks, shifts)
    assert noise.kick_shifts(drifting, kicks, PERIOD)[0] == pytest.approx(shifts, abs=5e-15)


def test_kick_shift_sign_follows_the_edges():
    kicks = 5e-9 + np.array([30.4, 90.6]) * PERIOD
    late = noise.kick_shifts(edges_with_kicks(kicks, [2e-12, -1e-12]), kicks, PERIOD)[0]
    early = noise.kick_shifts(edges_with_kicks(kicks, [-1e-12, 2e-12]), kicks, PERIOD)[0]
    assert late == pytest.approx([2e-12, -1e-12], abs=5e-15)
    assert early == pytest.approx([-1e-12, 2e-12], abs=5e-15)


def test_missing_edge_fails():
    kicks = 5e-9 + np.array([30.4, 90.6]) * PERIOD
    edges = np.delete(edges_with_kicks(kicks, [1e-12, 1e-12]), 50)
    with pytest.raises(NoiseError):
        noise.kick_shifts(edges, kicks, PERIOD)


def test_kick_after_the_last_edge_fails():
    kicks = 5e-9 + np.array([30.4, 199.5]) * PERIOD
    with pytest.raises(NoiseError):
        noise.kick_shifts(edges_with_kicks(kicks, [1e-12, 1e-12]), kicks, PERIOD)


def test_periodic_interpolation_wraps():
    value = noise.periodic_interp(np.array([0.0, 0.95]), [0.1, 0.5, 0.9], [1.0, 3.0, 2.0])
    assert value == pytest.approx([1.5, 1.75])


# ------------------------------------------------------------------------------
# Ring source
# ------------------------------------------------------------------------------

FREQUENCY = np.array([1e3, 1e6, 1e9])


def device(kind, white, flicker_at_1k):
    flicker = flicker_at_1k * 1e3 / FREQUENCY
    return {"kind": kind, "flicker": flicker, "total": flicker + white}


def isf_of(h_a1, h_a3, points=12, f_hz=796.875e6):
    phase = (np.arange(20) + 0.5) / 20
    return {"f_hz": f_hz, "bias_phase": (np.arange(points) / points).tolist(),
            "kicks": {"a1": {"phase": phase.tolist(), "h_s_per_c": h_a1(phase).tolist()},
                      "a3": {"phase": phase.tolist(), "h_s_per_c": h_a3(phase).tolist()}}}


def constant(value):
    return lambda phase: np.full_like(phase, value)


def test_constant_isf_gives_white_and_flicker_exactly():
    h = -500.0
    per_point = [{"xna1": device("nmos", 2e-24, 1e-20)} for _ in range(12)]
    spectra = {"a1": (FREQUENCY, per_point), "a3": (FREQUENCY, per_point)}
    ring = noise.ring_source(isf_of(constant(h), constant(h)), spectra, {"a1": 4, "a3": 2}, 1e9, 0.0)
    assert ring["white_per_hz"] == pytest.approx(6 * h**2 * 2e-24, rel=1e-9)
    assert ring["flicker_per_hz"] == pytest.approx(6 * h**2 * 1e-20 * 1e3 / FREQUENCY, rel=1e-9)


def test_symmetric_isf_does_not_upconvert_flicker():
    per_point = [{"xna1": device("nmos", 1e-24, 1e-20)} for _ in range(12)]
    spectra = {"a1": (FREQUENCY, per_point)}
    sine = lambda phase: 800.0 * np.sin(2 * math.pi * phase)
    ring = noise.ring_source(isf_of(sine, sine), spectra, {"a1": 1}, 1e9, 0.0)
    assert max(ring["flicker_per_hz"]) < 1e-3 * 800.0**2 * 1e-20
    assert ring["white_per_hz"] == pytest.approx(800.0**2 / 2 * 1e-24, rel=0.02)


def test_supply_device_sees_node_minus_vring():
    h_node, kvring, f_vco = -400.0, 6.4e11, 800e6
    per_point = [{"xpa1": device("pmos", 1e-24, 0.0)} for _ in range(12)]
    isf = isf_of(constant(h_node), constant(h_node), f_hz=f_vco)
    ring = noise.ring_source(isf, {"a1": (FREQUENCY, per_point)}, {"a1": 1}, 1e9, kvring)
    assert ring["white_per_hz"] == pytest.approx((h_node + kvring / f_vco)**2 * 1e-24, rel=1e-9)


def test_devices_in_either_order_sum_alike():
    first = {"xna1": device("nmos", 1e-24, 3e-20), "xpa1": device("pmos", 4e-24, 1e-20)}
    second = dict(reversed(list(first.items())))
    slope = lambda phase: 1000.0 * (phase - 0.3)
    results = []
    for devices in (first, second):
        spectra = {"a1": (FREQUENCY, [devices] * 12)}
        results.append(noise.ring_source(isf_of(slope, slope), spectra, {"a1": 1}, 1e9, 5e11))
    assert results[0]["white_per_hz"] == pytest.approx(results[1]["white_per_hz"], rel=1e-12)
    assert results[0]["flicker_per_hz"] == pytest.approx(results[1]["flicker_per_hz"], rel=1e-12)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_device_noise_from_raw():
    frequency, devices = noise.device_noise(noise.read_raw(CASES / "noise_two_devices_raw.txt"), "xheld")
    assert frequency == pytest.approx([1e3, 1e9])
    assert set(devices) == {"xna1", "xpa1"}
    assert devices["xna1"]["flicker"] == pytest.approx([3e-12**2 + 4e-12**2, 1e-14**2])
    assert devices["xpa1"]["total"] == pytest.approx([1.3e-11**2, 5e-12**2])
    assert devices["xpa1"]["kind"] == "pmos"


def test_truncated_raw_fails():
    with pytest.raises(NoiseError):
        noise.read_raw(CASES / "noise_truncated_raw.txt")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_raw(tmp_path / "none.raw")


# ------------------------------------------------------------------------------
# Loop shaping and budget
# ------------------------------------------------------------------------------

def test_reference_sources_pass_the_loop_at_low_offsets():
    params = dict(noise.TYPICAL_PARAMS)
    loop = noise.loop_settings(params)
    f = np.array([10e3, 20e6])
    spectra = noise.source_spectra(f, params, {}, loop)
    lsb, f_ref = params["dtc_lsb_s"], params["f_ref_hz"]
    unshaped = (lsb**2 / 12) * (2 / f_ref) * 4 * np.sin(math.pi * f / f_ref)**2
    assert spectra["dtc_quant"][0] == pytest.approx(unshaped[0], rel=0.01)
    assert spectra["dtc_quant"][1] < 0.5 * unshaped[1]
    floor = 2e-15 / (2 * math.pi * f_ref)**2
    assert spectra["ref"][0] == pytest.approx(floor, rel=0.01)


def test_oscillator_noise_is_suppressed_inside_the_loop():
    params = dict(noise.TYPICAL_PARAMS)
    loop = noise.loop_settings(params)
    vco, reference, _ = noise.shaping(np.array([10e3, 25e6]), loop)
    assert vco[0] < 1e-3 and reference[0] == pytest.approx(1.0, rel=1e-2)
    assert vco[1] == pytest.approx(1.0, rel=0.2) and reference[1] < 0.1


def test_band_nearest_the_middle_is_taken_in_either_order():
    bands = {"9": [[0.3, 640e6], [0.6, 740e6], [0.9, 840e6]],
             "10": [[0.3, 700e6], [0.6, 800e6], [0.9, 900e6]]}
    for order in (list(bands), list(reversed(list(bands)))):
        params = dict(noise.TYPICAL_PARAMS, bands={name: bands[name] for name in order})
        assert noise.loop_settings(params)["band"] == 10


def test_total_is_root_sum_of_squares():
    params = dict(noise.TYPICAL_PARAMS)
    sources = {"output": {"edge_white_s_rms": 1e-12}}
    total, shares = noise.jitter_at(params, sources, noise.loop_settings(params))
    assert "ring" not in shares
    expected = math.sqrt(sum(shares[name]**2 for name in ("dtc_quant", "ref", "output")))
    assert total == pytest.approx(expected, rel=1e-12)
    f_out = 796.875e6 / 2
    assert shares["output"] == pytest.approx(1e-12 * math.sqrt(2 * (25e6 - 10e3) / f_out), rel=1e-6)


def test_random_jitter_leaves_the_lms_residual_out():
    params = dict(noise.TYPICAL_PARAMS)
    spectra = noise.source_spectra(np.array([10e3, 1e6]), params, {}, noise.loop_settings(params))
    assert "lms" not in spectra and "lms" not in noise.SOURCES


def output_only_jitter(params, grid):
    return noise.jitter(params, {"output": {"edge_white_s_rms": 1e-12}}, channel_grid=grid)


@pytest.mark.parametrize("grid", [[6.5, 7.5], [7.5, 6.5]])
def test_worst_channel_is_taken_in_both_orders(grid):
    # the output share grows as the forwarded clock slows, so 6.5 is the worst
    params = dict(noise.TYPICAL_PARAMS)
    total, shares, loop = output_only_jitter(params, grid)
    assert loop["n"] == 6.5
    alone = [noise.jitter_at(params, {"output": {"edge_white_s_rms": 1e-12}}, case)[0]
             for case in noise.loop_cases(params, grid)]
    assert total == max(alone) and len(alone) == 4 and min(alone) < 0.8 * total


def test_worst_band_is_taken_in_both_orders():
    # the steeper band keeps icp 0 and widens the loop past the gentle one
    params = dict(noise.TYPICAL_PARAMS)
    bands = {"9": [[v, 740e6 + 300e6 * (v - 0.6)] for v in (0.3, 0.45, 0.6, 0.75, 0.9)],
             "10": [[v, 740e6 + 900e6 * (v - 0.6)] for v in (0.3, 0.45, 0.6, 0.75, 0.9)]}
    first = output_only_jitter(dict(params, bands=bands), [7.4])
    second = output_only_jitter(dict(params, bands=dict(reversed(list(bands.items())))), [7.4])
    assert first[0] == second[0] and first[2]["band"] == second[2]["band"]
    each = [output_only_jitter(dict(params, bands={name: points}), [7.4])[0] for name, points in bands.items()]
    assert first[0] == max(each) and min(each) < max(each)


def test_loop_settings_take_icp_at_the_corner_supply():
    # 370 MHz/V counts 16 steps between the taps at 1.2 V (code 2) and 15 at 1.14 V (code 3)
    band = {"10": [[v, 740e6 + 370e6 * (v - 0.6)] for v in (0.3, 0.45, 0.6, 0.75, 0.9)]}
    assert noise.loop_settings(dict(noise.TYPICAL_PARAMS, bands=band))["icp_code"] == 2
    assert noise.loop_settings(dict(noise.TYPICAL_PARAMS, bands=band, vdd=1.14))["icp_code"] == 3


# ------------------------------------------------------------------------------
# noise.json and command line
# ------------------------------------------------------------------------------

def test_bad_spectrum_in_noise_json_fails():
    with pytest.raises(NoiseError):
        noise.load_noise(CASES / "noise_bad_spectrum.json")


@pytest.mark.parametrize("value", [True, "1e-12", -1e-12, float("inf")])
def test_bad_scalar_fails(tmp_path, value):
    path = tmp_path / "noise.json"
    path.write_text(json.dumps({"output": {"edge_white_s_rms": value}}))
    with pytest.raises(NoiseError):
        noise.load_noise(path)


def test_command_line_fails_on_missing_noise(tmp_path):
    result = subprocess.run([sys.executable, "-m", "fulcrum.noise", "jitter", "--noise",
                             str(tmp_path / "none.json")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "error" in result.stderr


def test_command_line_prints_shares(tmp_path):
    path = tmp_path / "noise.json"
    path.write_text(json.dumps({"output": {"edge_white_s_rms": 1e-12}}))
    result = subprocess.run([sys.executable, "-m", "fulcrum.noise", "jitter", "--noise", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(lines["jitter_ps"]) > float(lines["jitter_output_ps"]) > 0
    assert float(lines["jitter_ps"]) >= float(lines["jitter_single_channel_ps"]) > 0
    assert 6.4 <= float(lines["jitter_worst_channel"]) <= 8.0
    assert lines["jitter_worst_band"] in ("9", "10")
    assert float(lines["deterministic_jitter_ps"]) > 0
    assert "jitter_lms_ps" not in lines


def case_noise(tmp_path, name):
    path = tmp_path / "noise.json"
    path.write_text(json.dumps(json.loads((CASES / name).read_text())["noise"]))
    return path


def run_jitter(*arguments):
    result = subprocess.run([sys.executable, "-m", "fulcrum.noise", "jitter", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True)
    return result, dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_command_line_on_a_collected_file(tmp_path):
    params = CASES / "model_params_inl_tt.json"
    result, lines = run_jitter("--params", params, "--noise", case_noise(tmp_path, "model_params_inl_tt.json"))
    assert result.returncode == 0, result.stderr
    assert float(lines["jitter_ps"]) > float(lines["jitter_single_channel_ps"])
    assert float(lines["deterministic_jitter_ps"]) > 0
    assert "convergence bound" in result.stdout


def test_slow_corner_counts_icp_at_its_own_supply():
    # at 1.14 V the sequencer counts the band of 7 + 31/32 as icp 3, where 1.2 V gave 2
    from fulcrum import loopmodel
    slow = json.loads((CASES / "model_params_slow.json").read_text())
    loop = noise.loop_settings(slow)
    assert loop["icp_code"] == 3
    points = slow["bands"][str(loop["band"])]
    assert loopmodel.icp_choice(loopmodel.counted_kvco(points, 1.2)) == 2


def test_random_figures_stand_when_the_deterministic_part_fails(tmp_path):
    # this file predates the INL per code, which the deterministic jitter needs
    params = CASES / "model_params_tt.json"
    result, lines = run_jitter("--params", params, "--noise", case_noise(tmp_path, "model_params_tt.json"))
    assert result.returncode == 1 and "dtc_inl_code_lsb" in result.stderr
    assert float(lines["jitter_ps"]) > 0 and "deterministic_jitter_ps" not in lines


# ------------------------------------------------------------------------------
# DTC and bias sources
# ------------------------------------------------------------------------------

def test_dtc_edge_noise_from_ramp_figures():
    found = {"sink_current_ua": 300.0, "ramp_capacitance_pf": 2.0, "ramp_time_ns": 5.0,
             "comparator_input_uv": 100.0}
    frequency = np.array([1e3, 1e6, 100e6, 1e9])
    sink = np.array([1e-18, 1e-21, 4e-23, 9e-23])
    dtc = noise.dtc_source(found, frequency, sink, 300.0)
    slope = 300e-6 / 2e-12
    assert dtc["sink_s_rms"] == pytest.approx(math.sqrt(4e-23 * 5e-9 / 2) / 300e-6, rel=1e-9)
    assert dtc["reset_s_rms"] == pytest.approx(math.sqrt(noise.BOLTZMANN * 300 / 2e-12) / slope, rel=1e-9)
    assert dtc["comparator_s_rms"] == pytest.approx(100e-6 / slope, rel=1e-9)
    assert dtc["flicker_s2_per_hz"][0] == pytest.approx((5e-9 / 300e-6)**2 * (1e-18 - 4e-23), rel=1e-9)


def test_dtc_without_current_fails():
    found = {"sink_current_ua": 0.0, "ramp_capacitance_pf": 2.0, "ramp_time_ns": 5.0,
             "comparator_input_uv": 100.0}
    with pytest.raises(NoiseError):
        noise.dtc_source(found, np.array([1e3, 1e9]), np.array([1e-20, 1e-22]), 300.0)


def test_dtc_missing_figure_fails():
    with pytest.raises(NoiseError):
        noise.dtc_source({"sink_current_ua": 300.0}, np.array([1e3, 1e9]), np.array([1e-20, 1e-22]), 300.0)


def test_vcobias_current_moves_the_frequency_by_its_gain():
    frequency = np.array([1e3, 1e6, 1e9])
    current = np.array([1e-18, 1e-20, 1e-22])
    vcobias = noise.vcobias_source(frequency, current, 6.4e11, 800e6)
    assert vcobias["slow_per_hz"] == pytest.approx((6.4e11 / 800e6)**2 * current, rel=1e-12)


# ------------------------------------------------------------------------------
# noise.json of the DTC deck alone
# ------------------------------------------------------------------------------

DTC_LOG = ("sink_current_ua = 300\nramp_capacitance_pf = 2\nramp_time_ns = 5\n"
           "comparator_input_uv = 100\n")


def dtc_folder(tmp_path):
    """Noise folder holding only the DTC deck's log and its sink spectrum."""
    stage = tmp_path / "dtc"
    stage.mkdir()
    (stage / "run.log").write_text("ngspice banner\n" + DTC_LOG)
    frequency = [1e3, 1e6, 100e6, 1e9]
    density = [1e-9, 3e-11, 6e-12, 9e-12]
    lines = ["Title: sink", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 2", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tonoise_spectrum\tvoltage-density", "Values:"]
    for index, (f, value) in enumerate(zip(frequency, density)):
        lines += [f" {index}\t{f:.10e}", f"\t{value:.10e}"]
    (stage / "sink").write_text("\n".join(lines) + "\n")
    return tmp_path


def dtc_only(tmp_path):
    out = tmp_path / "noise.json"
    status = noise.main(["collect", str(dtc_folder(tmp_path)), "--temp", "27", "--sources", "dtc",
                         "--out", str(out)])
    assert status == 0
    return json.loads(out.read_text())


def test_dtc_only_noise_holds_the_dtc_entry(tmp_path):
    written = dtc_only(tmp_path)
    assert written["only"] == ["dtc"]
    assert set(written) - {"_generated_by", "estimate"} == {"only", "dtc"}
    frequency, sink = noise.spectrum_of(noise.read_raw(tmp_path / "dtc" / "sink"))
    found = noise.figures(tmp_path / "dtc" / "run.log")
    expected = noise.dtc_source(found, frequency, sink, 300.15)
    assert written["dtc"]["edge_white_s_rms"] == pytest.approx(expected["edge_white_s_rms"], rel=1e-12)


def test_dtc_only_noise_gives_no_jitter(tmp_path):
    written = dtc_only(tmp_path)
    with pytest.raises(NoiseError, match="only dtc"):
        noise.jitter(dict(noise.TYPICAL_PARAMS), written)
    result = subprocess.run([sys.executable, "-m", "fulcrum.noise", "jitter", "--noise",
                             str(tmp_path / "noise.json")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "jitter_ps" not in result.stdout


def test_dtc_only_noise_without_its_entry_fails(tmp_path):
    from fulcrum import collect
    with pytest.raises(NoiseError):
        noise.check_noise({"only": ["dtc"]})
    with pytest.raises(collect.CollectError, match="edge_white_s_rms"):
        collect.dtc_noise({"only": ["dtc"], "dtc": {}})
    (tmp_path / "dtc").mkdir()
    with pytest.raises(NoiseError):
        noise.collect(tmp_path, 27.0, sources="dtc")


def test_dtc_only_noise_serves_the_step_run(tmp_path):
    # collect reads the dtc entry alone, and the step run reads no noise entry
    from fulcrum import collect, params
    written = dtc_only(tmp_path)
    values = json.loads((CASES / "timeloop_params_ladder_tt.json").read_text())
    values["noise"] = written
    values["dtc_noise_s_rms"] = collect.dtc_noise(written)
    path = tmp_path / "params.json"
    params.dump(values, path)
    result = subprocess.run([sys.executable, "-m", "fulcrum.timeloop", "step", str(path),
                             "--n-int", "7", "--frac", "63488", "--k", "83.66", "--band", "8",
                             "--vctrl", "0.5455", "--phase", "0.5e-9", "--cycles", "4",
                             "--out", str(tmp_path / "step.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "step_edges = 4" in result.stdout
