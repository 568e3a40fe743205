# ==============================================================================
# figures.py  cold-start and relock figures of one corner
# ==============================================================================

import argparse
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import cocotb

from bench.logic import control
from fulcrum.harness import HarnessError, run_cases
from fulcrum.timeloop import TimeLoopError, load_params

ROOT = Path(__file__).resolve().parents[2]

COLD_START_US = 40
RELOCK_US     = 5
STEP_MV       = 10

# A case that never converges is given the length of its run as its figure,
# a lower bound that fails the row, so the corner still prints a figure. A
# case unmet for another cause (lms_fail, a held vctrl step, a missed
# ref_lost) is counted the same way, whatever its time.
COLD_RUN_US   = 60
RELOCK_RUN_US = 10
LIMITS_US     = {"coldstart": COLD_START_US, "relock": RELOCK_US}

# channel N_int + F as (N_int, F in 2^-16)
COLD_CHANNELS = [
    ("6.4",        6, 26214),
    ("6 + 1/2",    6, 32768),
    ("7 + 1/64",   7, 1024),
    ("7 + 31/32",  7, 63488),
    ("7 + 1/1024", 7, 64),
    ("8 + 0",      8, 0),
]

# The corner's smallest and largest DTC LSB are taken as its measured LSB
# times 0.9 and 1.1, since the DTC bench gives one LSB a corner.
LSB_SPREAD = (0.9, 1.1)

# The pump bench gives the leakage as a magnitude. It is applied out of
# vctrl, and the longest outage is run once more with it into vctrl.
OUTAGES = [("1 us", 1e-6, -1), ("10 us", 10e-6, -1), ("100 us", 100e-6, -1),
           ("1 ms", 1e-3, -1), ("10 ms", 10e-3, -1), ("100 ms", 100e-3, -1),
           ("100 ms, leakage into vctrl", 100e-3, 1)]
RELOCK_CHANNEL = (7, 63488)


def counted(case, limit_us, run_us):
    """An unmet case whose time meets the limit gets the run's length as its figure."""
    if not case["ok"] and (case["us"] is None or case["us"] <= limit_us):
        case["measured_us"] = case["us"]
        case["us"] = run_us
        case["bound"] = True
    return case


def save(cases, done=False):
    with open(os.environ["TIMELOOP_RESULTS"], "w") as handle:
        json.dump({"done": done, "cases": cases}, handle, indent=1)


@cocotb.test()
async def coldstart(dut):
    values = control.params()
    cases = []
    for label, n_int, frac in COLD_CHANNELS:
        for spread in LSB_SPREAD:
            started = time.process_time()
            lsb = values["dtc_lsb_s"] * spread
            bench = control.make_bench(dut, values, lsb=lsb)
            seconds, record, target = await control.cold_start(bench, n_int, frac)
            name = f"{label}, t_lsb {lsb * 1e12:.1f} ps"
            k_end = record[-1][2] if record else None
            trimmed = await control.trim_status(bench)
            flagged = next((poll for poll, word, _ in record if word["lms_fail"]), None)
            case = {"name": name, "us": None, "ok": False, "k": k_end, "target": target,
                    "lms_fail_us": None if flagged is None else (flagged - bench.release) * 1e6}

            # A gain beyond the bound must end in lms_fail within the limit.
            # The case is still unmet, for that cause.
            if target > control.GAIN_MAX:
                if flagged is not None and flagged - bench.release <= COLD_START_US * 1e-6:
                    case["reason"] = (f"T_ckp / t_lsb {target:.2f} lies beyond K's bound of "
                                      f"{control.GAIN_MAX}, lms_fail set at {case['lms_fail_us']:.2f} us")
                else:
                    case["reason"] = (f"T_ckp / t_lsb {target:.2f} lies beyond K's bound of "
                                      f"{control.GAIN_MAX} and lms_fail was not set within {COLD_START_US} us")
            elif trimmed["trim_fail"]:
                case["reason"] = f"trim training ended flagged at code {trimmed['trim']}"

            # The model's replica scales with the fingers from the DTC bench's
            # trip time at its trained code, so a search that ends elsewhere
            # means that the bench's trim figures do not fit that scaling.
            elif trimmed["trim"] != values["dtc_trim_code"]:
                case["reason"] = (f"trim trained to {trimmed['trim']}, the DTC bench trained "
                                  f"{values['dtc_trim_code']}")
            elif seconds is None:
                lock = bench.lock_since()
                lock_text = "low at the end" if lock is None else f"high from {(lock - bench.release) * 1e6:.2f} us"
                case["reason"] = (f"no lock with K within 1 LSB of {target:.2f} in 60 us "
                                  f"(K {k_end}, lock port {lock_text}, lms_fail {int(flagged is not None)})")
            else:
                case["us"] = seconds * 1e6
                case["ok"] = case["us"] <= COLD_START_US
                case["reason"] = "" if case["ok"] else f"above {COLD_START_US} us"
            case["trim"] = trimmed["trim"]
            case["cpu_s"] = time.process_time() - started
            cases.append(counted(case, COLD_START_US, COLD_RUN_US))
            save(cases)
    save(cases, done=True)
    assert all(case["ok"] for case in cases), "a cold start missed its limit"


@cocotb.test()
async def relock(dut):
    values = control.params()
    cases = []
    n_int, frac = RELOCK_CHANNEL
    for label, outage, leak_sign in OUTAGES:
        started = time.process_time()
        bench = control.make_bench(dut, values, leak_sign=leak_sign)
        seconds, _, _ = await control.cold_start(bench, n_int, frac, run_for=45e-6)
        if seconds is None:
            cases.append({"name": label, "us": RELOCK_RUN_US, "bound": True, "ok": False,
                          "reason": "no cold-start lock before the outage",
                          "cpu_s": time.process_time() - started})
            save(cases)
            continue
        result = await control.relock(bench, outage)
        reasons = []
        if result["relock"] is None:
            reasons.append("no steady lock after the return")
        elif result["relock"] * 1e6 > RELOCK_US:
            reasons.append(f"above {RELOCK_US} us")
        if result["step"] is None or abs(result["step"]) * 1e3 > STEP_MV:
            reasons.append(f"held vctrl step {result['step']}")
        if not result["ref_lost"]:
            reasons.append("ref_lost never set")
        if result["trim_moved"]:
            reasons.append(f"trim moved to {result['trim_moved'][0][1]} after the stop")
        case = {"name": label, "us": None if result["relock"] is None else result["relock"] * 1e6,
                "ok": not reasons, "reason": ", ".join(reasons),
                "step_mv": None if result["step"] is None else result["step"] * 1e3,
                "cpu_s": time.process_time() - started}
        cases.append(counted(case, RELOCK_US, RELOCK_RUN_US))
        save(cases)
    save(cases, done=True)
    assert all(case["ok"] for case in cases), "a relock missed its limit"


# ------------------------------------------------------------------------------
# Parts of a figure test
# ------------------------------------------------------------------------------
# A figure test runs in parts, each an Icarus process of its own, so that the
# parts of a corner can run side by side. In a part's simulation PART_VARIABLE
# ("relock:3") cuts the test of this module down to that part.

PART_VARIABLE = "TIMELOOP_PART"
FIGURE_NAMES = {"coldstart": "coldstart_us", "relock": "relock_us"}

# Python in a part's process must stay on one thread, as the simulator does.
ONE_THREAD = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}


def figure_parts(figures, command):
    """Parts of a figure test as the values each gives to the lists of figures.

    Every relock outage is a part, since the 100 ms outages take some 40 s of
    CPU each. The cold-start cases take about 2 s each and stay in one part.
    """
    if command == "relock":
        return [{"OUTAGES": [outage]} for outage in figures.OUTAGES]
    if command == "coldstart":
        return [{}]
    raise HarnessError(f"no figure test {command}")


def select_figure_part(figures, command, index):
    """The figure test of a figures module, cut down to one of its parts."""
    parts = figure_parts(figures, command)
    if not 0 <= index < len(parts):
        raise HarnessError(f"{command} has no part {index} (parts 0 to {len(parts) - 1})")
    for name, value in parts[index].items():
        setattr(figures, name, value)
    return getattr(figures, command)


def figure_part_count(command):
    return len(figure_parts(sys.modules[__name__], command))


def figure_folder(command, params, folder=None):
    if folder is None and "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / f"timeloop_{command}"
    folder = Path(folder or ROOT / "build" / "timeloop" / "model" / params["corner"] / command).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def part_folder(folder, index):
    return Path(folder) / f"part_{index:02d}"


def run_figure_part(command, index, params_path, folder):
    """One part in its own simulation under folder/part_NN.

    The test writes cases.json there, and run.json records the CPU seconds
    of the build and the simulation. Returns the written cases, or None if
    the part did not finish.
    """
    run_folder = part_folder(folder, index)
    run_folder.mkdir(parents=True, exist_ok=True)
    result_file = run_folder / "cases.json"
    result_file.unlink(missing_ok=True)
    (run_folder / "run.json").unlink(missing_ok=True)
    environment = {"TIMELOOP_PARAMS": str(Path(params_path).resolve()),
                   "TIMELOOP_RESULTS": str(result_file),
                   PART_VARIABLE: f"{command}:{index}", **ONE_THREAD}
    _, cpu = run_cases(run_folder, "bench.logic.figures", [command], environment)
    (run_folder / "run.json").write_text(json.dumps({"cpu_s": cpu}) + "\n")
    return read_part(run_folder)


def read_part(run_folder):
    """Cases that one part wrote, None if it did not finish."""
    try:
        written = json.loads((Path(run_folder) / "cases.json").read_text())
    except (OSError, json.JSONDecodeError):
        return None
    if not isinstance(written, dict) or not written.get("done") or not written.get("cases"):
        return None
    return written["cases"]


def run_figure_parts(command, params_path, folder, jobs=1):
    """Every part as its own process, jobs of them at once."""
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    environment = {**os.environ, **ONE_THREAD, "PYTHONPATH": path}

    def run(index):
        log = part_folder(folder, index).with_suffix(".log")
        log.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as handle:
            subprocess.run([sys.executable, "-m", "bench.logic.figures", command, str(params_path),
                            "--folder", str(folder), "--part", str(index)],
                           stdout=handle, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(run, range(figure_part_count(command))))


# ------------------------------------------------------------------------------
# Figure of a corner
# ------------------------------------------------------------------------------

def model_figures(command, params_path, params, folder=None, jobs=1, run=True):
    """Cold-start or relock figure of one corner, worst over its cases.

    With run false the parts are read from an earlier run into the same
    folder, as the model bench runs them as jobs of its own.
    """
    corner = params["corner"]
    folder = figure_folder(command, params, folder)
    if run:
        try:
            run_figure_parts(command, params_path, folder, jobs)
        except Exception as error:
            print(f"figures: {command} could not run: {error}", file=sys.stderr)
            return 1

    cases, cpu, unfinished = [], 0.0, []
    for index in range(figure_part_count(command)):
        written = read_part(part_folder(folder, index))
        try:
            cpu += json.loads((part_folder(folder, index) / "run.json").read_text())["cpu_s"]
        except (OSError, json.JSONDecodeError, KeyError, TypeError):
            pass
        if written is None:
            unfinished.append(index)
        else:
            cases += written

    limit = LIMITS_US[command]
    failed = False
    for case in cases:
        value = case.get("us")
        measured = case.get("measured_us")
        text = "none" if value is None else f"{value:.2f} us"
        if case.get("bound"):
            text = f"not reached, at least {value:.2f} us (the run's length)"
            if measured is not None:
                text = f"{measured:.2f} us, counted as {value:.2f} us (the run's length) since the case is unmet"
        if case.get("k") is not None:
            text += f", K {case['k']:.2f} for {case['target']:.2f}"
        if case.get("trim") is not None:
            text += f", trim {case['trim']}"
        if case.get("step_mv") is not None:
            text += f", held vctrl step {case['step_mv']:.2f} mV"
        text += f", {case.get('cpu_s', 0):.1f} s CPU"
        print(f"# {command} {case['name']}: {text}{'' if case['ok'] else ', UNMET: ' + case['reason']}")
        failed |= not case["ok"]
    print(f"{command}_cpu_s = {cpu:.0f}")

    # An unmet case whose figure meets the limit would let the row pass.
    passing = [case["name"] for case in cases
               if not case["ok"] and isinstance(case.get("us"), (int, float)) and case["us"] <= limit]
    if passing:
        print(f"figures: {command} case(s) {', '.join(passing)} unmet with a figure within {limit} us",
              file=sys.stderr)
        return 1
    if unfinished or not cases:
        where = ", ".join(str(part_folder(folder, index) / "run0" / "cocotb.log") for index in unfinished)
        print(f"figures: {command} did not finish at {corner}: no results from {where or folder}",
              file=sys.stderr)
        return 1

    # A case that missed its limit still has a figure, so the row judges it.
    # Only a run that could not finish gives no figure.
    if failed:
        print(f"# {command} at {corner}: {sum(not case['ok'] for case in cases)} case(s) unmet")
    print(f"{FIGURE_NAMES[command]} = {worst(case['us'] for case in cases):.2f}")
    return 0


def worst(values):
    """Largest of the figures, HarnessError if there are none or one is missing."""
    values = list(values)
    if not values or any(value is None or not math.isfinite(value) for value in values):
        raise HarnessError("a case has no figure")
    return max(values)


# ------------------------------------------------------------------------------
# One part as cocotb's test module
# ------------------------------------------------------------------------------
if __name__ == "bench.logic.figures" and os.environ.get(PART_VARIABLE):
    _command, _, _index = os.environ[PART_VARIABLE].partition(":")
    select_figure_part(sys.modules[__name__], _command, int(_index))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bench.logic.figures")
    commands = parser.add_subparsers(dest="command", required=True)

    for name in ("coldstart", "relock"):
        command = commands.add_parser(name)
        command.add_argument("params")
        command.add_argument("--folder", default=None)
        command.add_argument("--jobs", type=int, default=1,
                             help="parts side by side, each in a single-threaded process of its own")
        which = command.add_mutually_exclusive_group()
        which.add_argument("--part", type=int, help="run this part alone, into FOLDER/part_NN")
        which.add_argument("--merge", action="store_true",
                           help="print the figure from the parts already run into FOLDER")

    parts = commands.add_parser("parts")
    parts.add_argument("figure", choices=("coldstart", "relock"))

    args = parser.parse_args(argv)
    try:
        if args.command == "parts":
            print(f"parts = {figure_part_count(args.figure)}")
            return 0
        params = load_params(args.params)
        if args.part is None:
            return model_figures(args.command, args.params, params, args.folder,
                                 jobs=args.jobs, run=not args.merge)
        folder = figure_folder(args.command, params, args.folder)
        if run_figure_part(args.command, args.part, args.params, folder) is None:
            print(f"figures: {args.command} part {args.part} did not finish "
                  f"(see {part_folder(folder, args.part)})", file=sys.stderr)
            return 1
    except (TimeLoopError, HarnessError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
