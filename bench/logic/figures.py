# ==============================================================================
# figures.py  cold-start and relock figures of one corner
# ==============================================================================

import json
import os
import time

import cocotb

from bench.logic import control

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
