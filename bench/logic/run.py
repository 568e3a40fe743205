# ==============================================================================
# run.py  build the logic and run every cocotb case
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fulcrum.harness import read_results, run_cases  # noqa: E402
from bench.logic.cases import CASE_WEIGHTS, CASES, LISTED_MISSES  # noqa: E402
from bench.logic.gate_share import report as gate_report  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "logic_params_tt.json"


def main():
    parser = argparse.ArgumentParser(prog="python3 bench/logic/run.py")
    parser.add_argument("--params", default=None)
    parser.add_argument("--folder", default=str(ROOT / "build" / "timeloop" / "logic"))
    # One Icarus process a core: the bench runs niced, so beside the loop
    # bench's transistor runs it takes only idle cores, and in the fault
    # phase, where it runs alone, it takes them all.
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--cases", default=None, help="comma-separated subset")
    args = parser.parse_args()
    if args.jobs < 1:
        print(f"logic: --jobs must be 1 or more, not {args.jobs}", file=sys.stderr)
        return 1

    params = Path(args.params) if args.params else PARAMS
    if not params.exists():
        print(f"logic: no parameter file {params}", file=sys.stderr)
        return 1
    print(f"# parameters {params.relative_to(ROOT) if params.is_relative_to(ROOT) else params}")

    names = args.cases.split(",") if args.cases else list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(f"logic: unknown case {', '.join(unknown)}", file=sys.stderr)
        return 1
    unlisted = [name for name in LISTED_MISSES if name not in CASES]
    if unlisted:
        print(f"logic: listed miss {', '.join(unlisted)} is no case of the bench", file=sys.stderr)
        return 1

    environment = {"TIMELOOP_PARAMS": str(params.resolve())}
    try:
        outcome, cpu = run_cases(args.folder, "bench.logic.cases", names, environment, jobs=args.jobs,
                                 weights=CASE_WEIGHTS)
    except Exception as error:
        print(f"logic: the bench could not run: {error}", file=sys.stderr)
        return 1

    # A case without a result crashed its simulator, so the bench did not run whole.
    folder = Path(args.folder)
    recorded, seconds = {}, {}
    for run_folder in sorted(folder.glob("run*")):
        recorded.update(read_results(run_folder / "results.xml"))
        seconds.update(read_results(run_folder / "results.xml", "time"))
    # A listed miss that fails is reported but not counted. One that passes
    # is a stale entry and counts, and so does a case without a result.
    missing = [name for name in names if name not in recorded]
    failures, listed = 0, 0
    for name in names:
        took = f" ({seconds[name]:.1f} s)" if name in seconds else ""
        if name in missing:
            state = "no result"
        elif name in LISTED_MISSES:
            state = "FAILED, listed miss" if not outcome[name] else "pass, STALE listed miss"
        else:
            state = "pass" if outcome[name] else "FAILED"
        if name in LISTED_MISSES and not outcome[name] and name not in missing:
            listed += 1
            state += f": {LISTED_MISSES[name]}"
        elif not outcome[name] or name in LISTED_MISSES:
            failures += 1
        print(f"# case {name}: {state}{took}")
    # A track-gate share that could not be measured counts as a failure, so
    # the bench still prints its figure when a planted fault breaks track.
    failures += gate_report(folder, args.jobs)
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"logic_cpu_s = {cpu:.0f}")
    if missing:
        print(f"logic: no result for {', '.join(missing)} (see {folder}/run*/cocotb.log)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
