# ==============================================================================
# test_timeloop.py  pieces of the phase-domain time loop
# ==============================================================================
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from fulcrum.timeloop import (
    Bbpd,
    Controls,
    Dtc,
    LoopFilter,
    Oscillator,
    Pfd,
    Pump,
    Reference,
    TimeLoop,
    TimeLoopError,
    agreement_pct,
    load_params,
    modulator_period,
    read_trajectory,
    step_run,
)

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "timeloop_params_ladder_tt.json"

R1, C1, C2 = 16e3, 50e-12, 1.25e-12
LADDER = 7.2e3


@pytest.fixture(scope="module")
def params():
    return load_params(PARAMS)


def quiet(params):
    """Parameters with the DTC and bbpd noise, INL and memory removed."""
    values = copy.deepcopy(params)
    values.update(dtc_inl_lsb=0.0, dtc_inl_code_lsb=[[0, 0.0], [127, 0.0]], dtc_memory_s=0.0,
                  dtc_noise_s_rms=0.0, bbpd_hysteresis_s=0.0, bbpd_noise_s_rms=0.0)
    return values


# ------------------------------------------------------------------------------
# Loop filter against an integrated ODE
# ------------------------------------------------------------------------------

def reference_filter(h, current, start, tap=None, ladder=LADDER):
    def slope(_, x):
        vctrl, vzero = x
        into = current - (vctrl - vzero) / R1
        if tap is not None:
            into -= (vctrl - tap) / ladder
        return [into / C2, (vctrl - vzero) / R1 / C1]
    result = solve_ivp(slope, (0, h), start, method="LSODA", rtol=1e-11, atol=1e-15)
    return result.y[:, -1]


@pytest.mark.parametrize("h, current", [(1e-9, 10e-6), (40e-9, -25e-6), (2e-6, 0.7e-9)])
def test_filter_matches_ode(h, current):
    loop_filter = LoopFilter(R1, C1, C2, LADDER, vctrl=0.6, vzero=0.58)
    expected = reference_filter(h, current, [0.6, 0.58])
    assert loop_filter.solve(h, current) == pytest.approx(tuple(expected), abs=1e-9)


def test_filter_pulse_known_answer():
    # 10 uA for 1 ns lands almost all on C2 (8 mV), then shares over C1 + C2
    loop_filter = LoopFilter(R1, C1, C2, LADDER, vctrl=0.6)
    step = loop_filter.advance(1e-9, 10e-6) - 0.6
    assert step == pytest.approx(10e-6 * 1e-9 / C2, rel=0.03)
    settled = loop_filter.advance(2e-6, 0.0) - 0.6
    assert settled == pytest.approx(10e-6 * 1e-9 / (C1 + C2), rel=1e-6)


def test_filter_tie_settles_to_tap():
    loop_filter = LoopFilter(R1, C1, C2, LADDER, vctrl=0.45)
    expected = reference_filter(300e-9, 0.0, [0.45, 0.45], tap=0.75)
    assert loop_filter.solve(300e-9, 0.0, tap=0.75) == pytest.approx(tuple(expected), abs=1e-9)
    loop_filter.advance(50e-6, 0.0, tap=0.75)
    assert loop_filter.vctrl == pytest.approx(0.75, abs=1e-6)


def test_loop_takes_the_ladder_from_the_parameters(params):
    loop = TimeLoop(quiet(params), reference=Reference(50e6, windows=[]), vctrl=0.45)
    assert loop.filter.ladder_ohm == params["ladder_ohm"]
    values = quiet(params)
    values["ladder_ohm"] = 2 * params["ladder_ohm"]
    slower = TimeLoop(values, reference=Reference(50e6, windows=[]), vctrl=0.45)
    assert slower.filter.solve(300e-9, 0.0, tap=0.75)[0] < loop.filter.solve(300e-9, 0.0, tap=0.75)[0]


def test_loop_without_a_ladder_fails(params):
    values = quiet(params)
    del values["ladder_ohm"]
    with pytest.raises(TimeLoopError, match="ladder_ohm"):
        TimeLoop(values)


def test_bbpd_noise_comes_from_the_parameters(params):
    assert TimeLoop(params).bbpd.noise == params["bbpd_noise_s_rms"] > 0
    assert TimeLoop(params, bbpd_noise=0.0).bbpd.noise == 0.0
    values = copy.deepcopy(params)
    del values["bbpd_noise_s_rms"]
    assert TimeLoop(values, bbpd_noise=3e-12).bbpd.noise == 3e-12
    with pytest.raises(TimeLoopError, match="bbpd_noise_s_rms"):
        TimeLoop(values)


def test_bbpd_noise_spreads_the_decisions():
    # 1 ps rms of noise against a skew of +1 ps decides late in about 84 % of the edges
    bbpd = Bbpd(0.0, 0.0, 1e-12)
    late = sum(bbpd.decide(1e-12) for _ in range(4000)) / 4000
    assert late == pytest.approx(0.841, abs=0.03)
    assert sum(Bbpd(0.0, 0.0).decide(1e-12) for _ in range(100)) == 100


# ------------------------------------------------------------------------------
# Oscillator and DTC
# ------------------------------------------------------------------------------

def test_oscillator_interpolates_and_inverts():
    oscillator = Oscillator({"3": [[0.3, 600e6], [0.9, 900e6]]}, 1.2)
    assert oscillator.frequency(3, 0.6) == pytest.approx(750e6)
    assert oscillator.gain(3, 0.6) == pytest.approx(500e6)
    assert oscillator.vctrl_for(3, 825e6) == pytest.approx(0.75)
    assert oscillator.vctrl_for(3, 1e9) is None
    with pytest.raises(TimeLoopError):
        oscillator.frequency(4, 0.6)


def test_dtc_delay(params):
    values = quiet(params)
    dtc = Dtc(values, lsb=30e-12)
    assert dtc.delay(64) == pytest.approx(values["divider_delay_s"] + 64 * 30e-12, abs=1e-16)
    assert dtc.delay(100) - dtc.delay(50) == pytest.approx(50 * 30e-12, abs=1e-16)

    # memory only on an edge whose count is longer than the one before
    values["dtc_memory_s"] = 10e-12
    dtc = Dtc(values, lsb=30e-12)
    assert dtc.delay(10, 8, 7) - dtc.delay(10, 7, 8) == pytest.approx(10e-12, abs=1e-16)
    assert dtc.delay(10, 8, 8) == pytest.approx(dtc.delay(10, 7, 8), abs=1e-16)

    with pytest.raises(TimeLoopError):
        dtc.delay(128)


def test_dtc_trim_scales_the_lsb(params):
    # 24 base fingers, trained at 15: the slope follows 24 + trim
    values = quiet(params)
    values.update(dtc_trim_base=24, dtc_trim_code=15)
    dtc = Dtc(values, lsb=30e-12)
    assert dtc.lsb_at(15) == pytest.approx(30e-12)
    assert dtc.lsb_at(31) == pytest.approx(30e-12 * 39 / 55)
    assert dtc.lsb_at(0) == pytest.approx(30e-12 * 39 / 24)
    assert dtc.delay(64, trim=0) - values["divider_delay_s"] == pytest.approx(64 * 30e-12 * 39 / 24, abs=1e-16)
    assert dtc.delay(64) == pytest.approx(dtc.delay(64, trim=15), abs=1e-16)
    with pytest.raises(TimeLoopError):
        dtc.delay(10, trim=32)


def test_replica_late_below_the_trained_code(params):
    # trip 18.2 ns at code 15 against an 18 ns window: code 16 trips at 17.745 ns
    values = quiet(params)
    values.update(dtc_trim_base=24, dtc_trim_code=15, dtc_replica_s=18.2e-9, dtc_late_window_s=18e-9)
    dtc = Dtc(values)
    period = 20e-9
    assert dtc.late(15, period, period)
    assert not dtc.late(16, period, period)
    assert dtc.late(0, period, period)
    assert not dtc.late(31, period, period)

    # a judging edge that comes late gives the replica time to trip
    assert not dtc.late(15, period + 1e-9, period)


def test_replica_judges_alternate_edges(params):
    values = quiet(params)
    reference = Reference(50e6, first=10e-9)
    loop = TimeLoop(values, reference=reference, vctrl=0.6, controls=Controls(n=9, bnd=8, pre=8, trim=0))
    events = []
    while len(events) < 2:
        event = loop.advance()
        if event.pin == "late":
            events.append(event)
            loop.set_controls(trim=31)

    # judged on the second edge, then started again on the third and judged on the fourth
    assert events[0].value == 1 and events[0].time == pytest.approx(30e-9 + 0.2e-9)
    assert events[1].value == 0 and events[1].time == pytest.approx(70e-9 + 0.2e-9)


def test_params_without_a_trim_figure_fail(tmp_path):
    for key in ("dtc_trim_code", "dtc_trim_base", "dtc_replica_s", "dtc_late_window_s"):
        values = json.loads(PARAMS.read_text())
        del values[key]
        broken = tmp_path / "broken.json"
        broken.write_text(json.dumps(values))
        with pytest.raises(TimeLoopError, match=key):
            load_params(broken)


def test_dtc_inl_between_measured_codes(params):
    # a step at the major carry, as the DTC bench measures it
    values = quiet(params)
    values["dtc_inl_code_lsb"] = [[0, 0.0], [63, 0.42], [64, -0.1], [96, 0.3], [127, 0.0]]
    dtc = Dtc(values, lsb=30e-12)
    error = [(dtc.delay(code) - values["divider_delay_s"]) / 30e-12 - code for code in range(128)]
    assert error[0] == pytest.approx(0.0, abs=1e-9) and error[127] == pytest.approx(0.0, abs=1e-9)
    assert error[63] == pytest.approx(0.42, abs=1e-9)
    assert error[64] == pytest.approx(-0.1, abs=1e-9)
    assert error[21] == pytest.approx(0.14, abs=1e-9)
    assert error[80] == pytest.approx(0.1, abs=1e-9)


def test_dtc_takes_the_case_file_table(params):
    dtc = Dtc(params)
    assert dtc.inl[63] == pytest.approx(0.5)
    assert dtc.inl[80] == pytest.approx(0.0)
    assert dtc.inl[24] == pytest.approx(0.1 + 0.2 * 8 / 15)


def test_dtc_without_a_table_fails(params):
    values = quiet(params)
    del values["dtc_inl_code_lsb"]
    with pytest.raises(TimeLoopError, match="dtc_inl_code_lsb"):
        Dtc(values, lsb=30e-12)


def test_params_refuse_a_bad_inl_table(tmp_path):
    values = json.loads(PARAMS.read_text())
    for table in ([[0, 0.0], [64, 0.2]], [[0, 0.0], [63.5, 0.2], [127, 0.0]],
                  [[0, 0.0], [64, 0.2], [32, 0.1], [127, 0.0]], [[0, 0.0], [64, 20.0], [127, 0.0]]):
        values["dtc_inl_code_lsb"] = table
        broken = tmp_path / "broken.json"
        broken.write_text(json.dumps(values))
        with pytest.raises(TimeLoopError, match="dtc_inl_code_lsb"):
            load_params(broken)


# ------------------------------------------------------------------------------
# PFD and bbpd decisions
# ------------------------------------------------------------------------------

def pulses(first_side, lead, limit=False, reset=0.4e-9, threshold=0.5e-9, cap=2e-9):
    """Widths of UP and DN and the wide flag for one pair of edges lead apart."""
    pfd = Pfd(reset, threshold, cap)
    second_side = "dn" if first_side == "up" else "up"
    events = pfd.edge(first_side, 0.0, limit)
    if lead is not None:
        events += pfd.edge(second_side, lead, limit)
    events.sort()
    widths = {"up": None, "dn": None}
    for time, kind, side, data in events:
        if kind == "lim_cap" and pfd.generation[side] == data:
            widths[side] = time
            pfd.capped[side] = True
        elif kind == "reset":
            for which in ("up", "dn"):
                if widths[which] is None:
                    widths[which] = time - pfd.set[which]
            pfd.clear()
        elif kind == "wide_sample":
            pfd.sample[side] = int(pfd.generation[side] == data and pfd.set[side] is not None)
    return widths, pfd.wide


def test_pfd_widths_and_order():
    widths, wide = pulses("up", 100e-12)
    assert widths["up"] == pytest.approx(0.5e-9) and widths["dn"] == pytest.approx(0.4e-9)
    assert wide == 0
    widths, wide = pulses("dn", 100e-12)
    assert widths["dn"] == pytest.approx(0.5e-9) and widths["up"] == pytest.approx(0.4e-9)


@pytest.mark.parametrize("side", ["up", "dn"])
def test_pfd_wide_threshold(side):
    assert pulses(side, 0.45e-9)[1] == 0
    assert pulses(side, 0.55e-9)[1] == 1


def test_pfd_lim_cap():
    widths, wide = pulses("dn", None, limit=True)
    assert widths["dn"] == pytest.approx(2e-9) and wide == 1
    widths, _ = pulses("dn", 3e-9, limit=False)
    assert widths["dn"] == pytest.approx(3.4e-9)


def test_bbpd_sign_offset_and_hysteresis():
    bbpd = Bbpd(0.0, 0.0)
    assert bbpd.decide(10e-12) == 1
    assert bbpd.decide(-10e-12) == 0
    assert bbpd.decide(None) == 0

    shifted = Bbpd(15e-12, 0.0)
    assert shifted.decide(10e-12) == 0
    assert shifted.decide(20e-12) == 1

    # the bench's sign: after q = 1 the decision skew is 20 ps lower
    sticky = Bbpd(0.0, -20e-12)
    assert sticky.decide(5e-12) == 0
    assert sticky.decide(12e-12) == 1
    assert sticky.decide(-5e-12) == 1
    assert sticky.decide(-12e-12) == 0
    toggling = Bbpd(0.0, 20e-12)
    assert toggling.decide(5e-12) == 1
    assert toggling.decide(5e-12) == 0
    assert toggling.decide(-5e-12) == 1
    assert toggling.decide(-12e-12) == 0


# ------------------------------------------------------------------------------
# Reference and closed loop
# ------------------------------------------------------------------------------

def test_reference_windows():
    reference = Reference(50e6, first=10e-9, windows=[(0.0, 100e-9), (1e-6, 1.1e-6)])
    assert reference.next_edge(0.0) == pytest.approx(10e-9)
    assert reference.next_edge(10e-9) == pytest.approx(30e-9)
    assert reference.next_edge(95e-9) == pytest.approx(1.01e-6)
    assert reference.next_edge(1.1e-6) == math.inf
    assert reference.last_edge(500e-9) is None


def test_loop_corrects_the_right_way(params):
    # feedback early: DN wins and vctrl falls
    values = quiet(params)
    times, errors = step_run(values, 7, 63488, 83.66, 8, 0.5455, 0.5e-9, 6)
    assert errors[0] < -0.3e-9
    assert abs(errors[-1]) < abs(errors[0])
    times, errors = step_run(values, 7, 63488, 83.66, 8, 0.5455, -0.5e-9, 6)
    assert errors[0] > 0.3e-9 and abs(errors[-1]) < abs(errors[0])


@pytest.mark.parametrize("phase", [0.5e-9, -0.5e-9])
def test_step_starts_at_the_placed_edge(params, phase):
    # 0.5 % slow: one reference period of drift (100 ps) before the first edge
    values = quiet(params)
    oscillator = Oscillator(values["bands"], values["vdd"])
    f_lock = 2 * (7 + 31 / 32) * 50e6
    vctrl = oscillator.vctrl_for(8, f_lock * 0.995)
    drift = 20e-9 * (f_lock / oscillator.frequency(8, vctrl) - 1)
    times, errors = step_run(values, 7, 63488, 2 / f_lock / values["dtc_lsb_s"], 8, vctrl, phase, 4)
    assert times[0] > 325e-9
    assert errors[0] == pytest.approx(-phase + drift, abs=values["dtc_lsb_s"])


def test_step_holds_the_logic_in_reset(params):
    # in reset every count is n_int ckp periods with code 0
    values = quiet(params)
    oscillator = Oscillator(values["bands"], values["vdd"])
    f_lock = 2 * (7 + 31 / 32) * 50e6
    vctrl = oscillator.vctrl_for(8, f_lock)
    times, _ = step_run(values, 7, 63488, 2 / f_lock / values["dtc_lsb_s"], 8, vctrl, 0.5e-9, 2,
                        logic_start=324e-9)
    last_feedback = times[0] - 0.5e-9 - 20e-9 - values["divider_delay_s"]
    counts = last_feedback * f_lock / 2 / 7
    assert counts == pytest.approx(round(counts), abs=1e-3)
    with pytest.raises(TimeLoopError):
        step_run(values, 7, 63488, 83.66, 8, vctrl, 0.5e-9, 2, logic_start=325e-9)


def test_loop_cancels_the_fraction(params):
    # with K = T_ckp / t_lsb the settled error stays inside a few LSB
    values = quiet(params)
    gain = 2 / (2 * (7 + 31 / 32) * 50e6) / values["dtc_lsb_s"]
    _, errors = step_run(values, 7, 63488, gain, 8, 0.5455, 0.5e-9, 400)
    assert np.max(np.abs(errors[-64:] - np.mean(errors[-64:]))) < 2 * values["dtc_lsb_s"]
    _, halved = step_run(values, 7, 63488, gain / 2, 8, 0.5455, 0.5e-9, 400)
    assert np.max(np.abs(halved[-64:] - np.mean(halved[-64:]))) > 10 * values["dtc_lsb_s"]


def slow_params():
    """Slow-corner parameters of the sign-off run, with a flat INL and a ladder added.

    The file predates both figures. The runs below keep the ladder off.
    """
    values = quiet(load_params(CASES / "model_params_slow.json"))
    values.update(ladder_ohm=LADDER)
    return values


@pytest.mark.parametrize("corner", ["slow", "tt"])
def test_doubled_gain_does_not_lock(params, corner):
    # K set for the trained LSB while the DTC runs at twice it, from lock at
    # 7 + 31/32. At slow the top codes pass the 3 ckp periods of reload and
    # are lost, so the loop slips; at tt every edge still fires, but the
    # error swings by a whole ckp period, far past the wide threshold.
    values = slow_params() if corner == "slow" else quiet(params)
    oscillator = Oscillator(values["bands"], values["vdd"])
    f_lock = 2 * (7 + 31 / 32) * 50e6
    band = 15 if corner == "slow" else 8
    vctrl = oscillator.vctrl_for(band, f_lock)
    gain = 2 / f_lock / values["dtc_lsb_s"]
    wide = values["pfd_reset_pulse_s"] + values["pfd_wide_threshold_s"]

    dropped = []
    _, errors = step_run(values, 7, 63488, gain, band, vctrl, 0.0, 200, dropped=dropped)
    assert not dropped
    assert np.max(np.abs(errors[-64:] - np.mean(errors[-64:]))) < 2 * values["dtc_lsb_s"]

    dropped = []
    _, errors = step_run(values, 7, 63488, gain, band, vctrl, 0.0, 200, lsb=2 * values["dtc_lsb_s"],
                         dropped=dropped)
    assert np.max(np.abs(errors[-64:])) > 2 * wide
    if corner == "slow":
        assert len(dropped) >= 5
        assert all(delay > high for _, delay, high in dropped)
    else:
        assert not dropped


def test_loop_counts_n(params):
    loop = TimeLoop(quiet(params), reference=Reference(50e6, windows=[]), vctrl=0.6,
                    controls=Controls(n=8, bnd=8, pre=0))
    rises = []
    while len(rises) < 4:
        event = loop.advance()
        if event.pin == "ckdiv" and event.value == 1:
            rises.append(event.time)
    f_ckp = loop.f_ckp(0.6)
    assert np.diff(rises) == pytest.approx(8 / f_ckp, rel=1e-6)


@pytest.mark.parametrize("arrival", [4.3, 0.6, 13.7])
def test_sync_restarts_the_count_at_the_ckp_edge_after_ref(params, arrival):
    # The reload held by sync ends on the third ckp edge after ref, or on the
    # 16th at most, and the count closes n periods after the first edge.
    n = 8
    probe = TimeLoop(quiet(params), reference=Reference(50e6, windows=[]), vctrl=0.6,
                     controls=Controls(n=n, bnd=8, pre=8))
    period = 1 / probe.f_ckp(0.6)
    held = n * period
    first = held + arrival * period
    reference = Reference(50e6, first=first, windows=[(first - 1e-12, math.inf)])
    loop = TimeLoop(quiet(params), reference=reference, vctrl=0.6,
                    controls=Controls(n=n, bnd=8, pre=8, sync=1))
    rises, falls = [], []
    while len(rises) < 2:
        event = loop.advance()
        if event.pin == "ckdiv":
            (rises if event.value else falls).append(event.time)
            if event.value == 1:
                loop.set_controls(sync=0)
    assert rises[0] == pytest.approx(held, rel=1e-6)
    assert falls[0] == pytest.approx(held + min(max(math.floor(arrival) + 3, 3), 16) * period, rel=1e-6)
    assert rises[1] == pytest.approx(held + (min(math.ceil(arrival), 14) + n) * period, rel=1e-6)


# ------------------------------------------------------------------------------
# Agreement of two phase-step responses
# ------------------------------------------------------------------------------

def test_agreement_known_answer():
    model = np.full(64, 100e-12)
    transistor = np.full(64, 100e-12)
    transistor[10:14] += 200e-12
    # one 4-edge bump of 200 ps in a 32-edge mean is 25 ps, 5 % of 0.5 ns
    assert agreement_pct(model, transistor, 32, 0.5e-9) == pytest.approx(5.0)
    assert agreement_pct(transistor, model, 32, 0.5e-9) == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(50e-12, 20e-12), (20e-12, 50e-12)])
def test_agreement_worst_in_both_orders(first, second):
    base = np.zeros(96)
    model = base.copy()
    model[:32] = first
    model[64:] = second
    assert agreement_pct(model, base, 32, 0.5e-9) == pytest.approx(10.0)
    assert agreement_pct(base, model, 32, -0.5e-9) == pytest.approx(10.0)


def test_agreement_refuses_bad_input():
    good = np.zeros(64)
    with pytest.raises(TimeLoopError):
        agreement_pct(good[:10], good, 32, 0.5e-9)
    bad = good.copy()
    bad[3] = np.nan
    with pytest.raises(TimeLoopError):
        agreement_pct(bad, good, 32, 0.5e-9)
    with pytest.raises(TimeLoopError):
        agreement_pct(good, good, 0, 0.5e-9)
    with pytest.raises(TimeLoopError):
        agreement_pct(good, good, 32, 0.0)


def test_modulator_period():
    assert modulator_period(63488) == 32
    assert modulator_period(33792) == 64
    assert modulator_period(0) == 1


def test_trajectory_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# time_s error_s\n1e-9 2e-12\n2e-9 -3e-12\n")
    assert read_trajectory(good)[:, 1] == pytest.approx([2e-12, -3e-12])
    with pytest.raises(TimeLoopError):
        read_trajectory(CASES / "timeloop_garbled.dat")
    with pytest.raises(TimeLoopError):
        read_trajectory(tmp_path / "absent.txt")


def test_params_refused(tmp_path):
    values = json.loads(PARAMS.read_text())
    del values["pfd_lim_cap_s"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(values))
    with pytest.raises(TimeLoopError):
        load_params(broken)


# ------------------------------------------------------------------------------
# Harness figures
# ------------------------------------------------------------------------------

def test_worst_case_in_both_orders():
    from bench.logic.figures import worst
    from fulcrum.harness import HarnessError
    assert worst([3.2, 17.5, 9.0]) == 17.5
    assert worst([17.5, 3.2, 9.0][::-1]) == 17.5
    with pytest.raises(HarnessError):
        worst([3.2, None])
    with pytest.raises(HarnessError):
        worst([])


def test_converged_since():
    from bench.logic.control import converged_since
    record = [(1.0, {}, 80.0), (2.0, {}, 83.2), (3.0, {}, 85.5), (4.0, {}, 83.9), (5.0, {}, 83.4)]
    assert converged_since(record, 83.66) == 4.0
    assert converged_since(record[:3], 83.66) is None
    assert converged_since([(1.0, {}, 83.0)], 83.66) == 1.0


def test_status_fields():
    from bench.logic.control import decode_status
    word = decode_status(0b101_1010_011_01011)
    assert word["lock"] == 1 and word["lms_fail"] == 1 and word["ref_lost"] == 0
    assert word["channel_error"] == 1 and word["acquire_fail"] == 0
    assert word["state"] == 3 and word["band"] == 10 and word["icp"] == 5


def test_results_file(tmp_path):
    from fulcrum.harness import read_results
    good = tmp_path / "results.xml"
    good.write_text('<testsuites><testsuite><testcase name="a"/>'
                    '<testcase name="b"><failure message="x"/></testcase></testsuite></testsuites>')
    assert read_results(good) == {"a": True, "b": False}
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    assert read_results(garbled) == {}
    assert read_results(tmp_path / "absent.xml") == {}


@pytest.mark.parametrize("relative, expected", [(False, 0), (True, 1)])
def test_bbpd_offset_to_lock_point(params, relative, expected):
    # feedback 15 ps early with the pump's lock point at 20 ps
    values = quiet(params)
    values["lock_point_code_s"] = {str(code): [[0.3, 20e-12], [0.9, 20e-12]] for code in range(8)}
    values["bbpd_offset_s"] = 0.0
    loop = TimeLoop(values, reference=Reference(50e6, first=10e-9), offset_to_lock_point=relative)
    loop._schedule(10e-9 - 15e-12, "fb", data=0)
    event = loop._timed_event()
    assert event.pin == "bbq" and event.value == expected


def code_tables(values):
    """Lock point -60 ps at code 1 and -20 ps at code 4, +10 ps elsewhere, each
    rising 10 ps from 0.3 to 0.9 V."""
    skews = {1: -60e-12, 4: -20e-12}
    return {str(code): [[0.3, skews.get(code, 10e-12)], [0.9, skews.get(code, 10e-12) + 10e-12]]
            for code in range(8)}


@pytest.mark.parametrize("icp, vctrl, expected", [
    (1, 0.3, -60e-12), (1, 0.6, -55e-12), (4, 0.6, -15e-12), (4, 0.9, -10e-12), (7, 0.45, 12.5e-12),
    (1, 0.1, -60e-12), (4, 1.0, -10e-12),     # held at the table's ends
])
def test_pump_lock_point_by_code(params, icp, vctrl, expected):
    values = copy.deepcopy(params)
    values["lock_point_code_s"] = code_tables(values)
    assert Pump(values).lock_point(vctrl, icp) == pytest.approx(expected)


def test_pump_refuses_a_missing_code_and_a_bad_code(params):
    values = copy.deepcopy(params)
    values["lock_point_code_s"] = code_tables(values)
    with pytest.raises(TimeLoopError, match="icp code 9"):
        Pump(values).lock_point(0.6, 9)
    del values["lock_point_code_s"]["3"]
    with pytest.raises(TimeLoopError, match="icp code 3"):
        Pump(values)
    del values["lock_point_code_s"]
    with pytest.raises(TimeLoopError, match="lock_point_code_s"):
        Pump(values)


@pytest.mark.parametrize("icp, expected", [(1, 0), (4, 1)])
def test_bbpd_offset_counts_from_the_lock_point_of_the_code_in_use(params, icp, expected):
    # feedback 30 ps late at vctrl 0.6 V: the loop holds it 55 ps late at
    # code 1 and 15 ps late at code 4, so it is early of the first and late
    # of the second
    values = quiet(params)
    values["lock_point_code_s"] = code_tables(values)
    values["bbpd_offset_s"] = 0.0
    loop = TimeLoop(values, reference=Reference(50e6, first=10e-9), offset_to_lock_point=True, vctrl=0.6,
                    controls=Controls(icp=icp))
    loop._schedule(10e-9 + 30e-12, "fb", data=0)
    event = loop._timed_event()
    assert event.pin == "bbq" and event.value == expected


@pytest.mark.parametrize("icp, expected", [(1, -55e-12), (4, -15e-12)])
def test_pfd_sees_the_feedback_at_the_lock_point_of_the_code_in_use(params, icp, expected):
    values = quiet(params)
    values["lock_point_code_s"] = code_tables(values)
    loop = TimeLoop(values, reference=Reference(50e6, first=10e-9), vctrl=0.6, controls=Controls(icp=icp))
    loop.queue.clear()
    loop._phase_event()
    fb = next(time for time, _, kind, _, _ in loop.queue if kind == "fb")
    pfd = next(time for time, _, kind, _, _ in loop.queue if kind == "pfd_fb")
    assert pfd - fb == pytest.approx(expected)


def test_figure_part_cut_down():
    from types import SimpleNamespace
    from bench.logic.figures import figure_parts, select_figure_part
    from fulcrum.harness import HarnessError
    figures = SimpleNamespace(OUTAGES=["1 us", "1 ms", "100 ms"], COLD_CHANNELS=["6.4", "8 + 0"],
                              LSB_SPREAD=(0.9, 1.1), relock="relock test", coldstart="cold test")
    assert figure_parts(figures, "coldstart") == [{}]
    assert select_figure_part(figures, "coldstart", 0) == "cold test"
    assert figures.COLD_CHANNELS == ["6.4", "8 + 0"] and figures.LSB_SPREAD == (0.9, 1.1)
    assert len(figure_parts(figures, "relock")) == 3
    assert select_figure_part(figures, "relock", 1) == "relock test"
    assert figures.OUTAGES == ["1 ms"]
    with pytest.raises(HarnessError):
        select_figure_part(figures, "relock", 1)
    with pytest.raises(HarnessError):
        figure_parts(figures, "settle")


def test_unfinished_part_gives_no_figure(tmp_path, capsys):
    from bench.logic.figures import model_figures, part_folder
    done = part_folder(tmp_path, 0)
    done.mkdir()
    (done / "cases.json").write_text(json.dumps({"done": True, "cases": [
        {"name": "1 us", "us": 1.5, "ok": True, "reason": "", "cpu_s": 2.0}]}))
    status = model_figures("relock", None, {"corner": "tt"}, tmp_path, run=False)
    captured = capsys.readouterr()
    assert status == 1
    assert "# relock 1 us: 1.50 us" in captured.out
    assert "relock_us =" not in captured.out
    assert "did not finish" in captured.err
