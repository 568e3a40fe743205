# ==============================================================================
# test_trim_train.py  DTC trim search in Icarus
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "reset_sync.sv", ROOT / "rtl" / "trim_train.sv",
           ROOT / "tests" / "cases" / "trim_train_tb.sv"]
LINE = re.compile(r"^(trim|fail|edges|held) = (\d+)$")

# ref edges of the testbench up to a clean search's end: 4 before run, 2 for
# the search reset, 7 windows of 4
CLEAN_EDGES = 35


def search(tmp_path, **parameters):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = tmp_path / "trim_train.vvp"
    options = [f"-Ptrim_train_tb.{key}={value}" for key, value in parameters.items()]
    built = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "trim_train_tb", *options, "-o", str(image),
                            *map(str, SOURCES)], capture_output=True, text=True, timeout=60)
    assert built.returncode == 0 and not built.stderr.strip(), built.stderr
    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stderr
    return read_search(ran.stdout)


def read_search(text):
    """{trim, fail, edges, held} from the testbench's lines, ValueError unless whole."""
    values = {}
    lines = [line.strip() for line in text.splitlines() if line.strip() and "$finish" not in line]
    if "timeout" in lines:
        raise ValueError("the search did not end")
    for line in lines[:-1]:
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unexpected line {line!r}")
        values[match.group(1)] = int(match.group(2))
    if not lines or lines[-1] != "done" or set(values) != {"trim", "fail", "edges", "held"}:
        raise ValueError("the testbench output is incomplete")
    return values


@pytest.mark.parametrize("phase", [0, 1])
@pytest.mark.parametrize("threshold", [1, 2, 11, 16, 17, 31])
def test_largest_late_code(tmp_path, threshold, phase):
    result = search(tmp_path, THRESHOLD=threshold, PHASE=phase)
    assert result["trim"] == threshold - 1
    assert result["fail"] == 0
    assert result["edges"] == CLEAN_EDGES
    assert result["held"] == result["trim"]


@pytest.mark.parametrize("threshold, code", [(0, 0), (32, 31)])
def test_bound_flagged(tmp_path, threshold, code):
    result = search(tmp_path, THRESHOLD=threshold)
    assert result["trim"] == code
    assert result["fail"] == 1


def test_pause_restarts(tmp_path):
    result = search(tmp_path, THRESHOLD=11, PAUSE_NS=300)
    assert result["trim"] == 10
    assert result["fail"] == 0
    assert result["edges"] > CLEAN_EDGES


def test_disturbed_judgement_repeats(tmp_path):
    result = search(tmp_path, THRESHOLD=20, GLITCH_NS=600)
    assert result["trim"] == 19
    assert result["fail"] == 0
    assert result["edges"] == CLEAN_EDGES + 24


def test_override_skips_search(tmp_path):
    result = search(tmp_path, THRESHOLD=20, OVERRIDE=1)
    assert result["trim"] == 7
    assert result["edges"] < CLEAN_EDGES


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        read_search("trim = 3\nfail = 0\ndone\n")
    with pytest.raises(ValueError):
        read_search("trim = 3\nfail = x\nedges = 35\nheld = 3\ndone\n")
    with pytest.raises(ValueError):
        read_search("timeout\n")
