# ==============================================================================
# run.py  build the logic and run every cocotb case
# ==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fulcrum.harness import read_results, run_cases  # noqa: E402
from bench.logic.cases import CASES  # noqa: E402

PARAMS   = ROOT / "tests" / "cases" / "model_params_inl_tt.json"
STAND_IN = ROOT / "tests" / "cases" / "timeloop_params_tt.json"


def main():
    parser = argparse.ArgumentParser(prog="python3 bench/logic/run.py")
    parser.add_argument("--params", default=None)
    parser.add_argument("--folder", default=str(ROOT / "build" / "timeloop" / "logic"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--cases", default=None, help="comma-separated subset")
    args = parser.parse_args()

    params = Path(args.params) if args.params else (PARAMS if PARAMS.exists() else STAND_IN)
    if not params.exists():
        print(f"logic: no parameter file {params}", file=sys.stderr)
        return 1
    print(f"# parameters {params.relative_to(ROOT) if params.is_relative_to(ROOT) else params}")

    names = args.cases.split(",") if args.cases else list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(f"logic: unknown case {', '.join(unknown)}", file=sys.stderr)
        return 1

    environment = {"TIMELOOP_PARAMS": str(params.resolve())}
    try:
        outcome, cpu = run_cases(args.folder, "bench.logic.cases", names, environment, jobs=args.jobs)
    except Exception as error:
        print(f"logic: the bench could not run: {error}", file=sys.stderr)
        return 1

    # A case without a result crashed its simulator, so the bench did not run whole.
    folder = Path(args.folder)
    recorded, seconds = {}, {}
    for run_folder in sorted(folder.glob("run*")):
        recorded.update(read_results(run_folder / "results.xml"))
        seconds.update(read_results(run_folder / "results.xml", "time"))
    missing = [name for name in names if name not in recorded]
    for name in names:
        state = "pass" if outcome[name] else ("no result" if name in missing else "FAILED")
        took = f" ({seconds[name]:.1f} s)" if name in seconds else ""
        print(f"# case {name}: {state}{took}")
    print(f"failures = {sum(not outcome[name] for name in names)}")
    print(f"logic_cpu_s = {cpu:.0f}")
    if missing:
        print(f"logic: no result for {', '.join(missing)} (see {folder}/run*/cocotb.log)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
