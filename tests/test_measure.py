# ==============================================================================
# test_measure.py  tests of the lock measurement
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fulcrum import measure
from fulcrum.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.2
T_REF = 20e-9
F_CHANNEL = 796.875e6
EDGE = 40e-12
STEP = 10e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def square(time, rises, falls, vdd=VDD, edge=EDGE):
    """Piecewise-linear clock whose crossings at vdd/2 are exactly rises and falls."""
    corners_t = [time[0] - 1.0]
    corners_v = [0.0]
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    for t, high in events:
        start, end = (0.0, vdd) if high else (vdd, 0.0)
        corners_t += [t - edge / 2, t + edge / 2]
        corners_v += [start, end]
    corners_t.append(max(corners_t[-1], time[-1]) + 1.0)
    corners_v.append(corners_v[-1])
    return np.interp(time, corners_t, corners_v)


def clock(time, period, first, duty=0.5):
    rises = np.arange(first, time[-1] - period / 2, period)
    return square(time, rises, rises + duty * period)


def loop_signals(errors, cycles=70, f_vco=F_CHANNEL, stop_after=0.5, ref_edge=EDGE):
    """ref, fbdtc and ckvco with the given fb - ref errors on the last edges."""
    time = np.arange(0.0, (cycles + stop_after) * T_REF, STEP)
    ref_rises = 1e-9 + T_REF * np.arange(cycles)
    offsets = np.zeros(cycles)
    offsets[cycles - len(errors):] = errors
    fb_rises = ref_rises + offsets
    ref = square(time, ref_rises, ref_rises + T_REF / 2, edge=ref_edge)
    fb = square(time, fb_rises, fb_rises + 3e-9)
    vco = clock(time, 1 / f_vco, 0.3e-9)
    return time, ref, fb, vco


def figures(errors, **kwargs):
    time, ref, fb, vco = loop_signals(errors, **kwargs)
    return measure.lock_figures(time, ref, fb, vco, VDD, F_CHANNEL)


def write_pairs(path, time, columns):
    table = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, table, fmt="%.15e")


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "fulcrum.measure", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True)


def edges_equal(found, expected):
    return len(found) == len(expected) and np.allclose(found, expected, rtol=0, atol=1e-12)


LOCK_OPTIONS = ["--vdd", VDD, "--n-int", 7, "--frac", 63488]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.3, 0.9, 0.2, 0.0])
    assert edges_equal(measure.rising(time, value, 0.6), [1.5])
    assert edges_equal(measure.falling(time, value, 0.6), [2 + 0.3 / 0.7])


def test_rising_and_falling_are_not_swapped():
    time = np.arange(0.0, 50e-9, STEP)
    rises = np.array([2e-9, 12e-9, 22e-9])
    falls = rises + 3e-9
    wave = square(time, rises, falls)
    assert np.allclose(measure.rising(time, wave, VDD / 2), rises, rtol=0, atol=1e-15)
    assert np.allclose(measure.falling(time, wave, VDD / 2), falls, rtol=0, atol=1e-15)


def test_crossing_level_matters():
    time = np.linspace(0.0, 1.0, 11)
    ramp = time * VDD
    assert np.isclose(measure.rising(time, ramp, VDD / 2)[0], 0.5)
    assert np.isclose(measure.rising(time, ramp, VDD / 4)[0], 0.25)


def test_sample_on_level_is_one_edge():
    time = np.arange(6.0)
    value = np.array([0.0, 0.6, 0.6, 1.2, 0.6, 0.0])
    assert edges_equal(measure.rising(time, value, 0.6), [1.0])
    assert edges_equal(measure.falling(time, value, 0.6), [4.0])


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_crossings_refuse_bad_waveforms(time, value):
    with pytest.raises(MeasureError):
        measure.rising(time, value, 0.5)


# ------------------------------------------------------------------------------
# Phase and frequency
# ------------------------------------------------------------------------------

def test_known_phase_and_frequency():
    result = figures([25e-12] * 64)
    assert result["lock_phase_ps"] == pytest.approx(25.0, abs=0.01)
    assert result["lock_phase_mean_ps"] == pytest.approx(25.0, abs=0.01)
    assert result["lock_freq_ppm"] < 0.5


def test_phase_taken_at_half_supply():
    # slow ref edges move the ref crossing if the level is off vdd/2
    time, ref, fb, vco = loop_signals([30e-12] * 64, ref_edge=200e-12)
    result = measure.lock_figures(time, ref, fb, vco, VDD, F_CHANNEL)
    assert result["lock_phase_ps"] == pytest.approx(30.0, abs=0.01)


def test_sign_of_phase():
    late = figures([40e-12] * 64)
    early = figures([-40e-12] * 64)
    assert late["lock_phase_mean_ps"] == pytest.approx(40.0, abs=0.01)
    assert early["lock_phase_mean_ps"] == pytest.approx(-40.0, abs=0.01)
    assert late["lock_phase_ps"] == pytest.approx(40.0, abs=0.01)
    assert early["lock_phase_ps"] == pytest.approx(40.0, abs=0.01)


def test_frequency_offset():
    offset = figures([0.0] * 64, f_vco=F_CHANNEL * (1 + 80e-6))
    assert offset["lock_freq_ppm"] == pytest.approx(80.0, abs=1.0)
    low = figures([0.0] * 64, f_vco=F_CHANNEL * (1 - 30e-6))
    assert low["lock_freq_ppm"] == pytest.approx(30.0, abs=1.0)


def test_half_frequency_is_not_lock():
    result = figures([0.0] * 64, f_vco=F_CHANNEL / 2)
    assert result["lock_freq_ppm"] == pytest.approx(5e5, rel=1e-3)


def test_channel_frequency():
    assert measure.channel_frequency(7, 63488) == pytest.approx(796.875e6, rel=1e-12)
    assert measure.channel_frequency(8, 0) == pytest.approx(800e6, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.channel_frequency(7, 65536)


# ------------------------------------------------------------------------------
# Worst-case pick
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, last, worst", [
    (90e-12, -30e-12, 90.0),
    (-30e-12, 90e-12, 90.0),
    (-90e-12, 30e-12, 90.0),
    (30e-12, -90e-12, 90.0),
])
def test_worst_error_in_either_order(first, last, worst):
    errors = [5e-12] * 64
    errors[0] = first
    errors[-1] = last
    assert figures(errors)["lock_phase_ps"] == pytest.approx(worst, abs=0.01)


def test_errors_before_the_window_are_ignored():
    errors = [600e-12] + [10e-12] * 64
    assert figures(errors)["lock_phase_ps"] == pytest.approx(10.0, abs=0.01)


def test_window_holds_sixty_four_cycles():
    errors = [70e-12] + [10e-12] * 63
    assert figures(errors)["lock_phase_ps"] == pytest.approx(70.0, abs=0.01)


def test_window_reaches_back_one_modulator_period():
    # one wrong edge 40 cycles from the end, which a 20-cycle window missed
    errors = [10e-12] * 64
    errors[-40] = -85e-12
    assert figures(errors)["lock_phase_ps"] == pytest.approx(85.0, abs=0.01)


# ------------------------------------------------------------------------------
# Window length
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frac, period, cycles", [
    (63488, 32, 64),
    (32768, 2, 64),
    (0, 1, 64),
    (61440, 16, 64),
    (1024, 64, 64),
    (512, 128, 128),
    (6144, 32, 64),
])
def test_whole_modulator_periods(frac, period, cycles):
    assert measure.modulator_period(frac) == period
    assert measure.lock_cycles(frac) == cycles


def test_window_rounds_up_to_whole_periods():
    assert measure.lock_cycles(63488, minimum=65) == 96
    assert measure.lock_cycles(32768, minimum=65) == 66


def test_window_refuses_bad_fractions():
    with pytest.raises(MeasureError):
        measure.lock_cycles(65536)
    with pytest.raises(MeasureError):
        measure.lock_cycles(-1)
    with pytest.raises(MeasureError):
        measure.lock_cycles(63488, minimum=0)


def test_fb_edge_after_last_sample_is_not_paired():
    # record ends 30 ps after the last ref edge, before its fb edge
    errors = [60e-12] * 64
    result = figures(errors, stop_after=-1 + 1.03e-9 / T_REF)
    assert result["lock_phase_ps"] == pytest.approx(60.0, abs=0.01)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def test_too_few_reference_edges():
    with pytest.raises(MeasureError, match="reference edges"):
        figures([0.0] * 60, cycles=60)


def test_window_without_feedback_edges():
    time, ref, fb, vco = loop_signals([0.0] * 64)
    fb[time > 2 * T_REF] = 0.0
    with pytest.raises(MeasureError, match="no feedback edges"):
        measure.lock_figures(time, ref, fb, vco, VDD, F_CHANNEL)


def test_cli_prints_figures(tmp_path):
    time, ref, fb, vco = loop_signals([-35e-12] * 64)
    path = tmp_path / "lock.dat"
    write_pairs(path, time, [ref, fb, vco, np.full_like(time, 0.6)])
    result = run_cli("lock", path, *LOCK_OPTIONS)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["lock_phase_ps"]) == pytest.approx(35.0, abs=0.01)
    assert float(lines["lock_phase_mean_ps"]) == pytest.approx(-35.0, abs=0.01)
    assert float(lines["lock_freq_ppm"]) < 0.5
    assert lines["lock_cycles"] == "64"


def test_cli_window_is_whole_periods(tmp_path):
    # 96 cycles at 7 + 31/32 when at least 65 are asked for, so an error
    # 90 cycles from the end counts
    errors = [5e-12] * 96
    errors[-90] = 77e-12
    time, ref, fb, vco = loop_signals(errors, cycles=100)
    path = tmp_path / "lock.dat"
    write_pairs(path, time, [ref, fb, vco, np.full_like(time, 0.6)])
    result = run_cli("lock", path, *LOCK_OPTIONS, "--min-cycles", 65)
    assert result.returncode == 0, result.stderr
    assert "lock_phase_ps = 77.000" in result.stdout
    assert "lock_cycles = 96" in result.stdout
    short = run_cli("lock", path, *LOCK_OPTIONS, "--min-cycles", 97)
    assert short.returncode != 0


def test_cli_single_scale_and_column_order(tmp_path):
    time, ref, fb, vco = loop_signals([20e-12] * 64)
    path = tmp_path / "lock.dat"
    np.savetxt(path, np.column_stack([time, vco, fb, ref]), fmt="%.15e")
    result = run_cli("lock", path, "--single-scale", "--columns", "ckvco,fbdtc,ref",
                     *LOCK_OPTIONS)
    assert result.returncode == 0, result.stderr
    assert "lock_phase_ps = 20.000" in result.stdout


def garbled_case(tmp_path, name):
    if name == "missing":
        return tmp_path / "missing.dat"
    stored = {"text": "lock_garbled_text.dat", "time_text": "lock_garbled_time.dat",
              "ragged": "lock_ragged_row.dat"}
    if name in stored:
        return CASES / stored[name]

    time, ref, fb, vco = loop_signals([0.0] * 64, cycles=70)
    table = np.column_stack([array for column in (ref, fb, vco, np.full_like(time, 0.6))
                             for array in (time, column)])
    if name == "three_signals":
        table = table[:, :6]
    elif name == "nan":
        table[500, 5] = np.nan
    elif name == "backwards":
        table[[300, 301]] = table[[301, 300]]
    elif name == "pair_times_differ":
        table[:, 2] += 1e-12
    elif name == "short_run":
        table = table[: len(time) // 2]
    elif name == "stuck_feedback":
        table[int(2 * T_REF / STEP):, 3] = 0.0
    path = tmp_path / f"{name}.dat"
    np.savetxt(path, table, fmt="%.15e")
    return path


@pytest.mark.parametrize("name", [
    "three_signals", "nan", "backwards", "pair_times_differ", "short_run",
    "stuck_feedback", "missing", "text", "time_text", "ragged",
])
def test_cli_refuses_garbled_input(tmp_path, name):
    result = run_cli("lock", garbled_case(tmp_path, name), *LOCK_OPTIONS)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert result.stderr.startswith("error: ")


def test_cli_refuses_missing_options(tmp_path):
    time, ref, fb, vco = loop_signals([0.0] * 64)
    path = tmp_path / "lock.dat"
    write_pairs(path, time, [ref, fb, vco, vco])
    result = run_cli("lock", path, "--vdd", VDD)
    assert result.returncode != 0
    assert "=" not in result.stdout


# ------------------------------------------------------------------------------
# Step trajectory
# ------------------------------------------------------------------------------

def test_trajectory_known_errors_and_sign():
    errors = [500e-12, 250e-12, -120e-12, 60e-12, 0.0]
    time, ref, fb, _ = loop_signals(errors, cycles=10)
    t_ref, found = measure.step_trajectory(time, ref, fb, VDD, release=0.0)
    assert np.allclose(found[-5:], errors, rtol=0, atol=1e-12)
    assert found[-5] > 0 and found[-3] < 0


def test_trajectory_starts_after_the_release():
    errors = [300e-12] * 10
    time, ref, fb, _ = loop_signals(errors, cycles=10)
    t_ref, _ = measure.step_trajectory(time, ref, fb, VDD, release=5.5 * T_REF)
    assert t_ref[0] > 5.5 * T_REF and t_ref.size == 4


def test_trajectory_needs_edges_after_the_release():
    time, ref, fb, _ = loop_signals([0.0], cycles=10)
    with pytest.raises(MeasureError):
        measure.step_trajectory(time, ref, fb, VDD, release=20 * T_REF)


def test_trajectory_command_writes_two_columns(tmp_path):
    errors = [400e-12, -200e-12, 100e-12]
    time, ref, fb, vco = loop_signals(errors, cycles=8)
    data = tmp_path / "wave.txt"
    write_pairs(data, time, [ref, fb, vco, ref])
    out = tmp_path / "trajectory.txt"
    result = run_cli("trajectory", data, "--vdd", VDD, "--release", 0, "--out", out)
    assert result.returncode == 0, result.stderr
    rows = np.loadtxt(out)
    assert rows.shape[1] == 2 and np.allclose(rows[-3:, 1], errors, rtol=0, atol=1e-12)


def test_trajectory_command_refuses_garbled_data():
    result = run_cli("trajectory", CASES / "lock_garbled_text.dat", "--vdd", VDD,
                     "--release", 0, "--out", "/dev/null")
    assert result.returncode != 0 and "error" in result.stderr
