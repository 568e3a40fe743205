# ==============================================================================
# harness.py  cocotb coupling of the time loop to the control logic
# ==============================================================================

import math
import os
import resource
import subprocess
import sys
from collections import deque
from pathlib import Path

from fulcrum.timeloop import CKDIV_HIGH, Reference, TimeLoop

ROOT = Path(__file__).resolve().parents[1]
RTL_TOP = "fulcrum_logic"

# logic outputs that act on the core, and the ckdiv-domain status ports
CORE_OUTPUTS = ("bias_enable", "pump_enable", "pfd_reset", "limit", "sync", "pre", "icp", "bnd", "n", "code",
                "trim")
STATUS_PORTS = ("lock", "ref_lost")
OTHER_OUTPUTS = ("m", "mld", "oe", "reg_read_data")

# outputs whose changes are kept with their time and vctrl
TRACED = CORE_OUTPUTS[:8] + ("trim",) + STATUS_PORTS + ("oe",)

FREE_RUN_GAP   = 10e-6
FREE_RUN_GUARD = 2e-6
SEGMENT        = 50e-6
SEGMENT_TIED   = 1e-6
TIE_SETTLE     = 20e-6
PS             = 1e-12


class HarnessError(Exception):
    pass


def rtl_sources():
    """SystemVerilog sources of fulcrum_logic, as rtl/rtl.mk lists them."""
    try:
        listing = subprocess.run(["make", "-s", "-f", "rtl/rtl.mk", "fulcrum_sources"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError) as error:
        raise HarnessError(f"no source list from rtl/rtl.mk: {error}") from error
    sources = [ROOT / name for name in listing]
    if not any(path.name == "fulcrum_logic.sv" for path in sources):
        raise HarnessError("rtl/rtl.mk lists no fulcrum_logic.sv")
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise HarnessError(f"missing RTL source {', '.join(missing)}")
    return sources


# ------------------------------------------------------------------------------
# Bench around one DUT
# ------------------------------------------------------------------------------

class Bench:
    """Drives fulcrum_logic from the time loop's edges and feeds its outputs back.

    The loop's time and the simulator's time are the same, rounded to the
    picosecond where the logic sees an edge. Long reference gaps with the
    pump off are free-run: ckdiv is a cocotb clock at the held frequency,
    restarted as the filter state moves.
    """

    def __init__(self, dut, params, reference=None, lsb=None, bbpd_offset=None, bbpd_noise=None,
                 offset_to_lock_point=False, leak_sign=-1, vctrl=None, seed=None):
        import cocotb
        from cocotb.triggers import ReadOnly, Timer
        self._cocotb, self._read_only, self._timer = cocotb, ReadOnly, Timer
        self.dut = dut
        self.params = params

        # Cases share one simulation, so a bench starts at the present time
        # and its reference windows count from there.
        self.origin = self.now()
        options = {} if seed is None else {"seed": seed}
        self.reference = reference or Reference(params["f_ref_hz"], first=100e-9)
        self.reference.first += self.origin
        self.reference.windows = [(start + self.origin, stop + self.origin)
                                  for start, stop in self.reference.windows]
        self.loop = TimeLoop(params, reference=self.reference, lsb=lsb, bbpd_offset=bbpd_offset,
                             bbpd_noise=bbpd_noise, offset_to_lock_point=offset_to_lock_point,
                             vctrl=vctrl, leak_sign=leak_sign, **options)
        self.loop.time = self.origin
        self.lsb = self.loop.dtc.lsb
        self.pins = {name: getattr(dut, name) for name in CORE_OUTPUTS + STATUS_PORTS + OTHER_OUTPUTS}
        self.outputs = {}
        self.samples = []
        self.changes = []
        self.unknown = []
        self.operations = deque()
        self.operation = None
        self.watchers = []
        self.after_read = False
        self.last_pre_change = -math.inf
        self.free_run_seconds = 0.0

    # --------------------------------------------------------------------------
    # time
    # --------------------------------------------------------------------------
    def now(self):
        from cocotb.simtime import get_sim_time
        return get_sim_time("ps") * PS

    async def _wait(self, moment):
        from cocotb.simtime import get_sim_time
        now = get_sim_time("ps")
        target = int(round(moment / PS))
        if self.after_read:
            target = max(target, now + 1)
        if target > now:
            await self._timer(target - now, "ps")
        self.after_read = False

    # --------------------------------------------------------------------------
    # outputs
    # --------------------------------------------------------------------------
    def read_outputs(self):
        values = {}
        for name, pin in self.pins.items():
            try:
                values[name] = int(pin.value)
            except ValueError:
                self.unknown.append((self.now(), name, str(pin.value)))
                raise HarnessError(f"{name} is unknown ({pin.value}) at {self.now() * 1e6:.3f} us") from None
        changed = {name: values[name] for name in CORE_OUTPUTS if self.outputs.get(name) != values[name]}
        if "pre" in changed:
            self.last_pre_change = self.now()
        for name in TRACED:
            if self.outputs.get(name) != values[name]:
                self.changes.append((self.now(), name, values[name], self.loop.vctrl))
        self.outputs = values
        if changed:
            self.loop.set_controls(**changed)
        return values

    async def _settle_and_read(self):
        await self._read_only()
        self.after_read = True
        return self.read_outputs()

    # --------------------------------------------------------------------------
    # reset
    # --------------------------------------------------------------------------
    async def reset(self, release=200e-9):
        """rst_n low from the bench's origin, released release seconds later."""
        release += self.origin
        dut = self.dut

        # A case that ended without lock leaves the simulator in its read-only
        # phase, where no input may be written, so step out of it first.
        try:
            dut.rst_n.value = 0
        except RuntimeError:
            await self._timer(1, "ps")
        for name, value in (("rst_n", 0), ("refclk", 0), ("ckdiv", 0), ("wide", 0), ("bbq", 0),
                            ("late", self.loop.late_pin), ("reg_write", 0), ("reg_address", 0),
                            ("reg_write_data", 0)):
            getattr(dut, name).value = value
        await self._timer(1, "ps")
        await self._settle_and_read()
        await self.run(release)
        await self._wait(release)
        dut.rst_n.value = 1
        self.release = release
        await self._settle_and_read()

    # --------------------------------------------------------------------------
    # registers
    # --------------------------------------------------------------------------
    async def write(self, address, data, timeout=20e-6):
        operation = {"write": True, "address": address, "data": data, "done": False}
        self.operations.append(operation)
        await self.run(self.now() + timeout, stop=lambda: operation["done"])
        if not operation["done"]:
            raise HarnessError(f"register write to {address} did not complete (ref stopped?)")

    async def read(self, address, timeout=20e-6):
        operation = {"write": False, "address": address, "data": 0, "done": False}
        self.operations.append(operation)
        await self.run(self.now() + timeout, stop=lambda: operation["done"])
        if not operation["done"]:
            raise HarnessError(f"register read of {address} did not complete (ref stopped?)")
        return operation["value"]

    def _register_fall(self):
        dut = self.dut
        if self.operation is not None and self.operation["done"]:
            self.operation = None
            dut.reg_write.value = 0
        if self.operation is None and self.operations:
            self.operation = self.operations.popleft()
            dut.reg_address.value = self.operation["address"]
            dut.reg_write_data.value = self.operation["data"]
            dut.reg_write.value = int(self.operation["write"])
            self.operation["armed"] = True

    def _register_rise(self):
        if self.operation is not None and self.operation.get("armed") and not self.operation["done"]:
            self.operation["value"] = self.outputs["reg_read_data"]
            self.operation["done"] = True

    # --------------------------------------------------------------------------
    # event loop
    # --------------------------------------------------------------------------
    async def run(self, until, stop=None):
        """Run the closed loop to the time until, or until stop() is true."""
        while True:
            if stop is not None and stop():
                return True
            event = self.loop.advance(until=until)
            if event is None:
                await self._wait(until)
                return stop() if stop is not None else False
            await self._wait(event.time)
            getattr(self.dut, event.pin).value = event.value
            if event.pin == "refclk" and event.value == 0:
                self._register_fall()
            if event.pin in ("refclk", "ckdiv"):
                values = await self._settle_and_read()
                if event.pin == "refclk" and event.value == 1:
                    self._register_rise()
                if event.pin == "ckdiv" and event.value == 1:
                    self.samples.append((event.time, values["lock"], values["ref_lost"],
                                         values["n"], values["code"], self.loop.vctrl))
                for watcher in list(self.watchers):
                    watcher(self, event)
                if event.pin == "ckdiv" and event.value == 1 and self._outage_ahead(until):
                    await self._free_run(until)

    def _outage_ahead(self, until):
        if self.outputs.get("pump_enable", 1) or self.operation is not None or self.operations:
            return False
        gap_end = min(self.reference.next_edge(self.loop.time), until)
        return gap_end - self.loop.time > FREE_RUN_GAP

    async def _free_run(self, until):
        """ckdiv as a cocotb clock through a reference gap, in segments.

        It starts on a ckdiv rising edge. Every segment stops halfway through
        a low phase, where the filter state is brought up to date and the
        next segment's period is taken, so ckdiv stays whole across them.
        """
        from cocotb.clock import Clock
        gap_end = min(self.reference.next_edge(self.loop.time), until) - FREE_RUN_GUARD
        started = self.loop.time
        await self._timer(1, "ps")
        self.after_read = False
        while True:
            period = self.loop.ckdiv_period()
            if not math.isfinite(period):
                raise HarnessError("free run with a stopped oscillator")
            period_ps = max(int(round(period / PS)), 4)
            high_ps = min(max(int(round(CKDIV_HIGH * period / self.loop.count / PS)), 1), period_ps - 2)
            half_low_ps = (period_ps - high_ps) // 2
            tied = self.now() - self.last_pre_change < TIE_SETTLE
            length = SEGMENT_TIED if tied else SEGMENT
            cycles = max(1, int(min(length, gap_end - self.now()) / (period_ps * PS)))
            last = self.now() + (cycles + 1) * period_ps * PS > gap_end

            clock = Clock(self.dut.ckdiv, period_ps, "ps", period_high=high_ps, impl="gpi")
            clock.start(start_high=True)
            await self._timer(cycles * period_ps - half_low_ps, "ps")
            clock.stop()
            self.loop.free_run(self.now() - self.loop.time, reload_in=half_low_ps * PS)

            values = await self._settle_and_read()
            self.samples.append((self.now(), values["lock"], values["ref_lost"], values["n"],
                                 values["code"], self.loop.vctrl))
            if last or values["pump_enable"]:
                break
            await self._timer(half_low_ps, "ps")
            self.loop.free_run(self.now() - self.loop.time)
            self.after_read = False
        self.free_run_seconds += self.now() - started

    # --------------------------------------------------------------------------
    # traces
    # --------------------------------------------------------------------------
    def first_change(self, name, value, after=0.0):
        """Time and vctrl of the first change of an output to value after a time."""
        for time, which, level, vctrl in self.changes:
            if which == name and level == value and time >= after:
                return time, vctrl
        return None

    def lock_since(self):
        """Time from which the lock port has stayed high, None if it is low now."""
        since = None
        for time, lock, *_ in self.samples:
            if lock and since is None:
                since = time
            elif not lock:
                since = None
        return since


# ------------------------------------------------------------------------------
# Icarus build and cocotb runs
# ------------------------------------------------------------------------------

def build(folder):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=RTL_TOP, build_dir=folder, always=True,
                 timescale=("1ns", "1ps"), build_args=["-g2012"],
                 log_file=Path(folder) / "build.log")
    return runner


def split_cases(testcases, jobs, weights=None):
    """Cases in up to jobs groups of about equal weight, heaviest placed first.

    Without weights every case weighs the same and the groups take turns.
    """
    weights = weights or {}
    groups = [[] for _ in range(max(1, jobs))]
    loads = [0.0] * len(groups)
    for case in sorted(testcases, key=lambda case: -weights.get(case, 1.0)):
        lightest = loads.index(min(loads))
        groups[lightest].append(case)
        loads[lightest] += weights.get(case, 1.0)
    return [group for group in groups if group]


def run_cases(folder, module, testcases, environment, jobs=1, weights=None):
    """Run cocotb test cases of one module in up to jobs Icarus processes.

    Returns {case: passed} from the results files, and the CPU seconds that
    the processes used. A case that left no result counts as failed.
    """
    folder = Path(folder).resolve()
    build_folder = folder / "sim_build"
    build(build_folder)
    groups = split_cases(testcases, jobs, weights)
    processes = []
    for index, group in enumerate(groups):
        run_folder = folder / f"run{index}"
        run_folder.mkdir(parents=True, exist_ok=True)
        command = [sys.executable, "-m", "fulcrum.harness", "simulate", str(build_folder), str(run_folder),
                   module, ",".join(group)]
        log = open(run_folder / "cocotb.log", "w")
        path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
        processes.append((subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT,
                                           env={**os.environ, **environment, "PYTHONPATH": path},
                                           cwd=ROOT), log, run_folder))
    for process, log, _ in processes:
        process.wait()
        log.close()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = {}
    for _, _, run_folder in processes:
        results.update(read_results(run_folder / "results.xml"))
    outcome = {case: results.get(case, False) for case in testcases}
    return outcome, cpu.ru_utime + cpu.ru_stime


def read_results(path, field="passed"):
    """{case: passed} from a cocotb results file, or {case: seconds} for field "time".

    A missing or unreadable file gives no cases, so its cases count as not run.
    """
    import xml.etree.ElementTree as tree
    if not Path(path).exists():
        return {}
    try:
        root = tree.parse(path).getroot()
    except tree.ParseError:
        return {}
    results = {}
    for case in root.iter("testcase"):
        name = case.get("name", "")
        if field == "time":
            try:
                results[name] = float(case.get("time", ""))
            except ValueError:
                continue
        else:
            results[name] = case.find("failure") is None and case.find("error") is None
    return results


def simulate(build_folder, run_folder, module, testcases):
    from cocotb_tools.runner import get_runner
    build_folder, run_folder = Path(build_folder).resolve(), Path(run_folder).resolve()
    runner = get_runner("icarus")
    runner.test(test_module=module, hdl_toplevel=RTL_TOP, hdl_toplevel_lang="verilog",
                build_dir=build_folder, test_dir=run_folder,
                testcase=testcases.split(","), results_xml=str(run_folder / "results.xml"),
                timescale=("1ns", "1ps"), seed=1)


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "simulate":
        simulate(*sys.argv[2:])
    else:
        print("usage: python3 -m fulcrum.harness simulate BUILD RUN MODULE CASES", file=sys.stderr)
        sys.exit(2)
