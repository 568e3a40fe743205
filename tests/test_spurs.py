# ==============================================================================
# test_spurs.py  tests of the reference and fractional spurs
# ==============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from fulcrum import spurs
from fulcrum.spurs import SpurError

CASES = Path(__file__).resolve().parent / "cases"

F_REF = 50e6
C1 = 50e-12
C2 = 1.25e-12


def linear_band(f_at_06, slope):
    return [[v, f_at_06 + slope * (v - 0.6)] for v in (0.3, 0.45, 0.6, 0.75, 0.9)]


def code_tables(lock_points, code=4):
    """The given lock points at one icp code, zero at the others."""
    return {str(c): lock_points if c == code else [[0.3, 0.0], [0.9, 0.0]] for c in range(8)}


def synthetic(lock_points, bands=None, inl=0.25):
    """A bow of inl LSB at the middle code, as a per-code table. A list of
    lock points is taken as the table of icp code 4."""
    return {
        "f_ref_hz": F_REF, "vdd": 1.2, "r1_ohm": 16e3, "c1_f": C1, "c2_f": C2,
        "bands": bands or {"0": linear_band(720e6, 300e6)},
        "icp_up_a": [10e-6 * 1.22**c for c in range(8)],
        "icp_dn_a": [10e-6 * 1.22**c for c in range(8)],
        "lock_point_code_s": lock_points if isinstance(lock_points, dict) else code_tables(lock_points),
        "dtc_lsb_s": 30e-12, "dtc_inl_lsb": inl,
        "dtc_inl_code_lsb": [[code, inl * math.sin(math.pi * code / 127)] for code in range(128)],
    }


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_dbc_of_a_known_index():
    assert spurs.dbc(0.02) == pytest.approx(-40.0)
    with pytest.raises(SpurError):
        spurs.dbc(0.0)


def test_reference_beta_on_a_bare_capacitor():
    # With R1 = 0 the filter is C1 + C2, so |Z| = 1 / (2 pi f_ref (C1 + C2)).
    charge, kvco = 1e-15, 300e6
    ripple = 4 * charge * F_REF / (2 * math.pi * F_REF * (C1 + C2))
    beta = spurs.reference_beta(charge, kvco, 0.0, C1, C2, F_REF)
    assert beta == pytest.approx(kvco * ripple / F_REF, rel=1e-6)
    assert spurs.reference_beta(-charge, kvco, 0.0, C1, C2, F_REF) == pytest.approx(beta)
    assert spurs.reference_beta(2 * charge, kvco, 0.0, C1, C2, F_REF) == pytest.approx(2 * beta)


def test_fractional_beta_of_one_lsb_gain_error():
    # 1 LSB of 30 ps at 800 MHz: beta = 2 pi 800e6 30e-12 / pi = 0.048
    harmonic = spurs.ramp_harmonic([[0, 0.0], [127, 0.0]], 100.0, [1.0])
    assert harmonic == pytest.approx(1 / math.pi, rel=1e-4)
    beta = spurs.fractional_beta(800e6, harmonic * 30e-12, 1.0)
    assert beta == pytest.approx(0.048, rel=1e-4)
    assert spurs.dbc(beta) == pytest.approx(20 * math.log10(0.024), abs=1e-3)
    assert spurs.fractional_beta(800e6, harmonic * 30e-12, 0.5j) == pytest.approx(beta / 2)


def test_straight_inl_is_taken_up_by_the_gain():
    # an INL that is a straight line over the codes in use acts as a gain error
    line = [[0, 0.0], [127, 1.27]]
    assert spurs.ramp_harmonic(line, 100.0, [0.0]) == pytest.approx(1.0 / math.pi, rel=1e-3)
    _, deviation, slope = spurs.inl_about_line(line, 100.0)
    assert slope == pytest.approx(1.0) and max(abs(deviation)) < 1e-9

    # a gain error of minus the INL's slope cancels it
    assert spurs.ramp_harmonic(line, 100.0, [-1.0]) < 0.02 / math.pi


def test_first_harmonic_of_a_sine_inl():
    # INL(K r) = A sin(2 pi r) over the ramp has a first harmonic of exactly A
    table = [[code, 0.3 * math.sin(2 * math.pi * code / 100)] for code in range(101)] + [[127, 0.0]]
    assert spurs.ramp_harmonic(table, 100.0, [0.0]) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("errors", [(-0.25, 0.25), (0.25, -0.25)])
def test_gain_error_sign_is_the_worse_one(errors):
    # with a rising INL, the gain error that adds to its slope counts
    table = [[0, 0.0], [100, 0.5], [127, 0.5]]
    harmonic = spurs.ramp_harmonic(table, 100.0, errors)
    assert harmonic == pytest.approx(0.75 / math.pi, rel=2e-3)
    assert spurs.ramp_harmonic(table, 100.0, [-0.25]) == pytest.approx(0.25 / math.pi, rel=1e-2)


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("points", [
    [[0.3, -8e-12], [0.6, 1e-12], [0.9, 2e-12]],
    [[0.3, 2e-12], [0.6, 1e-12], [0.9, -8e-12]],
])
def test_reference_spur_takes_the_largest_lock_point(points):
    result = spurs.reference_spur(synthetic(points), [7.2])
    assert result["ref_charge_fc"] == pytest.approx(8e-12 * 10e-6 * 1.22**4 * 1e15)
    single = spurs.reference_spur(synthetic([[0.6, 8e-12]]), [7.2])
    assert result["ref_spur_dbc"] == pytest.approx(single["ref_spur_dbc"])


@pytest.mark.parametrize("code_0, code_7, expected_fc", [
    (-60e-12, -20e-12, 20e-12 * 10e-6 * 1.22**7 * 1e15),    # code 7 holds the larger charge
    (-90e-12, -15e-12, 90e-12 * 10e-6 * 1e15),              # code 0 does
])
def test_reference_spur_takes_the_largest_charge_over_codes(code_0, code_7, expected_fc):
    tables = {str(c): [[0.3, 0.0], [0.9, 0.0]] for c in range(8)}
    tables["0"] = [[0.3, code_0], [0.9, code_0 / 2]]
    tables["7"] = [[0.3, code_7 / 2], [0.9, code_7]]
    result = spurs.reference_spur(synthetic(tables), [7.2])
    assert result["ref_charge_fc"] == pytest.approx(expected_fc)


def test_reference_spur_takes_the_steepest_band_in_both_orders():
    gentle, steep = linear_band(720e6, 200e6), linear_band(720e6, 500e6)
    first = spurs.reference_spur(synthetic([[0.6, 5e-12]], {"0": gentle, "1": steep}), [7.2])
    second = spurs.reference_spur(synthetic([[0.6, 5e-12]], {"0": steep, "1": gentle}), [7.2])
    assert first["ref_kvco_mhz_per_v"] == pytest.approx(500.0)
    assert first == second


def test_reference_spur_refuses_zero_charge():
    with pytest.raises(SpurError):
        spurs.reference_spur(synthetic([[0.3, 0.0], [0.9, 0.0]]), [7.2])


def test_fractional_spur_follows_the_inl():
    bands = {"0": linear_band(700e6, 300e6), "1": linear_band(790e6, 300e6)}
    small = spurs.fractional_spur(synthetic([[0.6, 1e-12]], bands, inl=0.1))
    large = spurs.fractional_spur(synthetic([[0.6, 1e-12]], bands, inl=0.9))
    assert large["frac_spur_dbc"] > small["frac_spur_dbc"]
    assert large["frac_spur_harmonic_lsb"] > small["frac_spur_harmonic_lsb"] > 1 / math.pi
    assert spurs.fractional_spur(synthetic([[0.6, 1e-12]], bands, inl=0.1), (-0.5, 0.5))["frac_spur_dbc"] \
        < small["frac_spur_dbc"]


def test_fractional_spur_needs_the_inl_per_code():
    data = synthetic([[0.6, 1e-12]])
    del data["dtc_inl_code_lsb"]
    with pytest.raises(SpurError, match="dtc_inl_code_lsb"):
        spurs.fractional_spur(data)


def test_gain_error_from_the_cold_start(tmp_path):
    part = tmp_path / "part_00"
    part.mkdir()
    cases = [{"name": "a", "k": 110.02, "target": 111.34}, {"name": "b", "k": 92.0, "target": 91.5}]
    (part / "cases.json").write_text(json.dumps({"done": True, "cases": cases}))
    errors = spurs.coldstart_k_errors(tmp_path)
    assert errors == {"a": pytest.approx(-1.32), "b": pytest.approx(0.5)}
    assert spurs.k_errors_of(tmp_path)[0] == (pytest.approx(-1.32), pytest.approx(0.5))
    assert spurs.k_errors_of(None) == (spurs.CONVERGED_K_ERRORS_LSB, "convergence bound")
    (part / "cases.json").write_text(json.dumps({"done": False, "cases": cases}))
    with pytest.raises(SpurError, match="finished"):
        spurs.coldstart_k_errors(tmp_path)
    for k in (None, True, "110"):
        (part / "cases.json").write_text(json.dumps({"done": True, "cases": [{"name": "a", "k": k, "target": 91.5}]}))
        with pytest.raises(SpurError, match="no K"):
            spurs.coldstart_k_errors(tmp_path)
    (part / "cases.json").write_text('{"done": true, "cases": [')
    with pytest.raises(SpurError, match="cannot read"):
        spurs.coldstart_k_errors(tmp_path)
    with pytest.raises(SpurError, match="no cold-start"):
        spurs.coldstart_k_errors(tmp_path / "absent")


def test_fractional_spur_needs_a_band():
    with pytest.raises(SpurError):
        spurs.fractional_spur(synthetic([[0.6, 1e-12]], {"0": linear_band(500e6, 100e6)}))


# ------------------------------------------------------------------------------
# Deterministic jitter
# ------------------------------------------------------------------------------

def test_fraction_word_and_residues():
    assert spurs.fraction_word(7 + 31 / 32) == (7, 63488)
    assert spurs.fraction_word(7.9999999) == (8, 0)
    assert list(spurs.residues(16384)) == [0.0, 0.25, 0.5, 0.75]
    assert list(spurs.residues(49152)) == [0.0, 0.75, 0.5, 0.25]
    assert list(spurs.residues(0)) == [0.0]
    assert spurs.residues(1).size == 65536


def test_error_lines_of_a_sine_and_of_the_nyquist_tone():
    # a sine of amplitude A at line 3 of 64 holds A^2 / 2, an alternating
    # sequence of A at 25 MHz holds A^2
    k = np.arange(64)
    frequency, power = spurs.error_lines(2e-12 * np.sin(2 * np.pi * 3 * k / 64) + 5e-12, F_REF)
    assert frequency[np.argmax(power)] == pytest.approx(3 * F_REF / 64)
    assert np.sum(power) == pytest.approx((2e-12)**2 / 2, rel=1e-9)
    frequency, power = spurs.error_lines(3e-12 * (-1.0)**k, F_REF)
    assert frequency[-1] == pytest.approx(25e6) and np.sum(power) == pytest.approx((3e-12)**2, rel=1e-9)

    # lines below 10 kHz are outside the band
    frequency, power = spurs.error_lines(np.sin(2 * np.pi * np.arange(8192) / 8192), F_REF)
    assert frequency.size == 0 or frequency[0] >= 10e3


def test_deterministic_jitter_of_a_gain_error_follows_the_sawtooth():
    # zero INL and dK = 1 LSB: a sawtooth of one LSB, harmonics t_lsb / (pi m) through |H|
    bands = {"0": linear_band(700e6, 300e6), "1": linear_band(790e6, 300e6)}
    data = synthetic([[0.6, 1e-12]], bands, inl=0.0)
    channel = 7 + 1 / 256
    result = spurs.deterministic_jitter(data, (1.0,), [channel])
    expected = 0.0
    for band, icp, kvco in spurs.band_loops(data, 2 * channel * F_REF):
        lines = np.arange(1, 129) * F_REF / 256
        response = spurs.loopmodel.closed_loop(lines, icp, kvco, channel, 16e3, C1, C2, F_REF)
        weight = np.where(np.arange(1, 129) == 128, 0.5, 1.0)
        expected = max(expected, math.sqrt(np.sum(weight * (30e-12 / (math.pi * np.arange(1, 129)))**2 / 2
                                                  * np.abs(response)**2)))
    assert result["deterministic_jitter_s"] == pytest.approx(expected, rel=0.02)
    assert result["deterministic_channel"] == channel
    assert 20e-12 / math.sqrt(12) < result["deterministic_jitter_s"] < 40e-12 / math.sqrt(12)


@pytest.mark.parametrize("errors", [(-0.5, 1.0), (1.0, -0.5)])
def test_deterministic_jitter_takes_the_worst_gain_error(errors):
    data = synthetic([[0.6, 1e-12]], {"0": linear_band(720e6, 300e6)}, inl=0.0)
    result = spurs.deterministic_jitter(data, errors, [7.2, 7 + 1 / 256])
    assert result["deterministic_k_error_lsb"] == 1.0
    assert result["deterministic_channel"] == 7 + 1 / 256
    alone = spurs.deterministic_jitter(data, (1.0,), [7 + 1 / 256])
    assert result["deterministic_jitter_s"] == pytest.approx(alone["deterministic_jitter_s"], rel=1e-12)


def test_deterministic_jitter_needs_inl_and_a_band():
    data = synthetic([[0.6, 1e-12]])
    del data["dtc_inl_code_lsb"]
    with pytest.raises(SpurError, match="dtc_inl_code_lsb"):
        spurs.deterministic_jitter(data)
    with pytest.raises(SpurError):
        spurs.deterministic_jitter(synthetic([[0.6, 1e-12]], {"0": linear_band(500e6, 100e6)}), (1.0,), [7.2])
    with pytest.raises(SpurError, match="no gain error"):
        spurs.deterministic_jitter(synthetic([[0.6, 1e-12]]), ())


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert spurs.main([str(tmp_path / "absent.json")]) == 1
    assert "error" in capsys.readouterr().err


def test_command_prints_rows(capsys):
    assert spurs.main([str(CASES / "model_params_inl_tt.json")]) == 0
    output = capsys.readouterr().out
    assert "ref_spur_dbc = " in output and "frac_spur_dbc = " in output
