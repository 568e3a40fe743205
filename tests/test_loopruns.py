# ==============================================================================
# test_loopruns.py  tests of the alignment and short-run checks
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fulcrum import loopruns
from fulcrum.measure import MeasureError

from test_measure import VDD, clock, square, write_pairs

ROOT = Path(__file__).resolve().parents[1]

T_REF = 20e-9
STEP = 10e-12
N_INT = 7
FRAC = 63488
F_CHANNEL = 796.875e6
RELEASE = 60e-9
CYCLES = 10


# ------------------------------------------------------------------------------
# Synthetic short runs
# ------------------------------------------------------------------------------

def short_signals(first_error=-0.5e-9, slope=-1e3, fb_period=T_REF, f_vco=F_CHANNEL):
    """Ten cycles after a release, fb edges with a first error and a period,
    and vctrl changing at slope V/s from the release."""
    time = np.arange(0.0, RELEASE + (CYCLES + 1.5) * T_REF, STEP)
    ref_rises = np.arange(2e-9, time[-1] - T_REF / 2, T_REF)
    first = ref_rises[ref_rises > RELEASE][0]
    fb_rises = first + first_error + fb_period * np.arange(-3, CYCLES + 2)
    ref = square(time, ref_rises, ref_rises + T_REF / 2)
    fb = square(time, fb_rises, fb_rises + 3e-9)
    vco = clock(time, 1 / f_vco, 0.3e-9)
    vctrl = 0.6 + slope * np.clip(time - RELEASE, 0.0, None)
    return time, ref, fb, vco, vctrl


def check(**kwargs):
    return loopruns.short_run(*short_signals(**kwargs), VDD, F_CHANNEL, RELEASE, CYCLES)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_locked_run_counts_right_and_corrects():
    result = check()
    assert result["short_count_errors"] == 0
    assert result["short_period_dev_max"] < 0.05
    assert result["short_first_error_ps"] == pytest.approx(-500, abs=1)
    assert result["short_sign_ok"] == 1
    first_ref = 2e-9 + T_REF * np.ceil((RELEASE - 2e-9) / T_REF)
    expected = -1e3 * (first_ref + CYCLES * T_REF - 5e-9 - RELEASE) * 1e3
    assert result["short_dvctrl_mv"] == pytest.approx(expected, rel=1e-3)


def test_late_feedback_needs_rising_vctrl():
    assert check(first_error=0.5e-9, slope=1e3)["short_sign_ok"] == 1
    assert check(first_error=0.5e-9, slope=-1e3)["short_sign_ok"] == 0


def test_early_feedback_with_rising_vctrl_is_wrong_sign():
    assert check(first_error=-0.5e-9, slope=1e3)["short_sign_ok"] == 0


def test_still_vctrl_is_no_correction():
    assert check(slope=0.0)["short_sign_ok"] == 0


def test_count_one_prescaled_period_long_fails():
    # a counter that counts one ckp too many: the feedback period grows by 2 / f_vco
    result = check(fb_period=T_REF + 2 / F_CHANNEL)
    assert result["short_count_errors"] == CYCLES
    assert result["short_period_dev_max"] == pytest.approx(2.0, abs=0.05)


def test_count_one_prescaled_period_short_fails():
    result = check(fb_period=T_REF - 2 / F_CHANNEL)
    assert result["short_count_errors"] == CYCLES


def test_quarter_period_is_the_bound():
    assert check(fb_period=T_REF + 0.4 / F_CHANNEL)["short_count_errors"] == 0
    assert check(fb_period=T_REF + 0.6 / F_CHANNEL)["short_count_errors"] == CYCLES


def test_worst_deviation_is_found_in_either_order():
    time, ref, fb, vco, vctrl = short_signals()
    t_fb = loopruns.rising(time, fb, VDD / 2)
    for index in (1, CYCLES - 1):
        shifted = t_fb.copy()
        shifted[3 + index] += 0.9 / F_CHANNEL
        fb_moved = square(time, shifted, shifted + 3e-9)
        result = loopruns.short_run(time, ref, fb_moved, vco, vctrl, VDD, F_CHANNEL,
                                    RELEASE, CYCLES)
        assert result["short_count_errors"] == 2
        assert result["short_period_dev_max"] == pytest.approx(0.9, abs=0.05)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_too_few_cycles_after_release_fails():
    time, ref, fb, vco, vctrl = short_signals()
    with pytest.raises(MeasureError):
        loopruns.short_run(time, ref, fb, vco, vctrl, VDD, F_CHANNEL, time[-1] - 30e-9, CYCLES)


def test_no_oscillator_edges_fails():
    time, ref, fb, vco, vctrl = short_signals()
    with pytest.raises(MeasureError):
        loopruns.short_run(time, ref, fb, np.zeros_like(vco), vctrl, VDD, F_CHANNEL,
                           RELEASE, CYCLES)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "fulcrum.loopruns", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_missing_file_fails(tmp_path):
    result = run_cli("short", tmp_path / "none.txt", "--vdd", VDD, "--n-int", N_INT,
                     "--frac", FRAC, "--release", RELEASE)
    assert result.returncode != 0 and "error" in result.stderr and "=" not in result.stdout


def test_cli_garbled_file_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0 0 0 0 0 0 0\n1e-9 x 1e-9 0 1e-9 0 1e-9 0\n")
    result = run_cli("short", tmp_path / "wave.txt", "--vdd", VDD, "--n-int", N_INT,
                     "--frac", FRAC, "--release", RELEASE)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_too_few_columns_fails(tmp_path):
    time = np.arange(0.0, 10e-9, STEP)
    write_pairs(tmp_path / "wave.txt", time, [time * 0] * 3)
    result = run_cli("short", tmp_path / "wave.txt", "--vdd", VDD, "--n-int", N_INT,
                     "--frac", FRAC, "--release", RELEASE)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_prints_figures(tmp_path):
    time, ref, fb, vco, vctrl = short_signals()
    write_pairs(tmp_path / "wave.txt", time, [ref, fb, vco, vctrl])
    result = run_cli("short", tmp_path / "wave.txt", "--vdd", VDD, "--n-int", N_INT,
                     "--frac", FRAC, "--release", RELEASE, "--cycles", CYCLES)
    assert result.returncode == 0, result.stderr
    assert "short_count_errors = 0" in result.stdout
    assert "short_sign_ok = 1" in result.stdout
