# ==============================================================================
# test_spurs.py  tests of the reference and fractional spurs
# ==============================================================================

import json
import math
from pathlib import Path

import pytest

from fulcrum import spurs
from fulcrum.spurs import SpurError

CASES = Path(__file__).resolve().parent / "cases"

F_REF = 50e6
C1 = 50e-12
C2 = 1.25e-12


def linear_band(f_at_06, slope):
    return [[v, f_at_06 + slope * (v - 0.6)] for v in (0.3, 0.45, 0.6, 0.75, 0.9)]


def synthetic(lock_points, bands=None, inl=0.25):
    """A bow of inl LSB at the middle code, as a per-code table."""
    return {
        "f_ref_hz": F_REF, "vdd": 1.2, "r1_ohm": 16e3, "c1_f": C1, "c2_f": C2,
        "bands": bands or {"0": linear_band(720e6, 300e6)},
        "icp_up_a": [10e-6 * 1.22**c for c in range(8)],
        "icp_dn_a": [10e-6 * 1.22**c for c in range(8)],
        "lock_point_s": lock_points,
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
    harmonic = spurs.ramp_harmonic([[0, 0.0], [127, 0.0]], 100.0, 1.0)
    assert harmonic == pytest.approx(1 / math.pi, rel=1e-4)
    beta = spurs.fractional_beta(800e6, harmonic * 30e-12, 1.0)
    assert beta == pytest.approx(0.048, rel=1e-4)
    assert spurs.dbc(beta) == pytest.approx(20 * math.log10(0.024), abs=1e-3)
    assert spurs.fractional_beta(800e6, harmonic * 30e-12, 0.5j) == pytest.approx(beta / 2)


def test_straight_inl_is_taken_up_by_the_gain():
    # an INL that is a straight line over the codes in use acts as a gain error
    line = [[0, 0.0], [127, 1.27]]
    assert spurs.ramp_harmonic(line, 100.0, 0.0) == pytest.approx(1.0 / math.pi, rel=1e-3)
    _, deviation, slope = spurs.inl_about_line(line, 100.0)
    assert slope == pytest.approx(1.0) and max(abs(deviation)) < 1e-9


def test_first_harmonic_of_a_sine_inl():
    # INL(K r) = A sin(2 pi r) over the ramp has a first harmonic of exactly A
    table = [[code, 0.3 * math.sin(2 * math.pi * code / 100)] for code in range(101)] + [[127, 0.0]]
    assert spurs.ramp_harmonic(table, 100.0, 0.0) == pytest.approx(0.3, rel=1e-3)


def test_gain_error_sign_is_the_worse_one():
    # with a rising INL, the gain error that adds to its slope counts
    table = [[0, 0.0], [100, 0.5], [127, 0.5]]
    harmonic = spurs.ramp_harmonic(table, 100.0, 0.25)
    assert harmonic == pytest.approx(0.75 / math.pi, rel=1e-3)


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
    assert spurs.fractional_spur(synthetic([[0.6, 1e-12]], bands, inl=0.1), 0.5)["frac_spur_dbc"] \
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
    assert spurs.coldstart_k_error(tmp_path) == pytest.approx(1.32)
    (part / "cases.json").write_text(json.dumps({"done": False, "cases": cases}))
    with pytest.raises(SpurError, match="finished"):
        spurs.coldstart_k_error(tmp_path)
    (part / "cases.json").write_text(json.dumps({"done": True, "cases": [{"name": "a", "k": None, "target": 91.5}]}))
    with pytest.raises(SpurError, match="no K"):
        spurs.coldstart_k_error(tmp_path)
    with pytest.raises(SpurError, match="no cold-start"):
        spurs.coldstart_k_error(tmp_path / "absent")


def test_fractional_spur_needs_a_band():
    with pytest.raises(SpurError):
        spurs.fractional_spur(synthetic([[0.6, 1e-12]], {"0": linear_band(500e6, 100e6)}))


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert spurs.main([str(tmp_path / "absent.json")]) == 1
    assert "error" in capsys.readouterr().err


def test_command_prints_rows(capsys):
    assert spurs.main([str(CASES / "model_params_inl_tt.json")]) == 0
    output = capsys.readouterr().out
    assert "ref_spur_dbc = " in output and "frac_spur_dbc = " in output
