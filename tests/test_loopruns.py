# ==============================================================================
# test_loopruns.py  tests of the short transistor-run checks
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fulcrum import loopruns
from fulcrum.measure import MeasureError
from fulcrum.modulator import modulate

from test_measure import VDD, clock, square, write_pairs

ROOT = Path(__file__).resolve().parents[1]

T_REF = 20e-9
STEP = 5e-12
N_INT = 7
LSB = 30e-12
DELAY = 1.2e-9
RELEASE = 100e-9
CYCLES = 10
ENTRY = 95e-9


# ------------------------------------------------------------------------------
# Synthetic short runs
# ------------------------------------------------------------------------------

def short_signals(frac=32768, first_error=-0.5e-9, slope=-1e3, extra_ckp=None,
                  code_shift=0, stuck_code=False, moved=None, pfd_early=0.0):
    """A counter, DTC and logic that follow the modulator exactly, with faults on request.

    extra_ckp: index of a count that lasts one ckp period more.
    code_shift: the DTC applies the code of code_shift counts earlier.
    stuck_code: the DTC ignores the code.
    moved: (index, seconds) shifts one feedback edge.
    pfd_early: the PFD reset ends this much earlier than half a reference
    period before the paired feedback edge.
    """
    f_vco = 2 * (N_INT + frac / 65536) / T_REF
    t_ckp = 2 / f_vco
    counts = CYCLES + 12
    n, _, code = modulate(N_INT, frac, int(round(64 * t_ckp / LSB)), counts)
    n = np.concatenate([[N_INT], n])
    code = np.concatenate([[0], code])

    lengths = n * t_ckp
    if extra_ckp is not None:
        lengths[extra_ckp] += t_ckp
    reload = 0.3e-9 + 4 * t_ckp + np.cumsum(lengths)
    applied = np.roll(code, code_shift) if code_shift else code.copy()
    if stuck_code:
        applied[:] = 0
    fb = reload + DELAY + applied * LSB
    if moved is not None:
        fb[moved[0]] += moved[1]

    time = np.arange(0.0, reload[-1] + 2e-9, STEP)
    first = int(np.searchsorted(fb, RELEASE + 2e-9))
    ref_rises = fb[first] - first_error + T_REF * np.arange(CYCLES + 3)
    signals = {
        "ref": square(time, ref_rises, ref_rises + T_REF / 2),
        "fbdtc": square(time, fb, fb + 3e-9),
        "ckvco": clock(time, 1 / f_vco, 0.1e-9),
        "vctrl": 0.6 + slope * np.clip(time - RELEASE, 0.0, None),
        "reload": square(time, reload, reload + 3 * t_ckp),
        "pfd_reset": VDD * np.clip((fb[first] - T_REF / 2 - pfd_early - time) / 50e-12 + 0.5,
                                   0.0, 1.0),
        "pump_enable": VDD * np.clip((time - ENTRY) / 50e-12 + 0.5, 0.0, 1.0),
    }

    # Words change on the falling ckdiv edge: at reload j the counter loads
    # n of count j + 1, and the DTC applies the code of count j.
    changes = reload + 3 * t_ckp

    def bits(words, width, prefix, order):
        held = np.searchsorted(changes, time, side="right")
        values = words[np.clip(held, 0, len(words) - 1)]
        for bit in order:
            level = ((values >> bit) & 1).astype(float)
            signals[f"{prefix}{bit}"] = level * VDD

    bits(np.concatenate([n[1:], [N_INT]]), 4, "n", (3, 2, 1, 0))
    bits(code, 7, "code", range(6, -1, -1))
    # before the first change the words are those of count 0
    before = time < changes[0]
    for bit in (3, 2, 1, 0):
        signals[f"n{bit}"][before] = VDD * ((n[1] >> bit) & 1)
    for bit in range(7):
        signals[f"code{bit}"][before] = 0.0
    return time, signals


def check(**kwargs):
    time, signals = short_signals(**kwargs)
    return loopruns.short_run(time, signals, VDD, RELEASE, CYCLES, LSB)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frac", [32768, 47104, 63488])
def test_right_count_and_codes_pass(frac):
    result = check(frac=frac)
    assert result["count_errors"] == 0
    assert result["transistor_errors"] == 0
    assert abs(result["count_dev_max"]) < 0.01
    assert result["first_error_ps"] == pytest.approx(-500, abs=0.5)
    assert result["sign_ok"] == 1


def gain():
    t_ckp = 2 / (2 * (N_INT + 47104 / 65536) / T_REF)
    return t_ckp / LSB


def test_channel_23_32_moves_the_code_far_with_both_counts():
    # residues 0, 23/32, 14/32, 5/32, 28/32, ...: steps of 23/32 and 9/32 of K
    result = check(frac=47104)
    k = gain()
    assert result["count_codes_moved"] == CYCLES
    assert result["code_step_min"] >= k / 4
    assert result["code_step_min"] == pytest.approx(9 / 32 * k, abs=1.5)
    assert 0.75 * k < result["code_max"] < k
    assert (result["count_low"], result["count_high"]) == (N_INT, N_INT + 1)


@pytest.mark.parametrize("frac, moved, far", [(63488, False, True), (32768, True, False)])
def test_other_channels_miss_a_property(frac, moved, far):
    # 7 + 31/32 steps by K/32, and 7 + 1/2 never passes K/2
    result = check(frac=frac)
    assert (result["code_step_min"] >= gain() / 4) == moved
    assert (result["code_max"] > 0.75 * gain()) == far


def test_transistor_errors_add_the_wrong_sign():
    assert check(frac=47104, first_error=0.5e-9, slope=-1e3)["transistor_errors"] == 1
    assert check(frac=32768, stuck_code=True)["transistor_errors"] == CYCLES
    assert check(frac=32768, stuck_code=True, slope=1e3)["transistor_errors"] == CYCLES + 1


def test_half_channel_moves_the_code_every_cycle():
    assert check(frac=32768)["count_codes_moved"] == CYCLES
    assert check(frac=63488)["count_codes_moved"] >= CYCLES - 1


def test_vctrl_change_is_measured():
    time, signals = short_signals(slope=-2e3)
    result = loopruns.short_run(time, signals, VDD, RELEASE, CYCLES, LSB)
    t_ref = loopruns.rising(time, signals["ref"], VDD / 2)
    t_ref = t_ref[t_ref > RELEASE]
    expected = -2e3 * (t_ref[CYCLES] - t_ref[0]) * 1e3
    assert result["dvctrl_mv"] == pytest.approx(expected, rel=1e-3)


def test_late_feedback_needs_rising_vctrl():
    assert check(first_error=0.5e-9, slope=1e3)["sign_ok"] == 1
    assert check(first_error=0.5e-9, slope=-1e3)["sign_ok"] == 0
    assert check(first_error=-0.5e-9, slope=1e3)["sign_ok"] == 0


def test_still_vctrl_is_no_correction():
    assert check(slope=0.0)["sign_ok"] == 0


# ------------------------------------------------------------------------------
# Faults the count check must catch
# ------------------------------------------------------------------------------

def test_stuck_code_fails_where_the_code_moves():
    assert check(frac=32768, stuck_code=True)["count_errors"] == CYCLES


def test_code_one_count_late_fails():
    # the code steps by half a ckp period each count, so a late code is off
    # by a whole ckp period, two VCO periods
    result = check(frac=32768, code_shift=1)
    assert result["count_errors"] == CYCLES
    assert abs(result["count_dev_max"]) == pytest.approx(2.0, abs=0.1)


def test_one_extra_ckp_period_fails():
    time, signals = short_signals()
    t_fb = loopruns.rising(time, signals["fbdtc"], VDD / 2)
    first = int(np.argmin(np.abs(t_fb - RELEASE - 2.5e-9)))
    result = check(extra_ckp=first + 3)
    assert result["count_errors"] >= 1
    assert result["count_dev_max"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("shift, errors", [(0.12, 2), (0.08, 0)])
def test_tenth_of_a_vco_period_is_the_bound(shift, errors):
    f_vco = 2 * (N_INT + 0.5) / T_REF
    time, signals = short_signals()
    t_fb = loopruns.rising(time, signals["fbdtc"], VDD / 2)
    index = int(np.searchsorted(t_fb, RELEASE)) + 4
    result = check(moved=(index, shift / f_vco))
    assert result["count_errors"] == errors


@pytest.mark.parametrize("early, late", [(0.5, 0.3), (0.3, 0.5)])
def test_worst_deviation_in_either_order(early, late):
    f_vco = 2 * (N_INT + 0.5) / T_REF
    time, signals = short_signals()
    t_fb = loopruns.rising(time, signals["fbdtc"], VDD / 2)
    first = int(np.searchsorted(t_fb, RELEASE)) + 1
    fb = t_fb.copy()
    fb[first + 2:] += early / f_vco
    fb[first + 8:] -= late / f_vco
    signals["fbdtc"] = square(time, fb, fb + 3e-9)
    result = loopruns.short_run(time, signals, VDD, RELEASE, CYCLES, LSB)
    assert abs(result["count_dev_max"]) == pytest.approx(max(early, late), abs=0.02)
    assert np.sign(result["count_dev_max"]) == (1 if early > late else -1)


# ------------------------------------------------------------------------------
# Pairing of the first reference edge
# ------------------------------------------------------------------------------

def paired_feedback(time, signals):
    t_fb = loopruns.rising(time, signals["fbdtc"], VDD / 2)
    t_ref = loopruns.rising(time, signals["ref"], VDD / 2)
    first_ref = t_ref[t_ref > RELEASE][0]
    return t_fb[np.argmin(np.abs(t_fb - first_ref))]


@pytest.mark.parametrize("first_error", [-0.5e-9, 0.5e-9])
def test_reset_ending_half_a_period_ahead_meets_no_unpaired_edge(first_error):
    time, signals = short_signals(first_error=first_error)
    result = loopruns.pairing(time, signals, VDD, RELEASE)
    assert result["unpaired_edges"] == 0
    expected = paired_feedback(time, signals) - T_REF / 2
    assert result["pfd_release_ns"] == pytest.approx(expected * 1e9, abs=1e-3)


@pytest.mark.parametrize("early, unpaired", [(0.4 * T_REF, 0), (0.6 * T_REF, 1),
                                             (1.6 * T_REF, 2)])
def test_reset_ending_early_counts_unpaired_edges(early, unpaired):
    # the slow sign-off run of the first calibrated loop ended the reset 1 ns
    # after one feedback edge and 21 ns before its paired one
    time, signals = short_signals(pfd_early=early)
    assert loopruns.pairing(time, signals, VDD, RELEASE)["unpaired_edges"] == unpaired


def test_reset_that_never_ends_or_ends_late_fails():
    time, signals = short_signals()
    never = dict(signals, pfd_reset=np.full_like(time, VDD))
    with pytest.raises(MeasureError):
        loopruns.pairing(time, never, VDD, RELEASE)
    late = dict(signals, pfd_reset=VDD * (time < paired_feedback(time, signals) + 2e-9))
    with pytest.raises(MeasureError):
        loopruns.pairing(time, late, VDD, RELEASE)


def test_short_run_reports_pairing(tmp_path):
    time, signals = short_signals(pfd_early=0.6 * T_REF)
    write_run(tmp_path / "wave.txt", time, signals)
    result = run_cli("short", tmp_path / "wave.txt", *SHORT)
    assert result.returncode == 0, result.stderr
    assert "short_unpaired_edges = 1" in result.stdout


# ------------------------------------------------------------------------------
# Track entry of the whole logic
# ------------------------------------------------------------------------------

def test_track_entry_is_the_pump_enable_rise():
    time, signals = short_signals()
    assert loopruns.track_entry(time, signals, VDD, RELEASE) == pytest.approx(ENTRY, abs=1e-12)


@pytest.mark.parametrize("shape", ["never", "after_release", "falls_again"])
def test_track_entry_missing_late_or_left_fails(shape):
    time, signals = short_signals()
    pump = {
        "never": np.zeros_like(time),
        "after_release": VDD * (time > RELEASE + 5e-9),
        "falls_again": VDD * ((time > ENTRY) & (time < RELEASE + 40e-9)),
    }[shape]
    with pytest.raises(MeasureError):
        loopruns.track_entry(time, dict(signals, pump_enable=pump), VDD, RELEASE)


def test_cli_short_reads_the_track_entry(tmp_path):
    time, signals = short_signals()
    write_run(tmp_path / "wave.txt", time, signals)
    arguments = ["--vdd", VDD, "--release", RELEASE, "--lsb", LSB]
    result = run_cli("short", tmp_path / "wave.txt", *arguments)
    assert result.returncode == 0, result.stderr
    assert "short_track_entry_ns = 95" in result.stdout
    assert "short_count_errors = 0" in result.stdout

    signals["pump_enable"] = np.zeros_like(time)
    write_run(tmp_path / "wave.txt", time, signals)
    assert run_cli("short", tmp_path / "wave.txt", *arguments).returncode != 0


def test_cli_pairing_of_a_settling_run(tmp_path):
    time, signals = short_signals()
    names = ["ref", "fbdtc", "ckvco", "vctrl", "reload", "pfd_reset"]
    write_pairs(tmp_path / "wave.txt", time, [signals[name] for name in names])
    result = run_cli("pairing", tmp_path / "wave.txt", "--vdd", VDD, "--release", RELEASE,
                     "--columns", ",".join(names))
    assert result.returncode == 0, result.stderr
    assert "unpaired_edges = 0" in result.stdout
    shuffled = run_cli("pairing", tmp_path / "wave.txt", "--vdd", VDD, "--release", RELEASE,
                       "--columns", "ref,fbdtc,ckvco,vctrl,reload")
    assert shuffled.returncode != 0 and shuffled.stdout == ""


# ------------------------------------------------------------------------------
# Free-running core, preset and DTC drift
# ------------------------------------------------------------------------------

def test_free_frequency_and_its_change():
    time = np.arange(0.0, 60e-9, STEP)
    t_vco = loopruns.rising(time, clock(time, 1 / 790e6, 0.2e-9), VDD / 2)
    frequency, change = loopruns.free_frequency(t_vco, 20e-9, 60e-9)
    assert frequency == pytest.approx(790e6, rel=1e-6)
    assert abs(change) < 1e-6
    with pytest.raises(MeasureError):
        loopruns.free_frequency(t_vco, 60e-9, 20e-9)


FIT = [(0.3, 600e6), (0.6, 750e6), (0.9, 900e6)]


def test_band_frequency_interpolates_the_bench():
    assert loopruns.band_frequency(FIT, 0.7) == pytest.approx(800e6)
    assert loopruns.band_frequency(list(reversed(FIT)), 0.45) == pytest.approx(675e6)


def test_band_frequency_refuses_bad_fits():
    with pytest.raises(MeasureError):
        loopruns.band_frequency([(0.3, 900e6), (0.9, 600e6)], 0.6)
    with pytest.raises(MeasureError):
        loopruns.band_frequency(FIT, 0.95)
    with pytest.raises(MeasureError):
        loopruns.band_frequency([(0.3, 600e6)], 0.3)


def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 10e-9, 11)
    assert loopruns.window_mean(time, 0.5 + 1e7 * time, 2.5e-9, 7.5e-9) == pytest.approx(0.55)
    with pytest.raises(MeasureError):
        loopruns.window_mean(time, time, 5e-9, 12e-9)


@pytest.mark.parametrize("moment, change", [(2e-9, 0.0), (8e-9, -0.025)])
def test_drift_from_the_preset(moment, change):
    time = np.linspace(0.0, 10e-9, 101)
    fgate = np.where(time < 4e-9, 0.7625, 0.7375)
    result = loopruns.drifts(time, {"fgate": fgate}, moment, {"fgate": 0.7625})
    assert result["fgate"] == pytest.approx(change, abs=1e-9)


def test_drift_needs_its_column_and_moment():
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError):
        loopruns.drifts(time, {"fgate": time}, 5e-9, {"nbias": 0.7})
    with pytest.raises(MeasureError):
        loopruns.drifts(time, {"fgate": time}, 11e-9, {"fgate": 0.7})


@pytest.mark.parametrize("delays, drift", [
    ([200, 150, 130, 121, 119, 118], 9),
    ([118, 119, 121, 130, 150, 200], 50),
    ([120, 120, 126, 120, 120, 121], 6),
])
def test_dtc_drift_over_the_last_cycles(delays, drift):
    reload = 10e-9 + 17.5e-9 * np.arange(len(delays))
    fb = reload + np.array(delays) * 1e-12
    result, last = loopruns.dtc_drift(reload, fb, reload[-1] + 5e-9)
    assert result * 1e12 == pytest.approx(drift, abs=1e-6)
    assert last * 1e12 == pytest.approx(delays[-1], abs=1e-6)


def test_dtc_drift_needs_edges():
    reload = np.array([10e-9, 27.5e-9])
    with pytest.raises(MeasureError):
        loopruns.dtc_drift(reload, reload + 1e-9, 40e-9)


# ------------------------------------------------------------------------------
# Command line and garbled input
# ------------------------------------------------------------------------------

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "fulcrum.loopruns", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


SHORT = ["--vdd", VDD, "--release", RELEASE, "--logic-start", 95e-9, "--lsb", LSB]


def write_run(path, time, signals):
    write_pairs(path, time, [signals[name] for name in loopruns.COLUMNS])


def test_cli_prints_figures(tmp_path):
    time, signals = short_signals()
    write_run(tmp_path / "wave.txt", time, signals)
    result = run_cli("short", tmp_path / "wave.txt", *SHORT)
    assert result.returncode == 0, result.stderr
    assert "short_count_errors = 0" in result.stdout
    assert "short_sign_ok = 1" in result.stdout
    assert "short_dtc_drift_ps = " in result.stdout


def test_cli_free_offset(tmp_path):
    # the core runs at 750 MHz with vctrl at 0.6 V, where the bench gives 760 MHz
    time, signals = short_signals()
    write_run(tmp_path / "wave.txt", time, signals)
    fit = "0.3,610e6,0.6,760e6,0.9,910e6"
    result = run_cli("free", tmp_path / "wave.txt", "--vdd", VDD, "--start", 50e-9,
                     "--stop", 90e-9, "--fit", fit)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["free_mhz"]) == pytest.approx(750.0, abs=0.01)
    assert float(lines["vctrl_window_v"]) == pytest.approx(0.6, abs=1e-4)
    assert float(lines["bench_mhz"]) == pytest.approx(760.0, abs=0.01)
    assert float(lines["free_offset_pct"]) == pytest.approx(-100 / 76, abs=2e-3)


def test_cli_drift(tmp_path):
    time = np.linspace(0.0, 10e-9, 101)
    write_pairs(tmp_path / "slow.txt", time, [np.full_like(time, 0.74), 0.71 + 1e5 * time])
    result = run_cli("drift", tmp_path / "slow.txt", "--columns", "fgate,nbias", "--at", 5e-9,
                     "--preset", "fgate=0.7625", "--preset", "nbias=0.71")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["drift_fgate_mv"]) == pytest.approx(-22.5, abs=1e-3)
    assert float(lines["drift_nbias_mv"]) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("preset", ["fgate", "fgate=x", "held=0.5"])
def test_cli_drift_refuses_bad_presets(tmp_path, preset):
    time = np.linspace(0.0, 10e-9, 11)
    write_pairs(tmp_path / "slow.txt", time, [time])
    result = run_cli("drift", tmp_path / "slow.txt", "--columns", "fgate", "--at", 5e-9,
                     "--preset", preset)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_short_finds_the_release(tmp_path):
    time, signals = short_signals(frac=47104)
    write_run(tmp_path / "wave.txt", time, signals)
    result = run_cli("short", tmp_path / "wave.txt", "--vdd", VDD, "--lsb", LSB)
    assert result.returncode == 0, result.stderr
    assert "short_transistor_errors = 0" in result.stdout
    assert "short_unpaired_edges = 0" in result.stdout

    signals["pfd_reset"] = np.full_like(time, VDD)
    write_run(tmp_path / "wave.txt", time, signals)
    assert run_cli("short", tmp_path / "wave.txt", "--vdd", VDD, "--lsb", LSB).returncode != 0


def test_cli_missing_file_fails(tmp_path):
    result = run_cli("short", tmp_path / "none.txt", *SHORT)
    assert result.returncode != 0 and "error" in result.stderr and result.stdout == ""


def test_cli_garbled_file_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0 0 0 0 0 0 0\n1e-9 x 1e-9 0 1e-9 0 1e-9 0\n")
    result = run_cli("short", tmp_path / "wave.txt", *SHORT)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_too_few_columns_fails(tmp_path):
    time = np.arange(0.0, 10e-9, STEP)
    write_pairs(tmp_path / "wave.txt", time, [time * 0] * 4)
    result = run_cli("short", tmp_path / "wave.txt", *SHORT)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_run_stopped_early_fails(tmp_path):
    time, signals = short_signals()
    keep = time < RELEASE + 5 * T_REF
    write_run(tmp_path / "wave.txt", time[keep], {k: v[keep] for k, v in signals.items()})
    result = run_cli("short", tmp_path / "wave.txt", *SHORT)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("fit", ["0.3,600e6,0.6", "0.3,600e6,0.5,650e6"])
def test_cli_free_refuses_a_ragged_or_short_fit(tmp_path, fit):
    time, signals = short_signals()
    write_run(tmp_path / "wave.txt", time, signals)
    result = run_cli("free", tmp_path / "wave.txt", "--vdd", VDD, "--start", 50e-9,
                     "--stop", 90e-9, "--fit", fit)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("name", ["drift_garbled_value.dat", "drift_ragged_row.dat"])
def test_cli_drift_refuses_garbled_files(name):
    result = run_cli("drift", ROOT / "tests" / "cases" / name, "--columns", "fgate,nbias,vctrl",
                     "--at", 2.5e-9, "--preset", "fgate=0.7625", "--preset", "nbias=0.7103",
                     "--preset", "vctrl=0.5807")
    assert result.returncode != 0 and result.stdout == ""
