# ==============================================================================
# test_modulator.py  fraction path and control logic in Icarus
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fulcrum.modulator import (
    edge_times,
    fraction_word,
    gain_word,
    modulate,
    register_trace,
)

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("modulator.sv", "dtc_code.sv", "loop_logic.sv")]
TESTBENCH = ROOT / "tests" / "cases" / "loop_logic_tb.sv"
COSIM_TESTBENCH = ROOT / "tests" / "cases" / "fulcrum_cosim_tb.sv"
LOOP_TESTBENCH = ROOT / "tests" / "cases" / "fulcrum_loop_tb.sv"
FAULT = ROOT / "tests" / "faults" / "code_misaligned.patch"

# refclk cycles from the rst_n release to track, as bench/fulcrum_cosim.sv states
TRACK_CYCLES = 14

# channel 7 + 31/32 and 7 + 1/2 + 1/64, K = 80
N_INT       = 7
F_31_32     = 63488
F_HALF_1_64 = 33792
K_80        = 5120


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_words():
    assert gain_word(80) == 5120
    assert gain_word(69.3) == 4435
    assert fraction_word(31 / 32) == F_31_32
    assert fraction_word(0.5 + 1 / 64) == F_HALF_1_64
    with pytest.raises(ValueError):
        gain_word(127)
    with pytest.raises(ValueError):
        fraction_word(1.0)


def test_integer_channel():
    n, acc, code = modulate(8, 0, gain_word(116), 300)
    assert np.all(n == 8)
    assert np.all(acc == 0)
    assert np.all(code == 0)


def test_half_alternates():
    n, acc, code = modulate(N_INT, 32768, K_80, 64)
    assert list(n[:4]) == [7, 8, 7, 8]
    assert list(acc[:4]) == [32768, 0, 32768, 0]
    assert list(code[:4]) == [40, 0, 40, 0]


def test_31_32_carries():
    n, acc, _ = modulate(N_INT, F_31_32, K_80, 320)
    for start in range(0, 320, 32):
        assert np.count_nonzero(n[start:start + 32] == 8) == 31
    assert np.mean(n) == pytest.approx(N_INT + 31 / 32, abs=1e-12)
    assert list(acc[:3]) == [63488, 61440, 59392]
    assert list(n[:3]) == [7, 8, 8]


@pytest.mark.parametrize("frac", [F_31_32, F_HALF_1_64, 1, 21845, 65535])
@pytest.mark.parametrize("gain", [69.0, 80.0, 97.3, 116.0])
def test_codes_average_to_gain_times_residue(frac, gain):
    # Error feedback bounds the summed code error by one LSB, so the mean
    # error falls as 1/counts. Plain truncation would leave half an LSB.
    counts = 4096
    gain_q = gain_word(gain)
    _, acc, code = modulate(N_INT, frac, gain_q, counts)
    exact = gain_q / 64 * acc / 65536
    assert abs(np.sum(code) - np.sum(exact)) < 1.0
    assert np.all((code >= 0) & (code <= 127))


def test_code_clamps():
    _, _, code = modulate(N_INT, 65535, 8191, 2000)
    assert code.max() == 127
    assert code.min() >= 0


# ------------------------------------------------------------------------------
# Phase of the retimed edge
# ------------------------------------------------------------------------------

def ideal_error(times, n_int, frac):
    """Edge time minus its ideal place, in ckp periods."""
    period = n_int + frac / 65536
    return times - period * np.arange(1, len(times) + 1)


@pytest.mark.parametrize("frac", [F_31_32, F_HALF_1_64, 32768, 1, 65535, 12345])
@pytest.mark.parametrize("gain", [69, 80, 116])
def test_phase_within_one_lsb(frac, gain):
    # Exact K: t_lsb = T_ckp / K with K a whole number
    lsb = 1.0 / gain
    times = edge_times(N_INT, frac, gain_word(gain), lsb, 2000)
    error = ideal_error(times, N_INT, frac) / lsb
    assert np.max(np.abs(error)) < 1.0

    # one reference period, first-order shaped
    advance = np.diff(times) / lsb - (N_INT + frac / 65536) / lsb
    assert np.max(np.abs(advance)) < 2.0


def test_phase_31_32_by_hand():
    lsb = 1.0 / 80
    times = edge_times(N_INT, F_31_32, K_80, lsb, 4)
    # counts 7, 8, 8, 8 and codes 77, 75, 73, 70
    assert times == pytest.approx([7 + 77 / 80, 15 + 75 / 80, 23 + 73 / 80, 31 + 70 / 80])


def test_phase_check_catches_misaligned_code():
    # The code of the next count on this count's edge, one reload out of step
    lsb = 1.0 / 80
    n, _, code = modulate(N_INT, F_31_32, K_80, 200)
    times = np.cumsum(n[:-1]) + code[1:] * lsb
    error = ideal_error(times, N_INT, F_31_32) / lsb
    assert np.max(np.abs(error)) > 70


# ------------------------------------------------------------------------------
# RTL in Icarus
# ------------------------------------------------------------------------------

TRACE_LINE = re.compile(r"^edge (\d+) n (\d+) code (\d+)$")
RESET_LINE = re.compile(r"^reset n (\d+) code (\d+)$")


def read_trace(text, edges):
    """n and code per edge from the testbench log. Anything unexpected fails."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    lines = [line for line in lines if "$finish" not in line]
    if len(lines) != edges + 2:
        raise ValueError(f"expected {edges + 2} lines, got {len(lines)}")
    reset = RESET_LINE.match(lines[0])
    if not reset:
        raise ValueError(f"bad reset line: {lines[0]!r}")
    if lines[-1] != "done":
        raise ValueError(f"testbench did not finish: {lines[-1]!r}")
    n = np.zeros(edges, dtype=np.int64)
    code = np.zeros(edges, dtype=np.int64)
    for index, line in enumerate(lines[1:-1]):
        match = TRACE_LINE.match(line)
        if not match or int(match.group(1)) != index + 1:
            raise ValueError(f"bad trace line: {line!r}")
        n[index] = int(match.group(2))
        code[index] = int(match.group(3))
    return (int(reset.group(1)), int(reset.group(2))), n, code


def run_rtl(tmp_path, n_int, frac, gain_q, edges):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = tmp_path / "loop_logic_tb.vvp"
    compile_run = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "loop_logic_tb",
         f"-Ploop_logic_tb.EDGES={edges}",
         f"-Ploop_logic_tb.N_INT={n_int}",
         f"-Ploop_logic_tb.FRAC={frac}",
         f"-Ploop_logic_tb.K_PRESET={gain_q}",
         "-o", str(image), *map(str, RTL), str(TESTBENCH)],
        capture_output=True, text=True, timeout=120)
    assert compile_run.returncode == 0, compile_run.stderr
    assert compile_run.stderr.strip() == "", compile_run.stderr
    sim_run = subprocess.run([vvp, "-n", str(image)], capture_output=True,
                             text=True, timeout=120, cwd=tmp_path)
    assert sim_run.returncode == 0, sim_run.stderr
    return read_trace(sim_run.stdout, edges)


def retimed_edges(n_int, n, code, lsb):
    """Counter edge plus DTC delay when the registers hold n and code per edge.

    Reset leaves n_int and code 0. Every counter edge loads the n held at
    that moment for the count it starts and fires the DTC with the code
    held at that moment. The registers then step on the ckdiv fall.
    """
    n_held = np.concatenate(([n_int], n))
    code_held = np.concatenate(([0], code))
    edges = np.concatenate(([0], np.cumsum(n_held[:-1])))
    return edges + code_held * lsb


def test_register_timing_by_hand():
    # 7 + 31/32: the count after reset is short by F, then every period is exact
    lsb = 1.0 / 80
    n, code = register_trace(N_INT, F_31_32, K_80, 40)
    advance = np.diff(retimed_edges(N_INT, n, code, lsb)) - (N_INT + 31 / 32)
    assert advance[0] / lsb == pytest.approx(-77.5)
    assert np.max(np.abs(advance[1:] / lsb)) < 2.0


@pytest.mark.parametrize("n_int, frac, gain_q", [
    (N_INT, F_31_32, K_80),
    (N_INT, F_HALF_1_64, K_80),
    (8, 0, gain_word(116)),
    (6, 65535, 8191),
])
def test_rtl_matches_reference(tmp_path, n_int, frac, gain_q):
    edges = 200
    reset, n, code = run_rtl(tmp_path, n_int, frac, gain_q, edges)
    n_ref, code_ref = register_trace(n_int, frac, gain_q, edges)
    assert reset == (n_int, 0)
    assert np.array_equal(n, n_ref), np.flatnonzero(n != n_ref)[:5]
    assert np.array_equal(code, code_ref), np.flatnonzero(code != code_ref)[:5]

    # After the short count that follows reset, the RTL's own trace keeps
    # every retimed edge within one LSB of k (N_int + F) - F ckp periods.
    if gain_q <= gain_word(126):
        lsb = 64.0 / gain_q
        times = retimed_edges(n_int, n, code, lsb)
        count = np.arange(len(times))
        ideal = count * (n_int + frac / 65536) - frac / 65536
        error = (times - ideal)[1:] / lsb
        assert np.max(np.abs(error)) < 1.0


@pytest.mark.parametrize("text", [
    "",
    "reset n 7 code 0\nedge 1 n 7 code 0\ndone\n",
    "reset n x code x\nedge 1 n 7 code 0\nedge 2 n 8 code 77\ndone\n",
    "reset n 7 code 0\nedge 1 n 7 code 0\nedge 2 n 8 code x\ndone\n",
    "reset n 7 code 0\nedge 1 n 7 code 0\nedge 3 n 8 code 77\ndone\n",
    "reset n 7 code 0\nedge 1 n 7 code 0\nedge 2 n 8 code 77\n",
])
def test_garbled_trace_fails(text):
    with pytest.raises(ValueError):
        read_trace(text, 2)


# ------------------------------------------------------------------------------
# Whole logic started in track through its register writer
# ------------------------------------------------------------------------------

COSIM_TRACK = re.compile(r"^track (\d+) bnd (\d+) icp (\d+)$")
COSIM_END = re.compile(r"^m (\d+) oe (\d+) lock (\d+) limit (\d+)$")


def fulcrum_sources(root):
    listing = subprocess.run(["make", "-s", "-f", "rtl/rtl.mk", "fulcrum_sources"], cwd=root,
                             capture_output=True, text=True, timeout=60)
    assert listing.returncode == 0, listing.stderr
    return [str(root / name) for name in listing.stdout.split()]


def icarus(tmp_path, top, sources, parameters, name):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = tmp_path / f"{name}.vvp"
    options = [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    compile_run = subprocess.run([iverilog, "-g2012", "-Wall", "-s", top, *options, "-o", str(image),
                                  *map(str, sources)], capture_output=True, text=True, timeout=120)
    assert compile_run.returncode == 0, compile_run.stderr
    assert compile_run.stderr.strip() == "", compile_run.stderr
    sim_run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                             timeout=300, cwd=tmp_path)
    assert sim_run.returncode == 0, sim_run.stderr
    return sim_run.stdout


def read_cosim(text, edges):
    """Track entry, n and code per edge from the start, and the final outputs."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    lines = [line for line in lines if "$finish" not in line]
    if len(lines) != edges + 3:
        raise ValueError(f"expected {edges + 3} lines, got {len(lines)}")
    track = COSIM_TRACK.match(lines[0])
    end = COSIM_END.match(lines[-2])
    if not track or not end or lines[-1] != "done":
        raise ValueError("bad header or trailer")
    n = np.zeros(edges, dtype=np.int64)
    code = np.zeros(edges, dtype=np.int64)
    for index, line in enumerate(lines[1:-2]):
        match = TRACE_LINE.match(line)
        if not match or int(match.group(1)) != index:
            raise ValueError(f"bad trace line: {line!r}")
        n[index] = int(match.group(2))
        code[index] = int(match.group(3))
    return tuple(map(int, track.groups())), n, code, tuple(map(int, end.groups()))


def run_cosim(tmp_path, root, n_int, frac, gain_q, bbq=0, edges=200):
    sources = fulcrum_sources(root) + [root / "bench" / "fulcrum_cosim.sv", COSIM_TESTBENCH]
    parameters = {"EDGES": edges, "N_INT": n_int, "FRAC": frac, "K_PRESET": gain_q,
                  "BAND": 11, "ICP": 5, "M": 3, "BBQ": bbq}
    return read_cosim(icarus(tmp_path, "fulcrum_cosim_tb", sources, parameters, "cosim"), edges)


@pytest.mark.parametrize("n_int, frac, gain_q, bbq", [
    (N_INT, F_31_32, K_80, 0),
    (N_INT, F_HALF_1_64, K_80, 1),
    (8, 0, gain_word(80), 0),
    (6, 26214, gain_word(116), 1),
])
def test_start_in_track_matches_reference(tmp_path, n_int, frac, gain_q, bbq):
    # A constant bbq gives both votes of every pair the same sign, so the
    # pairs cancel and the gain stays at its preset.
    edges = 200
    (track, band, icp), n, code, (m, oe, lock, limit) = run_cosim(tmp_path, ROOT, n_int, frac, gain_q, bbq, edges)
    n_ref, code_ref = register_trace(n_int, frac, gain_q, edges)
    assert track <= TRACK_CYCLES
    assert (band, icp, m, oe) == (11, 5, 3, 1)
    assert np.array_equal(n, n_ref), np.flatnonzero(n != n_ref)[:5]
    assert np.array_equal(code, code_ref), np.flatnonzero(code != code_ref)[:5]
    assert (lock, limit) == (1, 1)


def test_planted_misalignment_is_caught(tmp_path):
    copy = tmp_path / "tree"
    for folder in ("rtl", "bench", "tests"):
        shutil.copytree(ROOT / folder, copy / folder)
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    _, n, code, _ = run_cosim(tmp_path, copy, N_INT, F_31_32, K_80)
    n_ref, code_ref = register_trace(N_INT, F_31_32, K_80, len(n))
    assert np.array_equal(n, n_ref)
    assert np.count_nonzero(code != code_ref) > 100


@pytest.mark.parametrize("text", [
    "",
    "track 13 bnd 11 icp 5\nedge 0 n 7 code 0\nedge 1 n 8 code 77\nm 3 oe 1 lock 1 limit 1\n",
    "track 13 bnd 11 icp 5\nedge 0 n 7 code 0\nedge 2 n 8 code 77\nm 3 oe 1 lock 1 limit 1\ndone\n",
    "track x bnd 11 icp 5\nedge 0 n 7 code 0\nedge 1 n 8 code 77\nm 3 oe 1 lock 1 limit 1\ndone\n",
    "track 13 bnd 11 icp 5\nedge 0 n 7 code 0\nedge 1 n 8 code x\nm 3 oe 1 lock 1 limit 1\ndone\n",
])
def test_garbled_cosim_trace_fails(text):
    with pytest.raises(ValueError):
        read_cosim(text, 2)


# ------------------------------------------------------------------------------
# Sequence around a behavioural loop
# ------------------------------------------------------------------------------

LOOP_STATE = re.compile(r"^time (\d+) state (\d) bnd (\d+) icp (\d) pre (\d+) gain (\d+) "
                        r"vctrl (-?[\d.]+) lock ([01]) lms_fail ([01])$")
LOOP_EVENT = re.compile(r"^time (\d+) (lock|ref_lost|pre) (\d+)( gain \d+)?$")
LOOP_END = re.compile(r"^end (\d+) state (\d) bnd (\d+) icp (\d) tap (\d+) gain (\d+) target (\d+) "
                      r"lock ([01]) lms_fail ([01]) acquire_fail ([01]) error (-?[\d.]+)$")
END_KEYS = ("time", "state", "bnd", "icp", "tap", "gain", "target", "lock", "lms_fail", "acquire_fail")

RESET, SEARCH, KVCO, ACQUIRE, CALIBRATE, TRACK, HOLD = range(7)
GAIN_LSB = 64


def read_loop(text):
    """States entered (time, state), lock and ref_lost events, and the final values."""
    states, events, end = [], [], None
    for line in (line.strip() for line in text.splitlines()):
        if not line or "$finish" in line:
            continue
        if end is not None:
            raise ValueError(f"line after the end: {line!r}")
        if match := LOOP_STATE.match(line):
            states.append((int(match.group(1)), int(match.group(2))))
        elif match := LOOP_EVENT.match(line):
            events.append((int(match.group(1)), match.group(2), int(match.group(3))))
        elif match := LOOP_END.match(line):
            end = dict(zip(END_KEYS, map(int, match.groups()[:-1])))
        else:
            raise ValueError(f"bad line: {line!r}")
    if end is None or not states:
        raise ValueError("the testbench did not finish")
    return states, events, end


def run_loop(tmp_path, **parameters):
    sources = fulcrum_sources(ROOT) + [LOOP_TESTBENCH]
    return read_loop(icarus(tmp_path, "fulcrum_loop_tb", sources, parameters, "loop"))


def visited(states):
    return [state for _, state in states]


def lock_times(events):
    return [time for time, name, value in events if name == "lock" and value == 1]


def test_cold_start_locks_with_gain_trained(tmp_path):
    states, events, end = run_loop(tmp_path, END_NS=60000)
    assert visited(states) == [RESET, SEARCH, KVCO, ACQUIRE, CALIBRATE, TRACK]
    assert (end["state"], end["lock"], end["lms_fail"], end["acquire_fail"]) == (TRACK, 1, 0, 0)
    assert end["bnd"] == 7 and end["tap"] == 9
    assert abs(end["gain"] - end["target"]) <= GAIN_LSB
    locks = lock_times(events)
    assert len(locks) == 1 and locks[0] < 40000


def test_outage_in_track_resumes_track(tmp_path):
    states, events, end = run_loop(tmp_path, STOP_NS=40000, GAP_NS=2000, END_NS=60000)
    assert visited(states)[-3:] == [TRACK, HOLD, TRACK]
    resumed = states[-1][0]
    locks = lock_times(events)
    assert len(locks) == 2 and locks[1] - resumed < 5000
    assert end["lock"] == 1


def test_outage_in_search_restarts_search(tmp_path):
    states, _, end = run_loop(tmp_path, STOP_NS=4000, GAP_NS=3000, END_NS=60000)
    assert visited(states)[:4] == [RESET, SEARCH, HOLD, SEARCH]
    assert (end["state"], end["lock"]) == (TRACK, 1)


def test_long_outage_ties_the_held_vctrl(tmp_path):
    # after 1 ms of hold pre ties vctrl to the tap nearest the channel
    states, events, end = run_loop(tmp_path, STOP_NS=40000, GAP_NS=1100000, END_NS=1150000)
    held = [time for time, state in states if state == HOLD][-1]
    ties = [(time, value) for time, name, value in events if name == "pre"]
    assert len(ties) == 1 and ties[0][1] == end["tap"] == 9
    assert ties[0][0] - held == pytest.approx(1.0e6, rel=0.01)
    resumed = states[-1][0]
    assert visited(states)[-2:] == [HOLD, TRACK]
    assert lock_times(events)[-1] - resumed < 5000


def test_channel_write_in_track_searches_again(tmp_path):
    # 7 + 1/2 written at 40 us while tracking 7 + 31/32
    states, events, end = run_loop(tmp_path, WRITE_NS=40000, NEXT_FRAC=32768, END_NS=90000)
    written = [time for time, state in states if time > 40000][0]
    assert visited(states)[-6:] == [TRACK, SEARCH, KVCO, ACQUIRE, CALIBRATE, TRACK]
    assert written - 40000 < 400
    assert (end["state"], end["lock"]) == (TRACK, 1)
    assert abs(end["gain"] - round(64 * 20 / 7.5 / 0.030)) <= GAIN_LSB


def test_band_out_of_reach_sets_acquire_fail(tmp_path):
    # band 0 forced, which cannot reach 796.875 MHz within the vctrl window
    states, _, end = run_loop(tmp_path, OVERRIDE=0x0090, END_NS=120000)
    assert visited(states).count(ACQUIRE) >= 3
    assert CALIBRATE not in visited(states)
    assert (end["acquire_fail"], end["lock"]) == (1, 0)


def test_unreachable_gain_sets_lms_fail(tmp_path):
    # t_lsb = 19 ps asks for a gain of 132 at 7 + 31/32
    _, _, end = run_loop(tmp_path, LSB_NS=0.019, END_NS=100000)
    assert end["lms_fail"] == 1
    assert end["gain"] >= 8000


def test_integer_channel_keeps_lms_fail_clear(tmp_path):
    _, _, end = run_loop(tmp_path, N_INT=8, FRAC=0, END_NS=60000)
    assert (end["state"], end["lock"], end["lms_fail"]) == (TRACK, 1, 0)
    assert abs(end["gain"] - end["target"]) <= GAIN_LSB


@pytest.mark.parametrize("text", [
    "",
    "time 9 state 0 bnd 8 icp 4 pre 0 gain 5632 vctrl 0.600 lock 0 lms_fail 0\n",
    "time 9 state 0 bnd 8 icp 4 pre 0 gain 5632 vctrl 0.600 lock 0 lms_fail x\n"
    "end 60000 state 5 bnd 7 icp 4 tap 9 gain 5376 target 5354 lock 1 lms_fail 0 acquire_fail 0 error 0.003\n",
    "time 9 state 0 bnd 8 icp 4 pre 0 gain 5632 vctrl 0.600 lock 0 lms_fail 0\n"
    "end 60000 state 5 bnd 7 icp 4 tap 9 gain 5376 target 5354 lock 1 lms_fail 0 acquire_fail 0 error 0.003\n"
    "time 9 lock 1\n",
])
def test_garbled_loop_log_fails(text):
    with pytest.raises(ValueError):
        read_loop(text)
