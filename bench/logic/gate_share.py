# ==============================================================================
# gate_share.py  share of track time with the LMS update gate open
# ==============================================================================

import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import cocotb

from bench.logic import control

ROOT             = Path(__file__).resolve().parents[2]
CORNERS          = ("tt", "slow", "fast")
RESULTS_VARIABLE = "GATE_SHARE_RESULTS"

# The ten-cycle run's channel and the lock channel, each observed for a
# fixed time in track after its cold start
CHANNELS = [
    ("7 + 23/32", 7, 47104),
    ("7 + 31/32", 7, 63488),
]
COLD_RUN  = 45e-6
TRACK_RUN = 40e-6


class GateShareError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def open_share(samples):
    """Share of track cycles with the gate open, from (in_track, gate_open) per ckdiv cycle."""
    track = 0
    opened = 0
    for index, sample in enumerate(samples):
        if not isinstance(sample, (tuple, list)) or len(sample) != 2 or any(
                isinstance(value, bool) or value not in (0, 1) for value in sample):
            raise GateShareError(f"sample {index} is not a pair of 0 or 1: {sample!r}")
        in_track, gate_open = sample
        track += in_track
        opened += in_track and gate_open
    if track == 0:
        raise GateShareError("no cycle in track, so no share")
    return opened / track


def lowest(shares):
    """Smallest share of a corner's channels, GateShareError if there are none."""
    shares = list(shares)
    if not shares or any(not isinstance(share, float) or not 0.0 <= share <= 1.0 for share in shares):
        raise GateShareError(f"shares must be fractions from 0 to 1: {shares!r}")
    return min(shares)


def parameter_file(corner):
    return ROOT / "tests" / "cases" / f"logic_params_{corner}.json"


# ------------------------------------------------------------------------------
# cocotb test
# ------------------------------------------------------------------------------

@cocotb.test()
async def track_gate_share(dut):
    values = control.params()
    results = []
    for label, n_int, frac in CHANNELS:
        bench = control.make_bench(dut, values)
        samples = []

        def watch(bench, event, samples=samples):
            if event.pin == "ckdiv" and event.value == 0:
                in_track = int(control.sequencer_state(bench) == control.TRACK)
                samples.append((in_track, int(bench.dut.gain_loop.informed.value)))

        await control.start(bench, n_int, frac)
        await control.poll(bench, bench.release + COLD_RUN, every=5e-6)
        bench.watchers.append(watch)
        await bench.run(bench.now() + TRACK_RUN)
        results.append({"channel": label, "share": open_share(samples),
                        "track_cycles": sum(in_track for in_track, _ in samples)})
    Path(os.environ[RESULTS_VARIABLE]).write_text(json.dumps(results) + "\n")


# ------------------------------------------------------------------------------
# Report beside the bench's cases
# ------------------------------------------------------------------------------

def report(folder, jobs=1):
    """Prints the lowest open share of each corner. Returns 1 if a corner gave none."""
    from fulcrum.harness import run_cases

    def run(corner):
        params = parameter_file(corner)
        if not params.exists():
            return corner, None, f"no parameter file {params.relative_to(ROOT)}"
        # The simulator runs in a folder of its own, so every path is absolute.
        run_folder = (Path(folder) / f"gate_{corner}").resolve()
        out = run_folder / "shares.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.unlink(missing_ok=True)
        run_cases(run_folder, "bench.logic.gate_share", ["track_gate_share"],
                  {"TIMELOOP_PARAMS": str(params), RESULTS_VARIABLE: str(out)})
        try:
            return corner, json.loads(out.read_text()), None
        except (OSError, json.JSONDecodeError):
            return corner, None, f"no shares (see {run_folder}/run0/cocotb.log)"

    status = 0
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(CORNERS)))) as pool:
        outcomes = list(pool.map(run, CORNERS))
    for corner, results, problem in outcomes:
        if problem is None:
            try:
                for result in results:
                    print(f"# track gate at {corner}, {result['channel']}: open {100 * result['share']:.1f} % "
                          f"of {result['track_cycles']} track cycles")
                print(f"track_gate_open_pct_{corner} = {100 * lowest(r['share'] for r in results):.1f}")
                continue
            except (GateShareError, KeyError, TypeError) as error:
                problem = str(error)
        print(f"logic: track gate share at {corner}: {problem}", file=sys.stderr)
        status = 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"track_gate_cpu_s = {cpu:.0f}")
    return status
