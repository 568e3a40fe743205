# ==============================================================================
# test_modulator.py  reference arithmetic and RTL of the fraction path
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
