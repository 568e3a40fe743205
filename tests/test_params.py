# ==============================================================================
# test_params.py  tests of the parameter file and its collection
# ==============================================================================

import copy
import json
import math
from pathlib import Path

import pytest

from fulcrum import collect, params
from fulcrum.collect import CollectError
from fulcrum.params import ParamsError

CASES = Path(__file__).resolve().parent / "cases"


def typical():
    """A complete parameter set with round values."""
    bands = {}
    for band in range(3):
        bands[str(band)] = [[v, (600e6 + 50e6 * band) + 300e6 * (v - 0.6)] for v in (0.3, 0.45, 0.6, 0.75, 0.9)]
    return {
        "corner": "tt", "vdd": 1.2, "temp": 25.0, "f_ref_hz": 50e6,
        "bands": bands,
        "icp_up_a": [10e-6 * 1.22**code for code in range(8)],
        "icp_dn_a": [10.1e-6 * 1.22**code for code in range(8)],
        "pump_leak_a": 0.03e-9,
        "lock_point_code_s": {str(code): [[0.3, 2e-12 * 1.22**-code], [0.6, -3e-12 * 1.22**-code],
                                          [0.9, -5e-12 * 1.22**-code]] for code in range(8)},
        "r1_ohm": 16e3, "c1_f": 50e-12, "c2_f": 1.25e-12,
        "dtc_lsb_s": 30e-12, "dtc_inl_lsb": 0.25, "dtc_memory_s": 1.5e-12, "dtc_noise_s_rms": 0.6e-12,
        "bbpd_offset_s": 1e-12, "bbpd_hysteresis_s": -19e-12,
        "pfd_reset_pulse_s": 0.42e-9, "pfd_wide_threshold_s": 0.5e-9, "pfd_lim_cap_s": 1.93e-9,
        "divider_delay_s": 1.8e-9,
        "dtc_trim_code": 15, "dtc_trim_base": 24, "dtc_replica_s": 18.2e-9, "dtc_late_window_s": 18e-9,
        "noise": {},
    }


# ------------------------------------------------------------------------------
# load and validate
# ------------------------------------------------------------------------------

def test_round_trip(tmp_path):
    path = tmp_path / "params.json"
    data = typical()
    data["_generated_by"] = "test"
    params.dump(data, path)
    loaded = params.load(path)
    assert loaded["r1_ohm"] == 16e3
    assert loaded["bands"]["2"][0] == [0.3, 610e6]
    assert loaded["_generated_by"] == "test"


def test_missing_key_is_named():
    data = typical()
    del data["dtc_memory_s"]
    with pytest.raises(ParamsError, match="dtc_memory_s"):
        params.validate(data)


def test_unknown_key_is_refused():
    data = typical()
    data["r1_kohm"] = 16.0
    with pytest.raises(ParamsError, match="r1_kohm"):
        params.validate(data)


@pytest.mark.parametrize("key, value", [
    ("r1_ohm", 16.0),            # kohm read as ohm
    ("dtc_lsb_s", 30.0),         # ps read as s
    ("c1_f", 50.0),              # pF read as F
    ("pump_leak_a", -1e-9),      # sign
    ("pfd_lim_cap_s", 1.93),     # ns read as s
    ("vdd", True),               # not a number
])
def test_unit_and_sign_slips(key, value):
    data = typical()
    data[key] = value
    with pytest.raises(ParamsError, match=key):
        params.validate(data)


def test_non_finite_value_in_file(tmp_path):
    path = tmp_path / "params.json"
    text = json.dumps(typical()).replace('"r1_ohm": 16000.0', '"r1_ohm": NaN')
    assert "NaN" in text
    path.write_text(text)
    with pytest.raises(ParamsError, match="r1_ohm"):
        params.load(path)


def test_pump_currents_need_eight_rising_codes():
    data = typical()
    data["icp_up_a"] = data["icp_up_a"][:7]
    with pytest.raises(ParamsError, match="icp_up_a"):
        params.validate(data)
    data = typical()
    data["icp_dn_a"] = list(reversed(data["icp_dn_a"]))
    with pytest.raises(ParamsError, match="icp_dn_a"):
        params.validate(data)


def test_band_must_rise_in_both_columns():
    data = typical()
    data["bands"]["1"] = list(reversed(data["bands"]["1"]))
    with pytest.raises(ParamsError, match=r"bands\[1\]"):
        params.validate(data)
    data = typical()
    data["bands"]["1"][4][1] = 100e6
    with pytest.raises(ParamsError, match=r"bands\[1\]"):
        params.validate(data)
    data = typical()
    data["bands"]["16"] = data["bands"].pop("1")
    with pytest.raises(ParamsError, match="16"):
        params.validate(data)


def test_c2_above_c1_is_refused():
    data = typical()
    data["c2_f"] = 60e-12
    with pytest.raises(ParamsError, match="c2_f"):
        params.validate(data)


def test_inl_table_round_trip(tmp_path):
    path = tmp_path / "params.json"
    data = typical()
    data["dtc_inl_code_lsb"] = [[0, 0.0], [63, 0.25], [64.0, -0.1], [127, 0.0]]
    params.dump(data, path)
    assert params.load(path)["dtc_inl_code_lsb"] == [[0, 0.0], [63, 0.25], [64, -0.1], [127, 0.0]]
    del data["dtc_inl_code_lsb"]
    assert "dtc_inl_code_lsb" not in params.validate(data)


@pytest.mark.parametrize("table", [
    [[0, 0.0], [64, 0.2]],                          # ends short of 127
    [[1, 0.0], [127, 0.0]],                         # starts past 0
    [[0, 0.0], [63.5, 0.2], [127, 0.0]],            # half a code
    [[0, 0.0], [64, 0.2], [32, 0.1], [127, 0.0]],   # out of order
    [[0, 0.0], [64, 30.0], [127, 0.0]],             # out of range
    [[0, 0.0], [64, "0.2"], [127, 0.0]],            # not a number
    [[0, 0.0]],                                     # one code
])
def test_bad_inl_table_is_refused(table):
    data = typical()
    data["dtc_inl_code_lsb"] = table
    with pytest.raises(ParamsError, match="dtc_inl_code_lsb"):
        params.validate(data)


@pytest.mark.parametrize("key, value", [
    ("ladder_ohm", 7.2),               # kohm read as ohm
    ("ladder_ohm", -7.2e3),            # sign
    ("bbpd_noise_s_rms", 1.0),         # ps read as s
    ("bbpd_noise_s_rms", "1e-12"),     # not a number
])
def test_optional_scalars_are_checked(key, value):
    data = typical()
    data[key] = value
    with pytest.raises(ParamsError, match=key):
        params.validate(data)
    data[key] = 7.2e3 if key == "ladder_ohm" else 1e-12
    assert params.validate(data)[key] == data[key]
    del data[key]
    assert key not in params.validate(data)


@pytest.mark.parametrize("edit, named", [
    (lambda tables: tables.pop("5"), r"icp code\(s\) 5"),                       # a code missing
    (lambda tables: tables.update({"8": tables["7"]}), "names no icp code: 8"),  # a ninth code
    (lambda tables: tables["2"].reverse(), r"lock_point_code_s\[2\]"),          # out of order
    (lambda tables: tables["3"][1].__setitem__(1, -55.0), r"lock_point_code_s\[3\]"),  # ps read as s
    (lambda tables: tables["4"].__setitem__(slice(1, None), []), r"lock_point_code_s\[4\]"),  # one point
    (lambda tables: tables["6"][0].__setitem__(1, "2e-12"), r"lock_point_code_s\[6\]"),  # not a number
])
def test_bad_lock_point_table_is_refused(edit, named):
    data = typical()
    edit(data["lock_point_code_s"])
    with pytest.raises(ParamsError, match=named):
        params.validate(data)


def test_lock_points_must_be_tables_by_code():
    data = typical()
    data["lock_point_code_s"] = [[0.3, 2e-12], [0.9, -5e-12]]
    with pytest.raises(ParamsError, match="lock_point_code_s"):
        params.validate(data)
    data = typical()
    del data["lock_point_code_s"]
    with pytest.raises(ParamsError, match="lock_point_code_s"):
        params.validate(data)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(ParamsError, match="cannot read"):
        params.load(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "vdd": 1.2,')
    with pytest.raises(ParamsError, match="not valid JSON"):
        params.load(path)
    path.write_text("[1, 2]")
    with pytest.raises(ParamsError, match="object"):
        params.load(path)


def test_typical_case_file_is_valid():
    loaded = params.load(CASES / "model_params_tt.json")
    assert loaded["corner"] == "tt"
    assert "_generated_by" in loaded


def test_logic_bench_file_is_generated_from_the_stages():
    loaded = params.load(CASES / "logic_params_tt.json")
    assert loaded["corner"] == "tt" and loaded["vdd"] == 1.2
    assert loaded["_generated_by"].startswith("tclsh scripts/model.tcl --params tt tests/cases/logic_params_tt.json")
    assert "generated" in loaded["_generated"] and len(loaded["_commit"].split()[0]) == 40
    assert loaded["_stages"]["cp_pre"] == "bench/cp_pre.sp"
    assert 1e3 < loaded["ladder_ohm"] < 30e3
    assert loaded["bbpd_noise_s_rms"] == collect.BBPD_NOISE_S_RMS
    assert loaded["noise"]["only"] == ["dtc"]


# ------------------------------------------------------------------------------
# collection from stage logs
# ------------------------------------------------------------------------------

R1_OHM = 15994.8
C2_TOTAL_F = 1.12234e-12 + 102.678e-15


def ladder_log(up_ohm, down_ohm):
    """cp_pre figures of a ladder with the given resistance on the rising and falling steps."""
    text = "pre_tap_error_mv = 1.2\n"
    for step, ohm, r1_drop, slope in (("up", up_ohm, 80.0, 0.05), ("down", down_ohm, -60.0, -0.04)):
        current = r1_drop * 1e-3 / R1_OHM + C2_TOTAL_F * slope * 1e6
        text += (f"pre_ladder_drop_{step}_mv = {ohm * current * 1e3:.6f}\n"
                 f"pre_r1_drop_{step}_mv = {r1_drop}\npre_slope_{step}_v_per_us = {slope}\n")
    return text


INL_CODES = [(c, 0.0) for c in (0, 1, 2, 3, 4, 8, 15, 16, 31, 32, 48)] + [(63, 0.241112), (64, -0.12)] \
    + [(c, 0.01) for c in (65, 80, 96, 112, 125, 126)] + [(127, 1.48097E-14)]

LOGS = {
    "cp_dc": "".join(f"icp_up_code{c}_ua = {10 * 1.22**c:.4f}\nicp_dn_code{c}_ua = {10.1 * 1.22**c:.4f}\n"
                     for c in range(8)) + "mismatch_pct = 0.3\nleak_na = 0.0282\n",
    "cp_tran": "".join(f"lock_point_code{c}_0{v}0_ps = {p * 1.22**-c:.6f}\n"
                       for c in range(8) for v, p in zip((3, 5, 7, 9), (2, 0, -2, -4.5)))
               + "cvctrl_ff = 102.678\n",
    "lf_check": "r1_kohm = 15.9948\nc1_pf = 50.0381\nc2_pf = 1.12234\n",
    "dtc": "t0_ps = 1498.31\nlsb_ps = 29.9088\nrange_ns = 3.79842\ninl_lsb = -0.241112\n"
           + "trim_code = 13\ntrim_base = 24\nreplica_ns = 18.3127\nlate_window_ns = 17.9\n"
           + "".join(f"inl_{c} = {i}\ninl_code_{c}_lsb = {i}\n" for c, i in INL_CODES),
    "dtc_memory": "memory_spread_ps = 1.7\n",
    "bbpd_offset": "bbpd_offset_ps = 1.13725\nbbpd_hysteresis_ps = -19.0295\n",
    "pfd": "reset_pulse_ns = 0.422587\nlim_cap_ns = 1.93006\nwide_threshold_ns = 0.506001\n",
    "fbdiv_count": "delay_ps = 312.68\n",
    "cp_pre": ladder_log(7000.0, 6000.0),
}


def stage_folder(tmp_path, logs=LOGS):
    for stage, text in logs.items():
        (tmp_path / stage).mkdir()
        (tmp_path / stage / "run.log").write_text("ngspice banner\n" + text)
    (tmp_path / "osc").mkdir()
    (tmp_path / "osc" / "osc_table.txt").write_text(
        "".join(f"{b} {v} {440 + 20 * b + 250 * (v - 0.3):.3f}\n" for b in range(2) for v in (0.3, 0.45, 0.6, 0.75, 0.9)))
    (tmp_path / "noise").mkdir()
    (tmp_path / "noise" / "noise.json").write_text('{"dtc": {"edge_white_s_rms": 6e-13}, "ring": {}}')
    return tmp_path


def test_collect_known_values(tmp_path):
    result = collect.collect(stage_folder(tmp_path), "tt", 1.2, 25.0, 50e6, generated_by="test run")
    assert result["r1_ohm"] == pytest.approx(15994.8)
    assert result["c2_f"] == pytest.approx(1.12234e-12 + 102.678e-15)
    assert result["dtc_lsb_s"] == pytest.approx(29.9088e-12)
    assert result["dtc_inl_lsb"] == pytest.approx(0.241112)
    assert [code for code, _ in result["dtc_inl_code_lsb"]] == [code for code, _ in INL_CODES]
    assert result["dtc_inl_code_lsb"][11] == [63, pytest.approx(0.241112)]
    assert result["dtc_inl_code_lsb"][12] == [64, pytest.approx(-0.12)]
    assert result["divider_delay_s"] == pytest.approx((312.68 + 1498.31) * 1e-12)
    assert result["icp_up_a"][4] == pytest.approx(10e-6 * 1.22**4, rel=1e-4)
    assert result["pump_leak_a"] == pytest.approx(0.0282e-9)
    assert result["lock_point_code_s"]["0"][0] == [0.3, pytest.approx(2e-12)]
    assert result["lock_point_code_s"]["0"][-1] == [0.9, pytest.approx(-4.5e-12)]
    assert result["lock_point_code_s"]["7"][-1] == [0.9, pytest.approx(-4.5e-12 / 1.22**7, rel=1e-5)]
    assert [v for v, _ in result["lock_point_code_s"]["3"]] == [0.3, 0.5, 0.7, 0.9]
    assert result["bands"]["1"][0] == [0.3, pytest.approx(460e6)]
    assert result["bbpd_hysteresis_s"] == pytest.approx(-19.0295e-12)
    assert result["noise"]["ring"] == {}
    assert result["dtc_noise_s_rms"] == pytest.approx(6e-13)
    assert result["_generated_by"] == "test run"
    assert result["ladder_ohm"] == pytest.approx(7000.0, rel=1e-5)
    assert result["bbpd_noise_s_rms"] == collect.BBPD_NOISE_S_RMS
    assert "_commit" not in result and "_stages" not in result
    assert result["dtc_trim_code"] == 13 and isinstance(result["dtc_trim_code"], int)
    assert result["dtc_trim_base"] == 24
    assert result["dtc_replica_s"] == pytest.approx(18.3127e-9)
    assert result["dtc_late_window_s"] == pytest.approx(17.9e-9)


@pytest.mark.parametrize("up, down", [(7000.0, 6000.0), (6000.0, 7000.0)])
def test_ladder_takes_the_larger_step_in_both_orders(tmp_path, up, down):
    logs = dict(LOGS, cp_pre=ladder_log(up, down))
    result = collect.collect(stage_folder(tmp_path, logs), "tt", 1.2, 25.0, 50e6)
    assert result["ladder_ohm"] == pytest.approx(7000.0, rel=1e-5)


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("pre_r1_drop_up_mv = 80.0", "pre_r1_drop_up_mv = -80.0"),   # current against the drop
    lambda log: log.replace("pre_ladder_drop_down_mv", "pre_ladder_drop_down_mv = 0.0\nunused"),
])
def test_ladder_refuses_a_step_without_a_resistance(tmp_path, edit):
    logs = dict(LOGS, cp_pre=edit(LOGS["cp_pre"]))
    assert logs["cp_pre"] != LOGS["cp_pre"]
    with pytest.raises(CollectError, match="ladder"):
        collect.collect(stage_folder(tmp_path, logs), "tt", 1.2, 25.0, 50e6)


def test_collect_command_records_the_commit_and_stages(tmp_path):
    folder = stage_folder(tmp_path)
    out = tmp_path / "out.json"
    status = collect.main([str(folder), "--corner", "tt", "--vdd", "1.2", "--temp", "25", "--out", str(out),
                           "--generated-by", "make params CORNER=tt", "--commit", "0123abc",
                           "--stage-deck", "cp_pre=bench/cp_pre.sp", "--stage-deck", "dtc=bench/dtc.sp"])
    assert status == 0
    written = params.load(out)
    assert written["_commit"] == "0123abc" and "generated" in written["_generated"]
    assert written["_stages"] == {"cp_pre": "bench/cp_pre.sp", "dtc": "bench/dtc.sp"}
    assert written["_generated_by"] == "make params CORNER=tt"
    status = collect.main([str(folder), "--corner", "tt", "--vdd", "1.2", "--temp", "25",
                           "--out", str(tmp_path / "bad.json"), "--stage-deck", "cp_pre"])
    assert status == 1 and not (tmp_path / "bad.json").exists()


def test_collect_reads_the_short_current_names(tmp_path):
    logs = dict(LOGS)
    logs["cp_dc"] = logs["cp_dc"].replace("_code", "_")
    result = collect.collect(stage_folder(tmp_path, logs), "tt", 1.2, 25.0, 50e6)
    assert result["icp_dn_a"][7] == pytest.approx(10.1e-6 * 1.22**7, rel=1e-4)


@pytest.mark.parametrize("stage, drop, named", [
    ("dtc_memory", "memory_spread_ps", "memory_spread_ps"),
    ("cp_tran", "lock_point_code5", r"icp code\(s\) 5"),
    ("cp_tran", "lock_point_code2_090", "icp code 2 do not cover"),
    ("cp_tran", "lock_point", "lock_point_code"),
    ("fbdiv_count", "delay_ps", "delay_ps"),
    ("cp_dc", "icp_up_code3_ua", "icp_up_3_ua"),
    ("dtc", "inl_code_48_lsb", "code.s. 48"),
    ("cp_pre", "pre_slope_down", "pre_slope_down_v_per_us"),
    ("dtc", "trim_code", "trim_code"),
    ("dtc", "trim_base", "trim_base"),
    ("dtc", "replica_ns", "replica_ns"),
    ("dtc", "late_window_ns", "late_window_ns"),
])
def test_collect_names_a_missing_figure(tmp_path, stage, drop, named):
    logs = dict(LOGS)
    logs[stage] = "\n".join(line for line in logs[stage].splitlines() if drop not in line) + "\n"
    with pytest.raises(CollectError, match=named):
        collect.collect(stage_folder(tmp_path, logs), "tt", 1.2, 25.0, 50e6)


@pytest.mark.parametrize("garbled", ["lock_point_code3_050_ps = -12.4.1", "lock_point_code3_050_ps = nan",
                                     "lock_point_code3_050_ps ="])
def test_collect_refuses_a_garbled_lock_point(tmp_path, garbled):
    logs = dict(LOGS)
    lines = [line for line in logs["cp_tran"].splitlines() if not line.startswith("lock_point_code3_050_ps")]
    logs["cp_tran"] = "\n".join(lines + [garbled]) + "\n"
    with pytest.raises(CollectError, match="icp code 3 at vctrl 0.50 V"):
        collect.collect(stage_folder(tmp_path, logs), "tt", 1.2, 25.0, 50e6)


def test_collect_refuses_a_lock_point_with_two_values(tmp_path):
    logs = dict(LOGS)
    logs["cp_tran"] += "lock_point_code1_070_ps = -40.0\n"
    with pytest.raises(CollectError, match="lock_point_code1_070_ps"):
        collect.collect(stage_folder(tmp_path, logs), "tt", 1.2, 25.0, 50e6)


def test_collect_refuses_a_figure_with_two_values(tmp_path):
    logs = dict(LOGS)
    logs["dtc"] += "lsb_ps = 31.0\n"
    with pytest.raises(CollectError, match="lsb_ps"):
        collect.collect(stage_folder(tmp_path, logs), "tt", 1.2, 25.0, 50e6)


@pytest.mark.parametrize("edit, named", [
    (lambda log: log.replace("inl_code_63_lsb = 0.241112", "inl_code_63_lsb = nan"), "63"),
    (lambda log: log.replace("inl_code_63_lsb = 0.241112", "inl_code_63_lsb = 0.2 LSB"), "63"),
    (lambda log: log + "inl_code_64_lsb = 0.3\n", "inl_code_64_lsb"),
])
def test_collect_refuses_an_unreadable_inl(tmp_path, edit, named):
    logs = dict(LOGS)
    logs["dtc"] = edit(logs["dtc"])
    assert logs["dtc"] != LOGS["dtc"]
    with pytest.raises(CollectError, match=named):
        collect.collect(stage_folder(tmp_path, logs), "tt", 1.2, 25.0, 50e6)


def test_collect_refuses_garbled_inputs(tmp_path):
    folder = stage_folder(tmp_path)
    table = folder / "osc" / "osc_table.txt"
    table.write_text(table.read_text() + "3 0.3 fast\n")
    with pytest.raises(CollectError, match="osc_table"):
        collect.collect(folder, "tt", 1.2, 25.0, 50e6)


def test_collect_refuses_missing_noise(tmp_path):
    folder = stage_folder(tmp_path)
    (folder / "noise" / "noise.json").write_text('{"ring": {}}')
    with pytest.raises(CollectError, match="edge_white_s_rms"):
        collect.collect(folder, "tt", 1.2, 25.0, 50e6)
    (folder / "noise" / "noise.json").unlink()
    with pytest.raises(CollectError, match="noise.json"):
        collect.collect(folder, "tt", 1.2, 25.0, 50e6)


def test_collect_refuses_an_out_of_range_value(tmp_path):
    logs = dict(LOGS)
    logs["lf_check"] = logs["lf_check"].replace("c2_pf = 1.12234", "c2_pf = 80")
    with pytest.raises(CollectError, match="c2_f"):
        collect.collect(stage_folder(tmp_path, logs), "tt", 1.2, 25.0, 50e6)


def test_collect_command_fails_on_a_missing_stage(tmp_path, capsys):
    folder = stage_folder(tmp_path)
    (folder / "pfd" / "run.log").unlink()
    status = collect.main([str(folder), "--corner", "tt", "--vdd", "1.2", "--temp", "25",
                           "--out", str(tmp_path / "out.json")])
    assert status == 1
    assert "pfd" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()



# ------------------------------------------------------------------------------
# DTC trim figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["dtc_trim_code", "dtc_trim_base", "dtc_replica_s", "dtc_late_window_s"])
def test_missing_trim_key_is_named(key):
    data = typical()
    del data[key]
    with pytest.raises(ParamsError, match=key):
        params.validate(data)


@pytest.mark.parametrize("key, value", [
    ("dtc_trim_code", 32),             # beyond 5 bits
    ("dtc_trim_code", -1),             # sign
    ("dtc_trim_code", 12.5),           # not a whole code
    ("dtc_trim_code", "15"),           # not a number
    ("dtc_trim_base", 0),              # no base fingers
    ("dtc_trim_base", 23.5),           # not a whole number of fingers
    ("dtc_replica_s", 18.2),           # ns read as s
    ("dtc_late_window_s", 18e-12),     # ps read as ns
    ("dtc_late_window_s", -18e-9),     # sign
])
def test_garbled_trim_key_is_refused(key, value):
    data = typical()
    data[key] = value
    with pytest.raises(ParamsError, match=key):
        params.validate(data)


@pytest.mark.parametrize("edit, named", [
    (lambda log: log.replace("trim_code = 13", "trim_code = 13.5"), "dtc_trim_code"),
    (lambda log: log.replace("trim_code = 13", "trim_code = 40"), "dtc_trim_code"),
    (lambda log: log.replace("late_window_ns = 17.9", "late_window_ns = 17900"), "dtc_late_window_s"),
    (lambda log: log.replace("replica_ns = 18.3127", "replica_ns = fast"), "replica_ns"),
    (lambda log: log + "trim_code = 14\n", "trim_code"),
])
def test_collect_refuses_garbled_trim_figures(tmp_path, edit, named):
    logs = dict(LOGS)
    logs["dtc"] = edit(logs["dtc"])
    assert logs["dtc"] != LOGS["dtc"]
    with pytest.raises(CollectError, match=named):
        collect.collect(stage_folder(tmp_path, logs), "tt", 1.2, 25.0, 50e6)


def test_whole_trim_counts_are_kept_as_integers():
    data = typical()
    data["dtc_trim_code"], data["dtc_trim_base"] = 15.0, 24.0
    checked = params.validate(data)
    assert checked["dtc_trim_code"] == 15 and isinstance(checked["dtc_trim_code"], int)
    assert checked["dtc_trim_base"] == 24 and isinstance(checked["dtc_trim_base"], int)
