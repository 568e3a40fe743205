# ==============================================================================
# timeloop.py  event-driven phase-domain time loop
# ==============================================================================

import argparse
import bisect
import heapq
import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fulcrum import params as model_params
from fulcrum.modulator import ACC_BITS, gain_word, register_trace

LADDER_STEPS  = 16
CKDIV_HIGH    = 3
LATE_DELAY    = 0.2e-9
SYNC_LIMIT    = 16
MAX_SUBSTEP   = 5e-9
PHASE_TOL     = 1e-9
SEED          = 20261222

# logic reset and PFD release of the settling run
LOGIC_START   = 260e-9
RELEASE       = 325e-9


class TimeLoopError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def check_params(params):
    """The checked copy of a parameter dict, TimeLoopError if a key is bad."""
    try:
        return model_params.validate(params)
    except model_params.ParamsError as error:
        raise TimeLoopError(str(error)) from error


def load_params(path):
    """Model parameters of one corner from their JSON file."""
    try:
        return model_params.load(path)
    except model_params.ParamsError as error:
        raise TimeLoopError(str(error)) from error


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

class LoopFilter:
    """R1 in series with C1, C2 across, driven by a current held constant.

    vctrl is the voltage on C2 and vzero the voltage on C1. With the pump
    alone, the total charge Q = C2 vctrl + C1 vzero grows as I t and the
    difference d = vctrl - vzero relaxes with tau = R1 C1 C2 / (C1 + C2)
    towards I R1 C1 / (C1 + C2). A ladder tie adds a conductance to a tap,
    and the two-pole solution is then taken from the eigenvalues.
    """

    def __init__(self, r1, c1, c2, ladder_ohm, vctrl=0.0, vzero=None):
        self.r1, self.c1, self.c2, self.ladder_ohm = r1, c1, c2, ladder_ohm
        self.vctrl = vctrl
        self.vzero = vctrl if vzero is None else vzero
        self.total = c1 + c2
        self.tau = r1 * c1 * c2 / self.total

        # tied system x' = A x + b
        g1, gl = 1.0 / r1, 1.0 / ladder_ohm
        self.a = np.array([[-(g1 + gl) / c2, g1 / c2], [g1 / c1, -g1 / c1]])
        eigenvalues, vectors = np.linalg.eig(self.a)
        self.eigenvalues = eigenvalues.real
        self.vectors = vectors.real
        self.inverse_vectors = np.linalg.inv(self.vectors)

    def solve(self, h, current, tap=None):
        """State (vctrl, vzero) after h seconds, without committing it."""
        if tap is None:
            charge = self.c2 * self.vctrl + self.c1 * self.vzero + current * h
            settled = current * self.r1 * self.c1 / self.total
            difference = settled + (self.vctrl - self.vzero - settled) * math.exp(-h / self.tau)
            return ((charge + self.c1 * difference) / self.total,
                    (charge - self.c2 * difference) / self.total)

        # x(h) = x_inf + V exp(L h) V^-1 (x0 - x_inf), x_inf = -A^-1 b
        drive = np.array([(current + tap / self.ladder_ohm) / self.c2, 0.0])
        final = -np.linalg.solve(self.a, drive)
        offset = self.inverse_vectors @ (np.array([self.vctrl, self.vzero]) - final)
        state = final + self.vectors @ (np.exp(self.eigenvalues * h) * offset)
        return float(state[0]), float(state[1])

    def advance(self, h, current, tap=None):
        self.vctrl, self.vzero = self.solve(h, current, tap)
        return self.vctrl


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

class Oscillator:
    """Ring frequency of each band, interpolated between its tuning points."""

    def __init__(self, bands, vdd):
        self.vdd = vdd
        self.curves = {}
        for band, points in bands.items():
            points = sorted((float(v), float(f)) for v, f in points)
            self.curves[int(band)] = ([v for v, _ in points], [f for _, f in points])

    def frequency(self, band, vctrl):
        if band not in self.curves:
            raise TimeLoopError(f"band {band} has no tuning points")
        volts, hertz = self.curves[band]
        vctrl = min(max(vctrl, 0.0), self.vdd)

        # linear beyond the end points, from the end segments
        index = min(max(bisect.bisect_right(volts, vctrl), 1), len(volts) - 1)
        v0, v1 = volts[index - 1], volts[index]
        f0, f1 = hertz[index - 1], hertz[index]
        value = f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)
        return max(value, 0.05 * min(hertz))

    def gain(self, band, vctrl, step=1e-3):
        return (self.frequency(band, vctrl + step) - self.frequency(band, vctrl - step)) / (2 * step)

    def vctrl_for(self, band, f_vco):
        """vctrl at which a band runs at f_vco, or None outside its points."""
        volts, hertz = self.curves[band]
        for v0, v1, f0, f1 in zip(volts, volts[1:], hertz, hertz[1:]):
            if min(f0, f1) <= f_vco <= max(f0, f1) and f1 != f0:
                return v0 + (f_vco - f0) * (v1 - v0) / (f1 - f0)
        return None


# ------------------------------------------------------------------------------
# DTC, phase detectors and pump
# ------------------------------------------------------------------------------

class Dtc:
    """Delay from the counter edge to fbdtc, and the replica ramp's trip time.

        t = t_0 + t_lsb(trim) (code + INL(code))
        t_lsb(trim) = t_lsb (base + trained) / (base + trim)

    trim counts the sink fingers added to the base ones, so the ramp's slope
    is proportional to base + trim. t_lsb is the LSB at the trained code,
    the bench's own or the one a case gives, and the replica's trip time
    scales from the bench's figure at that code in the same way. t_0 holds
    the counter's delay and does not scale. INL(code) is the DTC bench's
    deviation from its endpoint line, linear between the measured codes. The
    memory term is added to an edge whose count was longer than the one
    before it, which is how the N = 7 and 8 sequence of the DTC bench
    spreads the delay at a fixed code.
    """

    def __init__(self, params, lsb=None, rng=None):
        self.lsb = params["dtc_lsb_s"] if lsb is None else lsb
        self.offset = params["divider_delay_s"]
        self.memory = params["dtc_memory_s"]
        self.noise = params["dtc_noise_s_rms"]
        self.trained = trim_figure(params, "dtc_trim_code")
        self.base = trim_figure(params, "dtc_trim_base")
        self.replica = trim_figure(params, "dtc_replica_s")
        self.window = trim_figure(params, "dtc_late_window_s")
        self.rng = rng or random.Random(SEED)
        self.inl = inl_per_code(params)

    def scale(self, trim=None):
        """Delay per LSB at trim over the one at the trained code."""
        if trim is None:
            return 1.0
        if not 0 <= trim <= 31:
            raise TimeLoopError(f"DTC trim {trim} outside 5 bits")
        return (self.base + self.trained) / (self.base + trim)

    def lsb_at(self, trim=None):
        return self.lsb * self.scale(trim)

    def late(self, trim, elapsed, period):
        """Whether the replica started at trim has not tripped after elapsed seconds.

        The replica is judged over the window in a whole reference period,
        and a longer gap between its start and the judging edge adds to it.
        """
        return self.replica * self.scale(trim) > self.window + (elapsed - period)

    def delay(self, code, count=0, previous_count=0, trim=None):
        if not 0 <= code <= 127:
            raise TimeLoopError(f"DTC code {code} outside 7 bits")
        value = self.offset + self.lsb_at(trim) * (code + self.inl[code])
        if count > previous_count > 0:
            value += self.memory
        if self.noise > 0:
            value += self.rng.gauss(0.0, self.noise)
        return value


def trim_figure(params, key):
    value = params.get(key)
    if value is None:
        raise TimeLoopError(f"the parameters hold no {key}, a figure of the DTC bench's trim training")
    return value


def ladder_resistance(params):
    """Thevenin resistance of the preset ladder and its tap switches, from the ladder bench."""
    value = params.get("ladder_ohm")
    if value is None:
        raise TimeLoopError("the parameters hold no ladder_ohm, the ladder bench's resistance at a tap")
    return value


def bbpd_noise_of(params):
    value = params.get("bbpd_noise_s_rms")
    if value is None:
        raise TimeLoopError("the parameters hold no bbpd_noise_s_rms")
    return value


def inl_per_code(params):
    """INL in LSB at each of the 128 codes."""
    table = params.get("dtc_inl_code_lsb")
    if table is None:
        raise TimeLoopError("the parameters hold no dtc_inl_code_lsb, the DTC bench's INL per code")
    measured, values = zip(*table)
    return [float(value) for value in np.interp(range(128), measured, values)]


class Bbpd:
    """Sampling flip-flop: ref sampled on the rising edge of fbdtc.

    q = 1 means that the reference edge came first (feedback late). The
    hysteresis is the bbpd bench's: the decision skew after q = 1 minus the
    one after q = 0, so a negative value keeps the previous decision.
    """

    def __init__(self, offset, hysteresis, noise=0.0, rng=None):
        self.offset, self.hysteresis, self.noise = offset, hysteresis, noise
        self.q = 0
        self.rng = rng or random.Random(SEED + 1)

    def decide(self, skew):
        """skew = t_fbdtc - t_ref of the nearest reference edge, None if ref is stopped."""
        if skew is None:
            self.q = 0
            return self.q
        threshold = self.offset + (0.5 if self.q else -0.5) * self.hysteresis
        if self.noise > 0:
            threshold += self.rng.gauss(0.0, self.noise)
        self.q = int(skew > threshold)
        return self.q


class Pfd:
    """Tristate PFD with delayed reset, lim cap and the wide flag.

    Both pulses end one reset pulse after the later edge. With lim high a
    pulse stops driving the pump after the cap, while its flip-flop stays
    set. Each flip-flop is sampled one reset pulse plus the wide threshold
    after it was set, and wide is the OR of the two samples.
    """

    def __init__(self, reset_pulse, wide_threshold, lim_cap):
        self.reset_pulse, self.wide_threshold, self.lim_cap = reset_pulse, wide_threshold, lim_cap
        self.set = {"up": None, "dn": None}
        self.capped = {"up": False, "dn": False}
        self.sample = {"up": 0, "dn": 0}
        self.generation = {"up": 0, "dn": 0}

    def clear(self):
        for side in ("up", "dn"):
            self.set[side] = None
            self.capped[side] = False
            self.generation[side] += 1

    def edge(self, side, time, limit):
        """Set one flip-flop; returns the timed follow-ups as (time, kind, side, generation)."""
        if self.set[side] is not None:
            return []
        self.set[side] = time
        self.capped[side] = False
        self.generation[side] += 1
        generation = self.generation[side]
        follow = [(time + self.reset_pulse + self.wide_threshold, "wide_sample", side, generation)]
        if limit:
            follow.append((time + self.lim_cap, "lim_cap", side, generation))
        other = "dn" if side == "up" else "up"
        if self.set[other] is not None:
            follow.append((time + self.reset_pulse, "reset", None, (self.generation["up"], self.generation["dn"])))
        return follow

    def active(self, side):
        return self.set[side] is not None and not self.capped[side]

    @property
    def wide(self):
        return int(self.sample["up"] or self.sample["dn"])


class Pump:
    """Pump currents by icp code, leakage and lock point.

    The bench gives the leakage as a magnitude. It is applied as a current
    out of vctrl unless leak_sign is +1. The lock point is the pump bench's
    table at the icp code in use, linear in vctrl between its points.
    """

    def __init__(self, params, leak_sign=-1):
        self.up = list(params["icp_up_a"])
        self.dn = list(params["icp_dn_a"])
        self.leak = leak_sign * params["pump_leak_a"]
        tables = params.get("lock_point_code_s")
        if not isinstance(tables, dict):
            raise TimeLoopError("parameters hold no lock_point_code_s, the pump's lock point at each icp code")
        self.lock_tables = []
        for code in range(len(self.up)):
            points = tables.get(str(code))
            if not points:
                raise TimeLoopError(f"lock_point_code_s holds no table for icp code {code}")
            points = sorted(points)
            self.lock_tables.append(([v for v, _ in points], [s for _, s in points]))

    def current(self, up, dn, icp, enable):
        """Current into vctrl (A)."""
        if not 0 <= icp < 8:
            raise TimeLoopError(f"icp code {icp} outside 3 bits")
        value = self.leak
        if enable:

            # While both are on (the reset pulse) the net charge is carried by
            # the lock point, which the pump bench measured with the mismatch.
            if up and not dn:
                value += self.up[icp]
            elif dn and not up:
                value -= self.dn[icp]
        return value

    def lock_point(self, vctrl, icp):
        if not 0 <= icp < len(self.lock_tables):
            raise TimeLoopError(f"icp code {icp} outside 3 bits")
        volts, skews = self.lock_tables[icp]
        return float(np.interp(vctrl, volts, skews))


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

class Reference:
    """Rising edges at first + k T inside the windows in which ref runs."""

    def __init__(self, f_ref, first=10e-9, windows=None):
        self.period = 1.0 / f_ref
        self.first = first
        self.windows = [(0.0, math.inf)] if windows is None else sorted(windows)

    def running(self, time):
        return any(start <= time < stop for start, stop in self.windows)

    def stop(self, time):
        self.windows = [(start, min(stop, time)) for start, stop in self.windows if start < time]

    def start(self, time, stop=math.inf):
        self.windows = sorted(self.windows + [(time, stop)])

    def grid_edge(self, after):
        """First time of the edge grid strictly later than after, running or not."""
        k = math.floor((after - self.first) / self.period) + 1
        return self.first + k * self.period

    def next_edge(self, after):
        """First edge strictly later than after, inf if ref never runs again."""
        for start, stop in self.windows:
            if stop <= after or not math.isfinite(start):
                continue
            begin = max(start, after)
            k = math.floor((begin - self.first) / self.period)
            edge = self.first + k * self.period
            while edge <= after or edge < start:
                k += 1
                edge = self.first + k * self.period
            if edge < stop:
                return edge
        return math.inf

    def last_edge(self, before):
        """Latest edge at or before the time, None if ref was stopped then."""
        k = math.floor((before - self.first) / self.period)
        edge = self.first + k * self.period
        if k < 0 or not self.running(edge):
            return None
        return edge


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@dataclass
class Controls:
    """Logic outputs that reach the core."""
    bias_enable: int = 1
    pump_enable: int = 0
    pfd_reset: int = 1
    limit: int = 0
    sync: int = 0
    pre: int = 8
    icp: int = 4
    bnd: int = 8
    n: int = 9
    code: int = 0
    trim: int = None


@dataclass
class Event:
    time: float
    pin: str
    value: int


class TimeLoop:
    """Phase-domain loop whose events are reference, counter, DTC and PFD edges.

    Between events the pump current is constant, the filter follows its
    exact solution and the ckp phase integrates f_band(vctrl) / 2 (Simpson
    over sub-steps). The counter reloads when the phase reaches the count
    that the logic presented at the previous reload. Without bbpd_noise the
    bbpd has the parameters' noise.
    """

    def __init__(self, params, reference=None, lsb=None, bbpd_offset=None, bbpd_noise=None,
                 offset_to_lock_point=False, vctrl=None, controls=None, leak_sign=-1, seed=SEED):
        params = check_params(params)
        self.params = params
        self.vdd = params["vdd"]
        self.f_ref = params["f_ref_hz"]
        rng = random.Random(seed)
        self.filter = LoopFilter(params["r1_ohm"], params["c1_f"], params["c2_f"], ladder_resistance(params),
                                 vctrl=0.6 * self.vdd / 1.2 if vctrl is None else vctrl)
        self.oscillator = Oscillator(params["bands"], self.vdd)
        self.dtc = Dtc(params, lsb=lsb, rng=random.Random(rng.random()))
        offset = params["bbpd_offset_s"] if bbpd_offset is None else bbpd_offset
        bbpd_noise = bbpd_noise_of(params) if bbpd_noise is None else bbpd_noise
        self.bbpd = Bbpd(offset, params["bbpd_hysteresis_s"], bbpd_noise, rng=random.Random(rng.random()))
        self.pfd = Pfd(params["pfd_reset_pulse_s"], params["pfd_wide_threshold_s"], params["pfd_lim_cap_s"])
        self.pump = Pump(params, leak_sign)
        self.reference = reference or Reference(self.f_ref)
        self.controls = controls or Controls()
        if self.controls.trim is None:
            self.controls.trim = self.dtc.trained

        # With offset_to_lock_point the bbpd offset counts from the skew at
        # which the pump delivers no net charge, wherever vctrl puts it.
        self.offset_to_lock_point = offset_to_lock_point

        # time, phase and counter
        self.time = 0.0
        self.phase = 0.0
        self.count = self.controls.n
        self.previous_count = 0
        self.in_reload = False
        self.release_phase = None
        self.waiting = False
        self.held = False
        self.next_reload = float(self.count)
        self.last_ref = -math.inf
        self.ref_fall = math.inf
        self.queue = []
        self.sequence = 0
        self.cancelled = set()
        self.pending_edge = None
        self.current = self._pump_current()

        # replica ramp and its late flip-flop
        self.replica_start = None
        self.late = 0
        self.late_pin = 0

        # records
        self.ref_edges = []
        self.fb_edges = []
        self.wide_times = []
        self.dropped_edges = []

    # --------------------------------------------------------------------------
    # continuous part
    # --------------------------------------------------------------------------
    @property
    def vctrl(self):
        return self.filter.vctrl

    def _tap(self):
        pre = self.controls.pre
        return None if pre == 0 else pre * self.vdd / LADDER_STEPS

    def f_ckp(self, vctrl):
        if not self.controls.bias_enable:
            return 0.0
        return 0.5 * self.oscillator.frequency(self.controls.bnd, vctrl)

    def _pump_current(self):
        value = self.pump.current(self.pfd.active("up"), self.pfd.active("dn"),
                                  self.controls.icp, self.controls.pump_enable)

        # The pump cannot drive vctrl past a rail.
        if (value > 0 and self.filter.vctrl >= self.vdd) or (value < 0 and self.filter.vctrl <= 0.0):
            value = 0.0
        return value

    def _phase_gain(self, h):
        """Phase gained over h with the present current, and the end state."""
        steps = max(1, math.ceil(h / MAX_SUBSTEP))
        dt = h / steps
        tap = self._tap()
        saved = (self.filter.vctrl, self.filter.vzero)
        gain = 0.0
        f_start = self.f_ckp(self.filter.vctrl)
        for _ in range(steps):
            middle = self.filter.solve(dt / 2, self.current, tap)
            end = self.filter.solve(dt, self.current, tap)
            f_end = self.f_ckp(end[0])
            gain += dt * (f_start + 4 * self.f_ckp(middle[0]) + f_end) / 6
            self.filter.vctrl, self.filter.vzero = end
            f_start = f_end
        state = (self.filter.vctrl, self.filter.vzero)
        self.filter.vctrl, self.filter.vzero = saved
        return gain, state, f_start

    def _drift(self, h):
        if h > 0:
            gain, state, _ = self._phase_gain(h)
            self.phase += gain
            self.filter.vctrl, self.filter.vzero = state
            self.time += h

    def _time_to_phase(self, target, horizon):
        """Time until the phase reaches target, None if not within horizon."""
        need = target - self.phase
        if need <= 0:
            return 0.0
        f_now = self.f_ckp(self.filter.vctrl)
        if f_now <= 0:
            return None
        h = need / f_now
        if h > 4 * horizon:
            return None
        for _ in range(8):
            gain, _, f_end = self._phase_gain(h)
            error = need - gain
            h += error / f_end
            if abs(error) < PHASE_TOL:
                break
        return max(h, 0.0) if h <= horizon else None

    # --------------------------------------------------------------------------
    # timed events
    # --------------------------------------------------------------------------
    def _schedule(self, time, kind, side=None, data=None):
        self.sequence += 1
        heapq.heappush(self.queue, (time, self.sequence, kind, side, data))
        return self.sequence

    def _pfd_edge(self, side):
        if self.controls.pfd_reset:
            return
        for time, kind, which, data in self.pfd.edge(side, self.time, self.controls.limit):
            self._schedule(time, kind, which, data)

    def set_controls(self, **values):
        """New logic outputs, effective from the present time."""
        for name, value in values.items():
            if not hasattr(self.controls, name):
                raise TimeLoopError(f"unknown control {name}")
            setattr(self.controls, name, int(value))
        if self.controls.pfd_reset:
            self.pfd.clear()
        self.current = self._pump_current()

    def _next_phase_target(self):
        if self.in_reload:
            return SYNC_LIMIT if self.waiting else self.release_phase
        return self.next_reload

    def advance(self, until=math.inf):
        """Run to the next event the logic sees; None once until is reached."""
        while True:
            next_ref = self.reference.next_edge(max(self.last_ref, math.nextafter(self.time, -math.inf)))
            timed = self.queue[0][0] if self.queue else math.inf
            t_event = min(next_ref, self.ref_fall, timed, until)
            horizon = max(t_event - self.time, 0.0)
            target = self._next_phase_target()
            h = self._time_to_phase(target, horizon) if target is not None else None
            if h is not None and self.time + h <= t_event:
                self._drift(h)
                self.phase = max(self.phase, target)
                event = self._phase_event()
            else:
                if not math.isfinite(t_event):
                    raise TimeLoopError("no event left: the oscillator and the reference are both stopped")
                self._drift(t_event - self.time)
                self.time = t_event
                if t_event == until and t_event < min(next_ref, self.ref_fall, timed):
                    return None
                if t_event == next_ref:
                    event = self._ref_rise()
                elif t_event == self.ref_fall:
                    self.ref_fall = math.inf
                    event = Event(self.time, "refclk", 0)
                else:
                    event = self._timed_event()
            self.current = self._pump_current()
            if event is not None:
                return event

    def _ref_rise(self):
        self.last_ref = self.time
        self.ref_fall = self.time + self.reference.period / 2
        self.ref_edges.append((self.time, self.filter.vctrl))
        self._pfd_edge("up")
        self._replica()
        if self.in_reload and self.waiting:

            # two ckp flip-flops see the edge, the reload ends one period later
            self.release_phase = min(max(CKDIV_HIGH, math.floor(self.phase) + 3), SYNC_LIMIT)
            self.waiting = False
        return Event(self.time, "refclk", 1)

    def _replica(self):
        """Replica ramp on alternate reference periods, judged at the edge after its start.

        It starts with the trim that the logic presents before the edge, and
        late follows each judgement one flip-flop delay after the edge.
        """
        if not self.controls.bias_enable:
            self.replica_start = None
            return
        if self.replica_start is None:
            self.replica_start = (self.time, self.controls.trim)
            return
        started, trim = self.replica_start
        self.replica_start = None
        late = int(self.dtc.late(trim, self.time - started, self.reference.period))
        if late != self.late:
            self.late = late
            self._schedule(self.time + LATE_DELAY, "late", data=late)

    def _phase_event(self):
        if not self.in_reload:

            # reload: n and code as the logic presents them now
            self.previous_count, self.count = self.count, self.controls.n
            if not 2 <= self.count <= 15:
                raise TimeLoopError(f"counter value {self.count} outside 2 to 15")
            self.phase = 0.0
            self.in_reload = True
            self.waiting = bool(self.controls.sync)
            self.held = self.waiting
            self.release_phase = None if self.waiting else CKDIV_HIGH
            delay = self.dtc.delay(self.controls.code, self.count, self.previous_count, self.controls.trim)
            fb_time = self.time + delay
            fb = self._schedule(fb_time, "fb", data=self.controls.code)
            lock_point = self.pump.lock_point(self.filter.vctrl, self.controls.icp)
            pfd = self._schedule(max(fb_time + lock_point, self.time), "pfd_fb")
            self.pending_edge = (self.time, fb_time, fb, pfd)
            return Event(self.time, "ckdiv", 1)

        # The DTC ramp resets when reload falls, so an edge that has not
        # fired by then is lost. Its delay counts from the counter's ckp
        # edge and holds the counter's own delay, which also delays the fall
        # of reload, so the model drops an edge somewhat early.
        if self.pending_edge is not None:
            reload, fb_time, fb, pfd = self.pending_edge
            self.pending_edge = None
            if fb_time > self.time:
                self.cancelled.update((fb, pfd))
                self.dropped_edges.append((reload, fb_time - reload, self.time - reload))

        # release: the count runs on to its reload
        if self.waiting:
            self.waiting = False
        self.in_reload = False
        release = self.phase
        self.next_reload = release + (self.count - CKDIV_HIGH)

        # After a held reload the counter's first step falls on the release
        # edge itself, one ckp period later than in a plain reload, so the
        # count closes at the first ckp edge after ref plus n periods.
        if self.held:
            self.next_reload += 1
            self.held = False
        return Event(self.time, "ckdiv", 0)

    def _timed_event(self):
        time, sequence, kind, side, data = heapq.heappop(self.queue)
        if sequence in self.cancelled:
            self.cancelled.discard(sequence)
            return None
        if kind == "late":
            self.late_pin = data
            return Event(time, "late", data)
        if kind == "fb":
            reference = self._nearest_ref(time)
            skew = None if reference is None else time - reference
            if skew is not None and self.offset_to_lock_point:
                q = self.bbpd.decide(skew + self.pump.lock_point(self.filter.vctrl, self.controls.icp))
            else:
                q = self.bbpd.decide(skew)
            self.fb_edges.append((time, skew, data))
            return Event(time, "bbq", q)
        if kind == "pfd_fb":
            self._pfd_edge("dn")
            return None
        if kind == "reset":
            if (self.pfd.generation["up"], self.pfd.generation["dn"]) == data:
                self.pfd.clear()
            return None
        if kind == "lim_cap":
            if self.pfd.generation[side] == data and self.controls.limit:
                self.pfd.capped[side] = True
            return None
        if kind == "wide_sample":
            before = self.pfd.wide
            still_set = self.pfd.generation[side] == data and self.pfd.set[side] is not None
            self.pfd.sample[side] = int(still_set)
            if self.pfd.wide:
                self.wide_times.append(time)
            if self.pfd.wide != before:
                return Event(time, "wide", self.pfd.wide)
            return None
        raise TimeLoopError(f"unknown event {kind}")

    def _nearest_ref(self, time):
        before = self.reference.last_edge(time)
        after = self.reference.next_edge(time)
        candidates = [edge for edge in (before, after) if edge is not None and math.isfinite(edge)]
        if not candidates:
            return None
        nearest = min(candidates, key=lambda edge: abs(edge - time))

        # a stopped reference leaves ref low, so nothing is sampled near it
        if abs(nearest - time) > self.reference.period / 2:
            return None
        return nearest

    # --------------------------------------------------------------------------
    # free run
    # --------------------------------------------------------------------------
    def ckdiv_period(self):
        """Present ckdiv period with the counter held by sync at its limit if sync is high."""
        f = self.f_ckp(self.filter.vctrl)
        if f <= 0:
            return math.inf
        length = self.count + (SYNC_LIMIT - CKDIV_HIGH if self.controls.sync else 0)
        return length / f

    def free_run(self, h, reload_in=None):
        """Advance h seconds with no edge reaching the PFD (ref stopped, pump off).

        With reload_in (seconds) the counter reloads that long after the
        time reached, where the free-running ckdiv would have risen.
        """
        if self.controls.pump_enable:
            raise TimeLoopError("free run with the pump enabled")
        self.pfd.clear()
        self.queue = []
        self.cancelled = set()
        self.pending_edge = None
        self.replica_start = None
        self.late = self.late_pin
        self.current = self._pump_current()

        # The counter phase restarts below, so only the filter is advanced.
        if h > 0:
            self.filter.advance(h, self.current, self._tap())
            self.time += h
        self.phase = 0.0
        self.in_reload = False
        self.waiting = False
        self.held = False
        if reload_in is not None:
            self.next_reload = max(reload_in * self.f_ckp(self.filter.vctrl), 1e-6)


# ------------------------------------------------------------------------------
# Fixed-gain logic of the settling run
# ------------------------------------------------------------------------------

class FixedLogic:
    """Modulator and DTC code at a preset K, as loop_logic.sv computes them."""

    def __init__(self, n_int, frac, gain, edges):
        self.n, self.code = register_trace(n_int, frac, gain_word(gain), edges)
        self.edge = 0

    def ckdiv_fall(self):
        if self.edge >= len(self.n):
            raise TimeLoopError("the fixed-gain trace is shorter than the run")
        values = {"n": int(self.n[self.edge]), "code": int(self.code[self.edge])}
        self.edge += 1
        return values


def step_run(params, n_int, frac, gain, band, vctrl, phase, cycles, icp=4,
             logic_start=LOGIC_START, release=RELEASE, lsb=None, dropped=None):
    """Phase error at every reference edge after a phase step from a preset loop.

    As in the settling run, the counter runs from time zero, the logic is
    held in reset (n = n_int, code 0) until logic_start. From the release the
    PFD stays in reset until half a reference period before the paired
    feedback edge, and the first reference edge is placed phase after it.
    lim stays high, the pump is on and the ladder is off. lsb sets the
    DTC's LSB at the trained trim, and a list given as dropped receives
    the feedback edges that the DTC lost as (reload time, delay, high time).
    """
    if cycles < 1:
        raise TimeLoopError("at least one cycle is needed")
    if not 0 <= logic_start < release:
        raise TimeLoopError("the logic must leave reset before the release")
    f_ref = params["f_ref_hz"]
    period = 1.0 / f_ref
    edges = int((cycles + (release - logic_start) * f_ref) * 1.2) + 64
    logic = FixedLogic(n_int, frac, gain, edges)
    controls = Controls(pump_enable=1, pfd_reset=1, limit=1, sync=0, pre=0, icp=icp, bnd=band,
                        n=n_int, code=0)
    reference = Reference(f_ref, first=0.0, windows=[])
    loop = TimeLoop(params, reference=reference, vctrl=vctrl, controls=controls, lsb=lsb)

    # free-running feedback edges up to the release
    last_fb = None
    while True:
        event = loop.advance(until=release)
        if event is None:
            break
        if event.pin == "ckdiv" and event.value == 0 and event.time > logic_start:
            loop.set_controls(**logic.ckdiv_fall())
        if event.pin == "bbq":
            last_fb = event.time
    if last_fb is None:
        raise TimeLoopError("no feedback edge before the release")

    # As in the settling deck: the paired feedback edge is the first predicted
    # one whose half period before it lies 1 ns or more past the release; the
    # PFD leaves reset there, and the reference edge follows it by phase.
    paired = last_fb + period
    while paired - period / 2 < release + 1e-9:
        paired += period
    first = paired + phase
    reference.first = first
    reference.windows = [(release, math.inf)]
    while True:
        event = loop.advance(until=paired - period / 2)
        if event is None:
            break
        if event.pin == "ckdiv" and event.value == 0:
            loop.set_controls(**logic.ckdiv_fall())
    loop.set_controls(pfd_reset=0)

    stop = first + (cycles - 0.5) * period
    while True:
        event = loop.advance(until=stop)
        if event is None:
            break
        if event.pin == "ckdiv" and event.value == 0:
            loop.set_controls(**logic.ckdiv_fall())

    if dropped is not None:
        dropped.extend(loop.dropped_edges)
    ref_times = np.array([time for time, _ in loop.ref_edges])
    fb_times = np.array([time for time, _, _ in loop.fb_edges])
    if ref_times.size < cycles or fb_times.size == 0:
        raise TimeLoopError("the step run ended with too few edges")
    nearest = fb_times[np.abs(fb_times[None, :] - ref_times[:, None]).argmin(axis=1)]
    return ref_times[:cycles], (nearest - ref_times)[:cycles]


# ------------------------------------------------------------------------------
# Agreement with the transistor loop
# ------------------------------------------------------------------------------

def agreement_pct(model, transistor, period, step):
    """Largest gap between two phase-error trajectories, as a share of the step.

    Both trajectories hold one error per reference edge from the same
    release. Each is averaged over every run of period consecutive edges
    (one modulator period), and the gap is taken over the windows that
    both cover.
    """
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.ndim != 1 or transistor.ndim != 1:
        raise TimeLoopError("trajectories must be one-dimensional")
    if not isinstance(period, (int, np.integer)) or period < 1:
        raise TimeLoopError("the modulator period must be a positive whole number of edges")
    if not math.isfinite(step) or step == 0:
        raise TimeLoopError("the step must be finite and non-zero")
    length = min(model.size, transistor.size)
    if length < period:
        raise TimeLoopError(f"{length} common edges, fewer than one modulator period of {period}")
    if not (np.all(np.isfinite(model[:length])) and np.all(np.isfinite(transistor[:length]))):
        raise TimeLoopError("a trajectory holds NaN or infinite errors")
    window = np.ones(period) / period
    gap = np.convolve(model[:length], window, "valid") - np.convolve(transistor[:length], window, "valid")
    return float(100.0 * np.max(np.abs(gap)) / abs(step))


def modulator_period(frac):
    """Edges in one period of the first-order modulator at F = frac / 2^16."""
    if not 0 <= frac < 2**ACC_BITS:
        raise TimeLoopError(f"F {frac} outside 16 bits")
    return 2**ACC_BITS // math.gcd(frac, 2**ACC_BITS) if frac else 1


def read_trajectory(path):
    """Second column of a two-column file of reference-edge times and errors."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TimeLoopError(f"{path}: {error}") from error
    rows = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TimeLoopError(f"{path}:{number}: not a number") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise TimeLoopError(f"{path}:{number}: expected two finite columns")
        rows.append(values)
    if not rows:
        raise TimeLoopError(f"{path}: no data")
    return np.array(rows)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.timeloop")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("step")
    step.add_argument("params")
    step.add_argument("--n-int", type=int, required=True)
    step.add_argument("--frac", type=int, required=True)
    step.add_argument("--k", type=float, required=True, help="DTC gain K in LSB, T_ckp / t_lsb")
    step.add_argument("--band", type=int, required=True)
    step.add_argument("--vctrl", type=float, required=True)
    step.add_argument("--phase", type=float, required=True)
    step.add_argument("--cycles", type=int, required=True)
    step.add_argument("--icp", type=int, default=4, help="pump code, 4 as in the settling run")
    step.add_argument("--logic-start", type=float, default=LOGIC_START, help="end of the logic reset (s)")
    step.add_argument("--release", type=float, default=RELEASE, help="end of the PFD reset (s)")
    step.add_argument("--out", required=True)

    agree = commands.add_parser("agree")
    agree.add_argument("model")
    agree.add_argument("transistor")
    agree.add_argument("--frac", type=int, required=True)
    agree.add_argument("--phase", type=float, required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "step":
            params = load_params(args.params)
            times, errors = step_run(params, args.n_int, args.frac, args.k, args.band,
                                     args.vctrl, args.phase, args.cycles, icp=args.icp,
                                     logic_start=args.logic_start, release=args.release)
            lines = ["# time_s error_s (t_fbdtc - t_ref at each reference edge)"]
            lines += [f"{time:.9e} {error:.6e}" for time, error in zip(times, errors)]
            Path(args.out).write_text("\n".join(lines) + "\n")
            print(f"step_edges = {len(errors)}")
            print(f"step_last_error_ps = {errors[-1] * 1e12:.2f}")
        elif args.command == "agree":
            model = read_trajectory(args.model)[:, 1]
            transistor = read_trajectory(args.transistor)[:, 1]
            value = agreement_pct(model, transistor, modulator_period(args.frac), args.phase)
            print(f"agree_pct = {value:.2f}")
    except (TimeLoopError, ValueError) as error:
        print(f"timeloop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
