"""Dependent recovery and removal: the asynchronous pin released at a lead before one active clock edge and asserted
again at a lag after it, in one deck, the verdict of such a run, and the least lead or lag that stores"""

import contextlib
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import decks
from . import constraint, pulse
from .search import FORCED_LEVEL, HALF_SWING, STORED_LEVEL, SearchError, rounded

AFTER_STOP_PS = 1000.0      # a run with no re-assertion holds the pin released this far past its stop
FAR_PS = 1000.0             # the lead or lag beyond the written one that the shortfall's search starts from
RESOLUTION_PS = 0.1
WAVE_FILE = "lirem_wave.txt"
MAX_STEPS = 30

LIMITS = {**constraint.LIMITS, "far_ps": FAR_PS, "resolution_ps": RESOLUTION_PS, "max_steps": MAX_STEPS}


@dataclass(frozen=True)
class Run:
    """One transient of the dependent deck: its lead and lag (ps, lag None where the pin is not asserted again), the
    delay of Q's first crossing of half after its origin (ps, -1 where none), whether Q then came within 10% of the
    stored rail (for a latch, at or after the closing edge), Q's least level from that crossing to the rail (-1
    where it never crossed), Q's peak after its origin and the pin's peak, both as fractions of the swing (the pin's
    -1 where its pulse is too narrow to reach the input thresholds, and no transient is run)."""
    lead: float
    lag: float
    delay: float
    rail: bool
    low: float
    peak: float
    pin_peak: float

    @property
    def stored(self):
        return self.delay >= 0 and self.rail and self.low >= HALF_SWING


def passes(run, fraction=None, reference=None):
    """The run stores under pass-fail, or with fraction and reference under pushout."""
    if not run.stored or fraction is None:
        return run.stored
    if reference is None or reference <= 0:
        raise SearchError("the pushout verdict needs the reference delay")
    return run.delay <= (1 + fraction) * reference


def figures_of(time, qn, origin, closing=None):
    """(delay, rail, low, peak) of Q's waveform normalised 0 forced and 1 stored, at times in ps. The crossing of
    half counts from origin (a flop's clock edge, a latch's release, each at its input threshold), and Q must then
    reach the stored rail with no fall back past half before it; a latch's rail must come at or after closing, its
    closing edge (design review TR-1)."""
    time, qn = np.asarray(time, dtype=float), np.asarray(qn, dtype=float)
    if time.ndim != 1 or time.shape != qn.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise SearchError("Q's waveform must be two vectors of one length with increasing times")
    after = time >= origin
    if not after.any():
        raise SearchError(f"Q's waveform ends at {time[-1]:.6g} ps, before its origin at {origin:.6g} ps")
    first = int(np.argmax(after))
    if qn[first] >= HALF_SWING:
        raise SearchError(f"Q is at {qn[first]:.3f} of the stored level at its origin, {origin:.6g} ps, before the edge "
                          "that should store it")
    peak = float(qn[after].max())
    above = np.nonzero(after & (qn >= HALF_SWING))[0]
    if not len(above):
        return -1.0, False, -1.0, peak
    i = int(above[0])
    crossing = time[i - 1] + (HALF_SWING - qn[i - 1]) * (time[i] - time[i - 1]) / (qn[i] - qn[i - 1])
    begin = i
    if closing is not None:
        if not (time >= closing).any():
            return crossing - origin, False, float(qn[i:].min()), peak
        begin = max(i, int(np.argmax(time >= closing)))
    railed = np.nonzero(qn[begin:] >= STORED_LEVEL)[0]
    if not len(railed):
        return crossing - origin, False, float(qn[i:].min()), peak
    j = begin + int(railed[0])
    return crossing - origin, True, float(qn[i:j + 1].min()), peak


class Bench(constraint.Bench):
    """The dependent deck of one cell and start: the constraint deck's cell, static inputs and start, with the
    asynchronous pin asserted again at a lag after the clock edge. Both of the pin's edges take the point's ramps
    and meet where they cross when they overlap, as a pulse does."""

    def __init__(self, header, cell, netlist_file, ports, variant=None, initial=None, limits=None, title=""):
        limits = {**LIMITS, **(limits or {})}
        super().__init__(header, cell, netlist_file, ports, {name: limits[name] for name in constraint.LIMITS}, title,
                         variant, initial)
        self.limits = limits
        self.latch = self.role.storage == "latch"
        self.reassert_threshold = header.threshold("input", "fall")
        ramp = self.shortest_ramp
        shape = self.layout((ramp, ramp, ramp), 100.0, 100.0)
        self.deck = decks.render(
            "dependent", title=title or (f"{cell['name']} dependent recovery and removal of {self.role.async_pin} "
                                         f"against {self.role.clock}" + (f", {variant}" if variant else "")),
            tclk=decks.number(shape["tclk"]), rclk=decks.number(ramp),
            **{name: decks.number(shape[name]) for name in ("p0", "p1", "p2", "p3")},
            v1=decks.number(header.vdd * shape["f1"]), v2=decks.number(header.vdd * shape["f2"]), **self.fields)

    def point_ramps(self, x, y):
        """(clock ramp, release ramp, re-assertion ramp) in ps at the clock transition x and the pin's transition y."""
        return self.ramp(x, self.role.clock_edge), self.ramp(y, "rise"), self.ramp(y, "fall")

    def layout(self, ramps, lead, lag):
        """The source's times (ps) and levels of one run: the clock edge's threshold at t50, the release's lead
        before it and the re-assertion's lag after it, each at its input threshold, and the stop."""
        clock_ramp, release_ramp, reassert_ramp = ramps
        clock_half = clock_ramp * self.clock_threshold
        t50 = self.limits["lead_ps"] + max(clock_half, lead + release_ramp * self.release_threshold)
        tclk, p0 = t50 - clock_half, t50 - lead - release_ramp * self.release_threshold
        if lag is None:
            p1, f1 = p0 + release_ramp, 1.0
            end = max(tclk + clock_ramp, p1)
            stop = math.ceil(end + self.limits["tail_ps"] + 10)
            p2, f2, p3 = stop + AFTER_STOP_PS, 1.0, stop + 2 * AFTER_STOP_PS
        else:
            if self.latch and lag < 0:
                raise decks.DeckError(f"a latch's re-assertion comes at or after its closing edge, not {lag:.6g} ps before it")
            p1, f1, p2, f2, p3 = pulse.shape(p0, release_ramp, reassert_ramp, lead + lag, self.release_threshold,
                                             self.reassert_threshold, self.limits.get("cut_ps", pulse.CUT_PS))
            end = max(tclk + clock_ramp, p3)
            stop = math.ceil(end + self.limits["tail_ps"] + 10)
        pulse.increasing([0.0, tclk, tclk + clock_ramp, stop], "the clock edge")
        pulse.increasing([0.0, p0, p1, p2, p3], f"the release at lead {lead:.6g} ps and lag {lag} ps")
        return {"t50": t50, "tclk": tclk, "p0": p0, "p1": p1, "f1": f1, "p2": p2, "f2": f2, "p3": p3, "stop": stop,
                "need": end + self.limits["tail_ps"]}

    def run(self, simulator, ramps, lead, lag, gate=None):
        """One transient; lag None leaves the pin released to the end."""
        with gate or contextlib.nullcontext():
            return self.transient(simulator, ramps, lead, lag)

    def transient(self, simulator, ramps, lead, lag):
        lead = rounded(lead)
        lag = None if lag is None else rounded(lag)
        if self.latch and lag is not None and lag < 0:
            raise decks.DeckError(f"a latch's re-assertion comes at or after its closing edge, not {lag:.6g} ps before it")
        try:
            shape = self.layout(ramps, lead, lag)
        except decks.DeckError as error:
            # a release pulse too narrow to reach the pin's thresholds releases nothing, so nothing is stored
            if lag is not None and (lead + lag <= 0 or "does not reach its thresholds" in str(error)):
                return Run(lead, lag, -1.0, False, -1.0, 0.0, -1.0)
            raise
        vdd = self.header.vdd
        step = decks.number(self.limits["step_ps"] * 1e-12)
        ending = ["let lirem_last = time[length(time)-1]", "echo lirem end $&lirem_last"]
        alter = [f"alterparam {name}={decks.number(shape[name])}" for name in ("tclk", "p0", "p1", "p2", "p3")]
        alter += [f"alterparam rclk={decks.number(ramps[0])}", f"alterparam v1={decks.number(vdd * shape['f1'])}",
                  f"alterparam v2={decks.number(vdd * shape['f2'])}"]
        output = simulator.command(alter + ["reset", f"tran {step} {shape['stop']}e-12 0 {step}"] + ending)
        # a run that ngspice stops a hair before a ramp corner is taken once more at 0.9 of the step (DR-10)
        if constraint.ended(output) < shape["need"] * 1e-12:
            retry = decks.number(0.9 * self.limits["step_ps"] * 1e-12)
            output = simulator.command(["destroy all", f"tran {retry} {shape['stop']}e-12 0 {retry}"] + ending)
            if constraint.ended(output) < shape["need"] * 1e-12:
                raise SearchError(f"the dependent run at lead {lead:.6g} ps and lag {lag} ps stopped at "
                                  f"{constraint.ended(output):g} s, and again at 0.9 of the step")
        first_edge = min(shape["tclk"], shape["p0"]) * 1e-12
        # echo keeps six digits, which can make two near times equal, so Q's waveform goes through a file
        wave_file = Path(simulator.folder) / WAVE_FILE
        wave_file.unlink(missing_ok=True)
        output = simulator.command([f"let qn = {self.stored}", f"let lirem_before = vecmax(qn * (time le {first_edge:.9g}))",
                                    "echo lirem before $&lirem_before", f"wrdata {WAVE_FILE} qn"])
        (before,) = constraint.figures(output, "before", 1)
        if before > FORCED_LEVEL:
            raise SearchError(f"Q is at {before:.3f} of the stored level before the first edge of the run at lead {lead:.6g} ps, "
                              f"where the {self.start_name} start must leave it forced")
        time, wave = waveform(wave_file)
        origin = shape["t50"] - lead if self.latch else shape["t50"]
        delay, rail, low, peak = figures_of(time, wave, origin, shape["t50"] if self.latch else None)
        simulator.command(["destroy all"])
        return Run(lead, lag, delay, rail, low, peak, max(shape["f1"], shape["f2"]))

    def dependent_reference(self, simulator, ramps, gate=None):
        """The independent pushout recovery's reference delay at the point's ramps: the release far ahead of the
        clock and never asserted again, with the kit's slowest release ramp for a flop, as the constraint deck takes
        it, and the point's own for a latch. The simulator must run a DC start's bench."""
        if self.initial:
            raise SearchError("the pushout reference is taken on the DC start")
        chosen = (ramps[0], ramps[1] if self.latch else self.settled_ramp, ramps[2])
        run = self.run(simulator, chosen, -constraint.REFERENCE_SKEW_PS, None, gate)
        if not run.stored:
            raise SearchError(f"the reference run at ramps {chosen[0]:g} and {chosen[1]:g} ps did not store the data")
        return run.delay


def waveform(path):
    """(times in ps, Q's normalised level) from the two columns that wrdata wrote for one run."""
    try:
        found = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SearchError(f"{path}: Q's waveform cannot be read: {error}") from None
    if found.shape[0] < 2 or found.shape[1] != 2:
        raise SearchError(f"{path}: expected two columns of Q's waveform, got {found.shape[1]} columns of {found.shape[0]} rows")
    # wrdata keeps nine digits, so that the tiny steps at a breakpoint can print one time twice: the first is kept
    steps = np.diff(found[:, 0])
    if np.any(steps < 0):
        raise SearchError(f"{path}: the times of Q's waveform go back at row {int(np.argmax(steps < 0)) + 2}")
    found = found[np.concatenate(([True], steps > 0))]
    return found[:, 0] * 1e12, found[:, 1]


def least(holds, failing, passing, limits):
    """(least value that holds, greatest that fails), in ps, by bisection between failing, which must fail, and
    passing, which must hold; a verdict out of order at either end fails."""
    if not holds(passing):
        raise SearchError(f"{passing:.6g} ps does not hold where the search needs it to")
    if holds(failing):
        raise SearchError(f"{failing:.6g} ps holds where the search needs it to fail")
    steps = 0
    while passing - failing > limits["resolution_ps"]:
        if steps >= limits["max_steps"]:
            raise SearchError(f"{steps} steps left a bracket of {passing - failing:.6g} ps")
        steps += 1
        middle = rounded((passing + failing) / 2)
        if holds(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing


def shortfall(judge, simulate, lead, lag, limits):
    """What a joint run that fails at (lead, lag) is short of: ("lead", ps) the least lead that stores with the
    re-assertion at lag, minus lead; or, where a lead far_ps beyond stores nothing there, ("lag", ps) the least lag
    that stores with that far lead, minus lag."""
    far = limits["far_ps"]
    if judge(simulate(lead + far, lag)):
        found, _ = least(lambda value: judge(simulate(value, lag)), lead, lead + far, limits)
        return "lead", found - lead
    if not judge(simulate(lead + far, lag + far)):
        raise SearchError(f"no run stores even with the lead and the lag {far:g} ps beyond ({lead:.6g}, {lag:.6g}) ps")
    found, _ = least(lambda value: judge(simulate(lead + far, value)), lag, lag + far, limits)
    return "lag", found - lag
