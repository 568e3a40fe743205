# ==============================================================================
# test_figure_rule.py  unmet relock and cold-start cases give failing figures
# ==============================================================================

import json

from bench.logic import figures


def write_parts(folder, cases):
    """Every relock part holds the same list of cases."""
    for index in range(figures.figure_part_count("relock")):
        part = figures.part_folder(folder, index)
        part.mkdir(parents=True)
        (part / "cases.json").write_text(json.dumps({"done": True, "cases": cases}))
        (part / "run.json").write_text(json.dumps({"cpu_s": 1.0}))


def held_step_case():
    return {"name": "10 us", "us": 2.0, "ok": False, "reason": "held vctrl step 15.00",
            "step_mv": 15.0, "cpu_s": 1.0}


def test_unmet_case_counts_as_the_run_length(tmp_path, capsys):
    case = figures.counted(held_step_case(), figures.RELOCK_US, figures.RELOCK_RUN_US)
    write_parts(tmp_path, [case])
    status = figures.model_figures("relock", "unused.json", {"corner": "tt"}, tmp_path, run=False)
    output = capsys.readouterr().out
    assert status == 0
    assert "relock_us = 10.00" in output
    assert "counted as 10.00 us" in output


def test_met_case_keeps_its_time():
    case = {"name": "1 us", "us": 3.2, "ok": True, "reason": ""}
    assert figures.counted(dict(case), figures.RELOCK_US, figures.RELOCK_RUN_US)["us"] == 3.2


def test_unmet_case_with_a_passing_figure_fails(tmp_path, capsys):
    write_parts(tmp_path, [held_step_case()])
    status = figures.model_figures("relock", "unused.json", {"corner": "tt"}, tmp_path, run=False)
    captured = capsys.readouterr()
    assert status == 1
    assert "unmet with a figure within 5 us" in captured.err
    assert "relock_us =" not in captured.out
