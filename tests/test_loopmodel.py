# ==============================================================================
# test_loopmodel.py  tests of the loop transfer functions
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from fulcrum import loopmodel, params
from fulcrum.loopmodel import ModelError

CASES = Path(__file__).resolve().parent / "cases"

R1 = 16e3
C1 = 50e-12
C2 = 1.25e-12
F_REF = 50e6

# limits of the specification's model rows
BW_LOW_MHZ = 0.8
BW_HIGH_MHZ = 3.2
PM_MIN_DEG = 50.0


def linear_band(f_at_06, slope, points=(0.3, 0.45, 0.6, 0.75, 0.9)):
    return [[v, f_at_06 + slope * (v - 0.6)] for v in points]


# ------------------------------------------------------------------------------
# Filter and second-order closed form
# ------------------------------------------------------------------------------

def test_filter_impedance_limits():
    low = loopmodel.filter_impedance(2j * math.pi * 10.0, R1, C1, C2)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 10.0 * (C1 + C2)), rel=1e-4)
    high = loopmodel.filter_impedance(2j * math.pi * 1e9, R1, C1, C2)
    parallel = 1 / (1 / R1 + 2j * math.pi * 1e9 * C2)
    assert high == pytest.approx(parallel, rel=1e-3)


def second_order(icp, kvco, n, r1, c1):
    """Crossover, phase margin and -3 dB bandwidth of G = K (1 + s tau) / s^2."""
    k = icp * kvco / (2 * n * c1)
    tau = r1 * c1
    w_c = math.sqrt((k**2 * tau**2 + math.sqrt(k**4 * tau**4 + 4 * k**2)) / 2)
    w_n = math.sqrt(k)
    zeta = k * tau / (2 * w_n)
    a = 1 + 2 * zeta**2
    w_3db = w_n * math.sqrt(a + math.sqrt(a**2 + 1))
    return w_c / (2 * math.pi), math.degrees(math.atan(w_c * tau)), w_3db / (2 * math.pi)


@pytest.mark.parametrize("icp, kvco, n", [(20e-6, 300e6, 8.0), (40e-6, 150e6, 6.4), (10e-6, 700e6, 7.5)])
def test_second_order_closed_form(icp, kvco, n):
    f_c, pm, f_3db = second_order(icp, kvco, n, R1, C1)
    assert loopmodel.crossover(icp, kvco, n, R1, C1, 0.0, delay=False) == pytest.approx(f_c, rel=1e-6)
    assert loopmodel.phase_margin(icp, kvco, n, R1, C1, 0.0, delay=False) == pytest.approx(pm, abs=1e-6)
    assert loopmodel.bandwidth(icp, kvco, n, R1, C1, 0.0, delay=False) == pytest.approx(f_3db, rel=1e-6)


def test_delay_costs_phase_only():
    args = (20e-6, 300e6, 8.0, R1, C1, C2)
    f_c = loopmodel.crossover(*args, F_REF, delay=False)
    assert loopmodel.crossover(*args, F_REF) == pytest.approx(f_c, rel=1e-9)
    drop = loopmodel.phase_margin(*args, F_REF, delay=False) - loopmodel.phase_margin(*args, F_REF)
    assert drop == pytest.approx(360 * f_c * 0.5 / F_REF, rel=1e-9)


def test_nominal_design_point():
    # 20 uA, 300 MHz/V, N from 6.4 to 8: crossover 0.95 to 1.17 MHz, bandwidth 1.35 to 1.72 MHz, 68 degrees
    high_n = loopmodel.loop_figures(20e-6, 300e6, 8.0, R1, C1, C2, F_REF)
    low_n = loopmodel.loop_figures(20e-6, 300e6, 6.4, R1, C1, C2, F_REF)
    assert high_n["crossover_hz"] == pytest.approx(0.946e6, rel=0.01)
    assert low_n["crossover_hz"] == pytest.approx(1.169e6, rel=0.01)
    assert high_n["bw_hz"] == pytest.approx(1.353e6, rel=0.01)
    assert low_n["bw_hz"] == pytest.approx(1.723e6, rel=0.01)
    assert high_n["pm_deg"] == pytest.approx(68.1, abs=0.5)
    assert low_n["pm_deg"] == pytest.approx(68.0, abs=0.5)


def test_no_crossover_is_an_error():
    with pytest.raises(ModelError):
        loopmodel.crossover(1e-15, 1.0, 8.0, R1, C1, C2)


# ------------------------------------------------------------------------------
# DR1: I_cp K_vco from 0.75 to 1.25 times nominal
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale", [0.75, 0.875, 1.0, 1.125, 1.25])
@pytest.mark.parametrize("channel", [6.4, 8.0])
def test_gain_spread_stays_within_rows(scale, channel):
    kvco = loopmodel.GAIN_TARGET / 20e-6
    figures = loopmodel.loop_figures(20e-6 * scale, kvco, channel, R1, C1, C2, F_REF)
    assert BW_LOW_MHZ <= figures["bw_hz"] / 1e6 <= BW_HIGH_MHZ
    assert figures["pm_deg"] >= PM_MIN_DEG


@pytest.mark.parametrize("scale", [0.75, 1.25])
def test_gain_spread_on_typical_parameters(scale):
    data = params.load(CASES / "model_params_tt.json")
    figures = loopmodel.summary(loopmodel.sweep(data, [6.4, 8.0], gain_scale=scale))
    assert figures["bw_min_mhz"] >= BW_LOW_MHZ
    assert figures["bw_max_mhz"] <= BW_HIGH_MHZ
    assert figures["pm_min_deg"] >= PM_MIN_DEG


# ------------------------------------------------------------------------------
# Oscillator gain and the sequencer's icp
# ------------------------------------------------------------------------------

def test_local_kvco():
    band = [[0.3, 500e6], [0.45, 530e6], [0.6, 575e6], [0.75, 605e6], [0.9, 620e6]]
    assert loopmodel.local_kvco(band, 540e6) == pytest.approx(45e6 / 0.15)
    assert loopmodel.local_kvco(band, 610e6) == pytest.approx(15e6 / 0.15)
    assert loopmodel.vctrl_at(band, 590e6) == pytest.approx(0.675)


def test_counted_kvco_on_whole_counts():
    # 128 reference cycles of ckdiv at N = 9 resolve 18 * 50 MHz / 128 = 7.03125 MHz
    step = 7.03125e6
    band = [[0.3, 70 * step], [0.45, 76 * step + 1e3], [0.75, 88 * step + 1e3], [0.9, 95 * step]]
    assert loopmodel.counted_kvco(band, 1.2) == pytest.approx(12 * step / 0.3)
    # 1 kHz below a count boundary drops one count
    band[2][1] = 88 * step - 1e3
    assert loopmodel.counted_kvco(band, 1.2) == pytest.approx(11 * step / 0.3)


def test_counted_kvco_taps_follow_vdd():
    band = [[0.3, 400e6], [0.9, 400e6 + 0.6 * 300e6]]
    low, high = 6 / 16 * 1.14, 10 / 16 * 1.14
    counts = [math.floor((400e6 + (v - 0.3) * 300e6) / 7.03125e6) for v in (low, high)]
    assert loopmodel.counted_kvco(band, 1.14) == pytest.approx((counts[1] - counts[0]) * 7.03125e6 / 0.3)
    assert loopmodel.counted_kvco(band, 1.14) < 0.97 * loopmodel.counted_kvco(band, 1.2)


def test_counted_kvco_needs_both_taps():
    with pytest.raises(ModelError):
        loopmodel.counted_kvco([[0.5, 500e6], [0.9, 600e6]], 1.2)


@pytest.mark.parametrize("kvco, code", [(600e6, 0), (300e6, 3), (272e6, 4), (150e6, 7), (2e9, 0), (50e6, 7)])
def test_icp_choice(kvco, code):
    assert loopmodel.icp_choice(kvco) == code


def test_icp_choice_matches_the_count_thresholds():
    # the sequencer picks icp from the count rise between the taps, one count = 23.4375 MHz/V
    thresholds = [(24, 0), (19, 1), (16, 2), (13, 3), (11, 4), (9, 5), (8, 6), (0, 7)]
    for rise in range(1, 41):
        expected = next(code for limit, code in thresholds if rise >= limit)
        assert loopmodel.icp_choice(rise * 7.03125e6 / 0.3) == expected, rise


def test_icp_choice_keeps_gain_within_tolerance():
    for kvco in np.geomspace(150e6, 600e6, 40):
        code = loopmodel.icp_choice(kvco)
        gain = loopmodel.ICP_NOMINAL_A * loopmodel.ICP_RATIO**code * kvco
        assert abs(gain / loopmodel.GAIN_TARGET - 1) <= loopmodel.GAIN_TOLERANCE


def test_channel_grid_holds_both_ends():
    grid = loopmodel.channels()
    assert grid[0] == 6.4 and grid[-1] == pytest.approx(8.0)
    assert np.all(np.diff(grid) > 0)


# ------------------------------------------------------------------------------
# Sweep over bands in use
# ------------------------------------------------------------------------------

def synthetic(bands):
    return {"f_ref_hz": F_REF, "vdd": 1.2, "bands": bands, "r1_ohm": R1, "c1_f": C1, "c2_f": C2,
            "icp_up_a": [10e-6 * 1.22**c for c in range(8)],
            "icp_dn_a": [10e-6 * 1.22**c for c in range(8)]}


def test_bands_in_use_by_window():
    bands = {"0": linear_band(600e6, 300e6), "1": linear_band(700e6, 300e6), "2": linear_band(800e6, 300e6)}
    assert loopmodel.bands_in_use(bands, 640e6) == ["0", "1"]
    assert loopmodel.bands_in_use(bands, 780e6) == ["1", "2"]
    assert loopmodel.bands_in_use(bands, 800e6) == ["2"]
    assert loopmodel.bands_in_use(bands, 400e6) == []


def test_sweep_worst_picks_in_both_orders():
    gentle = {"0": linear_band(720e6, 200e6)}
    steep = {"1": linear_band(720e6, 500e6)}
    both = loopmodel.summary(loopmodel.sweep(synthetic({**gentle, **steep}), [7.2]))
    reverse = loopmodel.summary(loopmodel.sweep(synthetic({**steep, **gentle}), [7.2]))
    assert both == reverse
    alone = [loopmodel.summary(loopmodel.sweep(synthetic(band), [7.2])) for band in (gentle, steep)]
    assert both["bw_min_mhz"] == min(item["bw_min_mhz"] for item in alone)
    assert both["bw_max_mhz"] == max(item["bw_max_mhz"] for item in alone)
    assert both["pm_min_deg"] == min(item["pm_min_deg"] for item in alone)
    assert both["loop_cases"] == 2


def test_settings_take_icp_at_the_corner_supply():
    # 370 MHz/V counts 16 steps between the taps at 1.2 V (code 2) and 15 at 1.14 V (code 3)
    band = {"0": linear_band(720e6, 370e6)}
    nominal = loopmodel.settings(synthetic(band), [7.2])
    low = loopmodel.settings({**synthetic(band), "vdd": 1.14}, [7.2])
    assert nominal[0]["icp_code"] == 2 and low[0]["icp_code"] == 3
    assert low[0]["icp_a"] == pytest.approx(10e-6 * 1.22**3)


def test_sweep_rows_extend_the_settings():
    data = synthetic({"0": linear_band(700e6, 300e6), "1": linear_band(760e6, 300e6)})
    rows = loopmodel.sweep(data, [7.0, 7.4])
    plain = loopmodel.settings(data, [7.0, 7.4])
    assert [(row["channel"], row["band"], row["icp_code"]) for row in rows] == \
        [(row["channel"], row["band"], row["icp_code"]) for row in plain]
    assert all(row["bw_hz"] > 0 for row in rows)


def test_sweep_fails_on_an_uncovered_channel():
    with pytest.raises(ModelError, match="no band"):
        loopmodel.sweep(synthetic({"0": linear_band(700e6, 300e6)}), [6.4, 8.0])


def test_command_fails_on_garbled_parameters(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt"')
    assert loopmodel.main([str(path)]) == 1
    assert "error" in capsys.readouterr().err


def test_command_prints_rows(capsys):
    assert loopmodel.main([str(CASES / "model_params_tt.json"), "--step", "0.4"]) == 0
    output = capsys.readouterr().out
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg"):
        assert f"{name} = " in output


# ------------------------------------------------------------------------------
# Loop parameters from the block stages
# ------------------------------------------------------------------------------

def write_stages(folder, cvctrl="250", up=None, bands=None):
    """Stage folders as the dynamics bench leaves them: R1 16 kohm, C1 50 pF,
    C2 1 pF plus 250 fF of pump, codes of 10 uA times 1.22 per step."""
    up = up if up is not None else [10 * 1.22**code for code in range(8)]
    bands = bands if bands is not None else {"0": linear_band(720e6, 300e6), "1": linear_band(790e6, 300e6)}
    for stage in ("osc", "cp_dc", "cp_load", "lf_check"):
        (folder / stage).mkdir(parents=True, exist_ok=True)
    (folder / "lf_check" / "run.log").write_text("r1_kohm = 16\nc1_pf = 50\nc2_pf = 1.0\n")
    (folder / "cp_load" / "run.log").write_text(f"cvctrl_ff = {cvctrl}\n")
    lines = [f"icp_up_{code}_ua = {value}" for code, value in enumerate(up)]
    lines += [f"icp_dn_code{code}_ua = {10 * 1.22**code}" for code in range(8)]
    (folder / "cp_dc" / "run.log").write_text("\n".join(lines) + "\n")
    table = ["# band vctrl MHz"]
    for name, points in bands.items():
        table += [f"{name} {vctrl} {frequency / 1e6}" for vctrl, frequency in points]
    (folder / "osc" / "osc_table.txt").write_text("\n".join(table) + "\n")


def test_stage_params_read_the_logs(tmp_path):
    write_stages(tmp_path)
    loop = loopmodel.stage_params(tmp_path, 1.2)
    assert loop["r1_ohm"] == pytest.approx(16e3)
    assert loop["c1_f"] == pytest.approx(50e-12)
    assert loop["c2_f"] == pytest.approx(1.25e-12)
    assert loop["icp_up_a"][4] == pytest.approx(10e-6 * 1.22**4)
    assert loop["icp_dn_a"][7] == pytest.approx(10e-6 * 1.22**7)
    assert loop["bands"]["1"][2] == pytest.approx([0.6, 790e6])
    assert loop["vdd"] == 1.2 and loop["f_ref_hz"] == F_REF


def test_stage_params_give_the_figures_of_the_same_parameters(tmp_path):
    bands = {"0": linear_band(720e6, 300e6), "1": linear_band(790e6, 300e6)}
    write_stages(tmp_path, bands=bands)
    from_stages = loopmodel.summary(loopmodel.sweep(loopmodel.stage_params(tmp_path, 1.2), [7.2, 7.6]))
    direct = loopmodel.summary(loopmodel.sweep(synthetic(bands), [7.2, 7.6]))
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg"):
        assert from_stages[name] == pytest.approx(direct[name], rel=1e-9)


@pytest.mark.parametrize("stage", ["osc", "cp_dc", "cp_load", "lf_check"])
def test_stage_params_fail_on_a_missing_stage(tmp_path, stage):
    write_stages(tmp_path)
    for path in (tmp_path / stage).iterdir():
        path.unlink()
    with pytest.raises(ModelError):
        loopmodel.stage_params(tmp_path, 1.2)


def test_stage_params_fail_on_garbled_logs(tmp_path):
    write_stages(tmp_path, cvctrl="nan fF")
    with pytest.raises(ModelError, match="cvctrl_ff"):
        loopmodel.stage_params(tmp_path, 1.2)
    write_stages(tmp_path)
    with open(tmp_path / "lf_check" / "run.log", "a") as log:
        log.write("r1_kohm = 1.6\n")
    with pytest.raises(ModelError, match="r1_kohm"):
        loopmodel.stage_params(tmp_path, 1.2)
    write_stages(tmp_path)
    (tmp_path / "osc" / "osc_table.txt").write_text("0 0.3\n")
    with pytest.raises(ModelError):
        loopmodel.stage_params(tmp_path, 1.2)


def test_stage_params_fail_on_currents_out_of_order(tmp_path):
    currents = [10 * 1.22**code for code in range(8)]
    currents[3], currents[4] = currents[4], currents[3]
    write_stages(tmp_path, up=currents)
    with pytest.raises(ModelError, match="icp_up_a"):
        loopmodel.stage_params(tmp_path, 1.2)


def test_stage_params_fail_on_a_falling_band(tmp_path):
    write_stages(tmp_path, bands={"0": linear_band(720e6, -300e6)})
    with pytest.raises(ModelError):
        loopmodel.stage_params(tmp_path, 1.2)


def test_command_on_stages(tmp_path, capsys):
    bands = {str(band): linear_band(640e6 + 40e6 * band, 300e6) for band in range(6)}
    write_stages(tmp_path, bands=bands)
    assert loopmodel.main(["--stages", str(tmp_path), "--vdd", "1.2", "--step", "0.4"]) == 0
    output = capsys.readouterr().out
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "loop_cases"):
        assert f"{name} = " in output
    with pytest.raises(SystemExit):
        loopmodel.main(["--stages", str(tmp_path)])
