# ==============================================================================
# test_stage_cache.py  keys and reuse of the block-deck stage cache
# ==============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stage_cache"
SCRIPT = ROOT / "scripts" / "stage_cache.tcl"


def tcl(code, cache):
    env = dict(os.environ, STAGE_CACHE_DIR=str(cache))
    result = subprocess.run(["tclsh"], input=f"source {SCRIPT}\n{code}\n", text=True,
                            capture_output=True, env=env, cwd=ROOT)
    if result.returncode:
        raise AssertionError(result.stderr)
    return result.stdout.strip()


@pytest.fixture
def project(tmp_path):
    for name in ("cells.spice", "header.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def stage(project, folder, deck):
    path = project / folder
    path.mkdir(parents=True, exist_ok=True)
    text = (CASES / deck).read_text()
    text = text.replace("@HEADER@", str(project / "header.spice"))
    text = text.replace("@NETLIST@", str(project / "cells.spice"))
    (path / "run.sp").write_text(text)
    return path


def key(project, folder):
    return tcl(f"puts [cache_key {folder} run.sp {project / 'header.spice'} {project / 'cells.spice'}]",
               project / "cache")


# ------------------------------------------------------------------------------
# keys
# ------------------------------------------------------------------------------
def test_key_follows_reached_cells_only(project):
    divider = stage(project, "a/divider", "divider.sp")
    follower = stage(project, "a/follower", "follower.sp")
    before = key(project, divider), key(project, follower)

    cells = project / "cells.spice"
    cells.write_text(cells.read_text().replace("r1 a b 1k", "r1 a b 2k"))
    after = key(project, divider), key(project, follower)

    assert after[0] != before[0]
    assert after[1] == before[1]


def test_key_ignores_comments_and_include_paths(project):
    first = key(project, stage(project, "a/divider", "divider.sp"))
    other = project / "elsewhere"
    other.mkdir()
    for name in ("cells.spice", "header.spice"):
        text = "* another comment\n\n" + (project / name).read_text()
        (other / name).write_text(text)
    second = stage(project, "b/divider", "divider.sp")
    text = (second / "run.sp").read_text()
    for name in ("cells.spice", "header.spice"):
        text = text.replace(str(project / name), str(other / name))
    (second / "run.sp").write_text(text)
    assert tcl(f"puts [cache_key {second} run.sp {other / 'header.spice'} {other / 'cells.spice'}]",
               project / "cache") == first


def test_key_follows_header(project):
    first = key(project, stage(project, "a/divider", "divider.sp"))
    header = project / "header.spice"
    header.write_text(header.read_text().replace(".temp 25", ".temp 125"))
    assert key(project, project / "a/divider") != first


# ------------------------------------------------------------------------------
# run and reuse
# ------------------------------------------------------------------------------
def test_second_request_reuses_the_run(project):
    header, cells = project / "header.spice", project / "cells.spice"
    for folder in ("a/divider", "b/divider"):
        path = stage(project, folder, "divider.sp")
        tcl(f"cached_ngspice {path} run.sp run.log {header} {cells}", project / "cache")

    first, second = project / "a/divider", project / "b/divider"
    assert (first / "cpu.txt").exists() and not (first / "reused.txt").exists()
    assert (second / "reused.txt").exists() and not (second / "cpu.txt").exists()
    assert "half_v = 0.6" in (second / "run.log").read_text()
