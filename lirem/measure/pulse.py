"""Minimum pulse width: the states of each pulse, the pulse deck and its verdicts, the search of one width and the
refinement of each table along the pin's own transition"""

import math
import os
import queue
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import decks, kit, plan, session
from . import condition, grid
from .constraint import figures, lowest_load
from .search import HALF_SWING, STORED_LEVEL, SearchError, rounded

LEAD_PS = 200.0
GAP_PS = 800.0              # after every edge before the pulse: the output settles, and SCE or SCD pass the scan mux
TAIL_PS = 1500.0            # after the pulse ends
STEP_PS = 1.0
CUT_PS = 0.01               # where the two ramps of a short pulse meet, they are joined by a flat top this long twice
WIDE_PS = 1500.0            # the reference pulse is this much longer than its two ramps
LEAST_PS = 0.5              # the narrowest pulse tried; a table point that passes there fails
RESOLUTION_PS = 0.1
MAX_STEPS = 30
MAX_GROW = 8
FIRST_CENTRE_PS = 300.0
FIRST_HALF_PS = 250.0
NEXT_HALF_PS = 50.0
SEED_HALF_PS = 1.0
CHECK_PS = 0.6              # a midpoint agrees when the boundary lies within this of the fit
MAX_ROUNDS = 12
# the measured axis holds at most this many points: hd dfrtp_4's RESET_B pulse with CLK low needs a 13th, where its
# pushout width bends as the pulse stops reaching the rail (width near the ramp, about 0.3 to 0.45 ns; 12 left a
# midpoint 0.8 ps off the fit, design review DR-35)
MEASURED_CAP = 14
WRITTEN_CAP = 17

LIMITS = {"lead_ps": LEAD_PS, "gap_ps": GAP_PS, "tail_ps": TAIL_PS, "step_ps": STEP_PS, "cut_ps": CUT_PS, "wide_ps": WIDE_PS,
          "least_ps": LEAST_PS, "resolution_ps": RESOLUTION_PS, "max_steps": MAX_STEPS, "max_grow": MAX_GROW,
          "first_centre_ps": FIRST_CENTRE_PS, "first_half_ps": FIRST_HALF_PS, "next_half_ps": NEXT_HALF_PS,
          "seed_half_ps": SEED_HALF_PS, "check_ps": CHECK_PS, "max_rounds": MAX_ROUNDS, "measured_cap": MEASURED_CAP,
          "high_phase_ns": condition.HIGH_PHASE_NS, "idle_phase_ns": condition.IDLE_PHASE_NS}

COLUMNS = ["state", "pin", "high", "criterion", "index_1", "pass_ps", "fail_ps", "runs", "reference_ps", "round", "grid"]


# States

@dataclass(frozen=True)
class State:
    """One way of measuring a pulse: its pin and level, the value that Q takes, and the static levels around it."""
    pin: str
    high: bool                  # a high pulse (rise_constraint) or a low one (fall_constraint)
    kind: str                   # clock or async
    value: int                  # Q's level after a pulse that passes
    select: str = "D"           # clock pulses: the input that carries value, D or (SCE = 1) SCD
    clock: int = None           # asynchronous pulses: the clock pin's level during the pulse
    holds: bool = True          # False where Q follows D again once the pulse ends (an open latch)
    start: str = "dc"           # dc, or conditioned: the old value stored after a clock cycle of the stated phases

    @property
    def name(self):
        """A name without commas, since it is a column of result.csv."""
        level = "high" if self.high else "low"
        if self.kind == "clock":
            scan = "SCE=1 " if self.select == "SCD" else ""
            found = f"{self.pin} {level} {scan}{self.select}={self.value}"
        else:
            found = f"{self.pin} {level} clock {self.clock}"
        return found + (" conditioned" if self.start == "conditioned" else "")

    def twin(self, start):
        """The same pulse from the other start."""
        return State(self.pin, self.high, self.kind, self.value, self.select, self.clock, self.holds, start)

    @property
    def table(self):
        return "rise_constraint" if self.high else "fall_constraint"


def opened(role):
    """The latch's open level of its enable, whose closing edge is role.clock_edge."""
    return 1 if role.clock_edge == "fall" else 0


def active(role):
    """A flop's clock level after its capture edge."""
    return 1 if role.clock_edge == "rise" else 0


def states(role):
    """{(pin, high): [State]}: the clock pin's pulses storing each value (for the scan flop through D and through
    SCD), and the asynchronous pin's asserting pulse at both clock levels (for the latch, closed and open), each from
    both starts, the DC ones first."""
    found = {}
    selects = ["D", "SCD"] if "SCE" in role.data else ["D"]
    if role.storage == "latch":
        levels = [bool(opened(role))]            # the open pulse; a closed pulse stores nothing
    else:
        levels = [True, False]
    for high in levels:
        found[(role.clock, high)] = [State(role.clock, high, "clock", value, select)
                                     for select in selects for value in (1, 0)]
    # the asynchronous pins of the plan are active low
    found[(role.async_pin, False)] = [State(role.async_pin, False, "async", role.forced, clock=level,
                                            holds=not (role.storage == "latch" and level == opened(role)))
                                      for level in (0, 1)]
    return {key: found_states + [state.twin("conditioned") for state in found_states] for key, found_states in found.items()}


def clock_levels(role):
    """(idle, busy) of the clock pin: a flop's before and after its capture edge, a latch's closed and open."""
    if role.storage == "latch":
        return 1 - opened(role), opened(role)
    return 1 - active(role), active(role)


def schedule(role, state):
    """(start levels, edges before the pulse as (pin, level), the pulse's start level, whether the delay runs from
    the pulse's second edge). Every sequence starts with the asynchronous pin asserted, so that the flop starts in
    a known state, and leaves Q at the value opposite the one the pulse must give."""
    data_pins = sorted(role.data)
    clock, asynchronous = role.clock, role.async_pin
    idle, busy = clock_levels(role)
    edges = [(asynchronous, 1)]
    if state.kind == "clock":
        old = 1 - state.value
        start = {pin: old for pin in data_pins if pin in ("D", "SCD")}
        if "SCE" in data_pins:
            start["SCE"] = 1 if state.select == "SCD" else 0
        start.update({clock: idle, asynchronous: 0})
        pulse_level = 1 if state.high else 0
        first_busy = pulse_level == busy
        edges += [(clock, busy)]                        # Q takes the old value
        if first_busy:
            edges += [(clock, idle), (state.select, state.value)]
        else:
            edges += [(state.select, state.value)]      # the master is closed while the clock is busy
        return start, edges, 1 - pulse_level, not first_busy
    stored = 1 - role.forced
    start = {pin: stored for pin in data_pins if pin in ("D", "SCD")}
    if "SCE" in data_pins:
        start["SCE"] = 0
    start.update({clock: idle, asynchronous: 0})
    edges += [(clock, busy)]                            # Q takes the stored value
    if state.clock != busy:
        edges += [(clock, idle)]
    return start, edges, 1, False


def timed(role, state, limits):
    """(start levels, [(pin, level, ps after it before the next)]) of the sequence before the pulse. The conditioned
    start puts a clock cycle of the stated phases after the release, so that the old value is stored by a full
    cycle before the edges of the DC start's sequence follow."""
    start, edges, _, _ = schedule(role, state)
    gap = limits["gap_ps"]
    found = [(pin, level, gap) for pin, level in edges]
    if state.start == "conditioned":
        idle, busy = clock_levels(role)
        phases = condition.checked_limits({name: limits[name] for name in ("high_phase_ns", "idle_phase_ns")})
        found[1:1] = [(role.clock, busy, phases["high_phase_ns"] * 1000), (role.clock, idle, phases["idle_phase_ns"] * 1000)]
    elif state.start != "dc":
        raise plan.PlanError(f"{state.name}: unknown start {state.start!r}")
    return start, found


# The pulse's shape

def shape(start_ps, first_ps, second_ps, width_ps, first_threshold, second_threshold, cut_ps=CUT_PS):
    """(p1, f1, p2, f2, p3) of a pulse from level fraction 0 to 1 and back: its first ramp starts at start_ps and
    lasts first_ps, its second lasts second_ps, and the thresholds (fractions of the way from the start level) are
    width_ps apart. Where the ramps overlap they meet where they cross, joined by a flat top of 2 cut_ps."""
    if min(first_ps, second_ps) <= 0:
        raise decks.DeckError("every ramp must be longer than zero")
    first_cross = start_ps + first_threshold * first_ps
    second_start = first_cross + width_ps - (1 - second_threshold) * second_ps
    end = second_start + second_ps
    if second_start >= start_ps + first_ps + 2 * cut_ps:
        return start_ps + first_ps, 1.0, second_start, 1.0, end
    meet = (1 + start_ps / first_ps + second_start / second_ps) / (1 / first_ps + 1 / second_ps)
    p1, p2 = meet - cut_ps, meet + cut_ps
    f1, f2 = (p1 - start_ps) / first_ps, 1 - (p2 - second_start) / second_ps
    if min(f1, f2) <= max(first_threshold, second_threshold):
        raise decks.DeckError(f"a pulse of {width_ps:.6g} ps does not reach its thresholds")
    return p1, f1, p2, f2, end


def increasing(times, label):
    for earlier, later in zip(times, times[1:]):
        if not later > earlier:
            raise decks.DeckError(f"{label}: source times must increase, and {earlier:.9g} ps is followed by {later:.9g} ps")


@dataclass(frozen=True)
class Run:
    """One transient: the pulse's width (ps), Q's normalised end level, its least level after it first crossed half,
    its peak after the pulse began (0 the old value, 1 the new) and the delay to half in ps (-1 where none)."""
    width: float
    final: float
    low: float
    peak: float
    delay: float


def passes(state, run, fraction=None, reference=None):
    """The pulse passes pass-fail, or with fraction and reference the pushout criterion."""
    if state.holds:
        stored = run.final >= STORED_LEVEL and run.low >= HALF_SWING and run.delay >= 0
    else:
        stored = run.peak >= STORED_LEVEL and run.delay >= 0
    if not stored or fraction is None:
        return stored
    if reference is None or reference <= 0:
        raise SearchError("the pushout verdict needs the reference delay")
    return run.delay <= (1 + fraction) * reference


def checked_limits(limits):
    unknown = set(limits or {}) - set(LIMITS)
    if unknown:
        raise plan.PlanError(f"unknown pulse limits: {', '.join(sorted(unknown))}")
    return {**LIMITS, **(limits or {})}


def fast_ramps(header, cell):
    """{edge: ps} of the kit's fastest transition, which every edge before the pulse takes."""
    fast = min(min(table["index_1"]) for arc in cell["arcs"] for table in arc["tables"].values() if table["index_1"])
    return {edge: float(decks.number(header.ramp(fast, edge) / 1e-12)) for edge in ("rise", "fall")}


def waves(start, edges, fast, time, name):
    """({pin: [(ps, level)]}, the levels at the end, the end in ps) of a sequence that begins at time: each edge
    (pin, level, ps before the next) takes the fast ramp of its direction."""
    points = {pin: [(0.0, level)] for pin, level in start.items()}
    level = dict(start)
    for pin, to, gap in edges:
        if level[pin] == to:
            raise plan.PlanError(f"{name}: {pin} is already {to} at {time:.0f} ps")
        ramp = fast["rise" if to else "fall"]
        points[pin] += [(time, level[pin]), (time + ramp, to)]
        level[pin] = to
        time += ramp + gap
    return points, level, time


def conditioning(header, cell, netlist_file, netlist_text, ports, state, limits=None):
    """The conditioning of a conditioned pulse state: the sequence before the pulse with its clock cycle, ending
    where the pulse's own lead begins, with Q at the old value."""
    limits = checked_limits(limits)
    role = plan.role(cell)
    start, edges = timed(role, state, limits)
    points, _, time = waves(start, edges, fast_ramps(header, cell), limits["lead_ps"], state.name)
    idle, busy = clock_levels(role)
    title = (f"{cell['name']} conditioning of {state.name}: {role.clock} at {busy} for {limits['high_phase_ns']:g} ns and "
             f"at {idle} for {limits['idle_phase_ns']:g} ns after the release")
    phases = {name: limits[name] for name in ("high_phase_ns", "idle_phase_ns")}
    return condition.Conditioning(header, cell, netlist_file, netlist_text, ports, points, time - limits["lead_ps"],
                                  1 - state.value, lowest_load(cell, role) * header.load_unit, title, phases)


def start_state(header, cell, netlist_file, netlist_text, ports, state, folder, gate=None, limits=None, say=None):
    """The node voltages that a pulse state's bench starts from: None for the DC start, else its conditioning's end,
    simulated in folder unless a result with the same digest is there."""
    if state.start == "dc":
        return None
    return conditioning(header, cell, netlist_file, netlist_text, ports, state, limits).run(folder, gate, say)


class Bench:
    """The pulse deck of one cell and state, run one transient at a time in a pipe-mode session. A conditioned state
    starts every transient from initial, the node voltages at the end of its conditioning, with the pulse at the
    lead."""

    def __init__(self, header, cell, netlist_file, ports, state, limits=None, title="", initial=None):
        self.limits = checked_limits(limits)
        self.header, self.state, self.initial = header, state, initial
        self.arguments = (header, cell, netlist_file, ports)
        self.role = role = plan.role(cell)
        vdd = header.vdd
        start, edges, from_level, self.from_second = schedule(role, state)
        if (state.start == "conditioned") != bool(initial):
            raise plan.PlanError(f"{state.name}: " + ("the conditioned start needs the node voltages of its conditioning"
                                                      if not initial else "a DC start takes no node voltages"))
        if initial:
            # the conditioning ran the sequence before the pulse, so the deck holds its end levels
            for pin, level in edges:
                start[pin] = level
            edges = []
        self.from_level = from_level
        self.fast = fast_ramps(header, cell)

        # the fixed edges, each followed by the gap
        points, level, time = waves(start, [(pin, to, self.limits["gap_ps"]) for pin, to in edges], self.fast,
                                    self.limits["lead_ps"], state.name)
        if level[state.pin] != from_level:
            raise plan.PlanError(f"{state.name}: {state.pin} is at {level[state.pin]} where the pulse starts from {from_level}")
        self.start_ps = time
        self.fixed = points.pop(state.pin) + [(time, from_level)]
        increasing([t for t, _ in self.fixed], state.name)
        self.edges = ("rise", "fall") if from_level == 0 else ("fall", "rise")
        rise, fall = header.threshold("input", "rise"), header.threshold("input", "fall")
        # thresholds as fractions of the way from the start level
        self.thresholds = (rise, fall) if from_level == 0 else (1 - fall, 1 - rise)
        self.before = {"q": 1 - state.value}

        sources = []
        for pin, found in sorted(points.items()):
            if len(found) == 1:
                sources.append(f"v{pin.lower()} {decks.node(pin)} 0 {decks.number(found[0][1] * vdd)}")
            else:
                sources.append(f"v{pin.lower()} {decks.node(pin)} 0 "
                               + decks.pwl([(t * 1e-12, value * vdd) for t, value in found]))
        fixed = " ".join(f"{decks.number(t * 1e-12)} {decks.number(value * vdd)}" for t, value in self.fixed)
        p1, f1, p2, f2, p3 = self.shape(self.ramps(self.reference_transition(cell))[0:2], 2 * WIDE_PS)
        self.stored = (f"v({role.output.lower()})/{vdd:g}" if state.value == 1 else f"1 - v({role.output.lower()})/{vdd:g}")
        self.deck = decks.render(
            "pulse", title=title or f"{cell['name']} pulse width, {state.name}", models=str(kit.fet_models()),
            section=header["model_section"], netlist=netlist_file, temp=f"{header.temperature:g}", vdd=f"{vdd:g}",
            pulse_node=decks.node(state.pin), from_level=decks.number(from_level * vdd), start=decks.number(self.start_ps),
            pulse_fixed=fixed, p1=decks.number(p1), v1=decks.number(self.volts(f1)), p2=decks.number(p2),
            v2=decks.number(self.volts(f2)), p3=decks.number(p3), sources="\n".join(sources),
            instance=decks.instance(cell["name"], ports), output_node=decks.node(role.output),
            load=decks.number(lowest_load(cell, role) * header.load_unit),
            initial=condition.initial_lines(initial or {}, role.output.lower()))

    def reference_bench(self):
        """The bench that the pushout reference is taken on: this one from the DC start, else the DC twin of its
        state, so that both starts of a pulse share one reference."""
        if not self.initial:
            return self
        return Bench(*self.arguments, self.state.twin("dc"), self.limits)

    @staticmethod
    def reference_transition(cell):
        return min(min(table["index_1"]) for arc in cell["arcs"] for table in arc["tables"].values() if table["index_1"])

    def volts(self, fraction):
        return self.header.vdd * (fraction if self.from_level == 0 else 1 - fraction)

    def ramps(self, transition):
        """(first ramp, second ramp) in ps of the pulse at the pin's transition, rounded as the deck receives them."""
        found = tuple(float(decks.number(self.header.ramp(transition, edge) / 1e-12)) for edge in self.edges)
        if min(found) <= 0:
            raise decks.DeckError("every ramp must be longer than zero")
        return found

    def shape(self, ramps, width):
        first, second = ramps
        return shape(self.start_ps, first, second, width, *self.thresholds, self.limits["cut_ps"])

    def origin(self, ramps, width):
        """The input threshold time (ps) that the pulse's output delay runs from."""
        crossing = self.start_ps + self.thresholds[0] * ramps[0]
        return crossing + width if self.from_second else crossing

    def start(self, folder, gate=None):
        return session.Simulator(self.deck, folder, gate)

    def run(self, simulator, transition, width, gate=None):
        if gate is None:
            return self.transient(simulator, transition, width)
        with gate:
            return self.transient(simulator, transition, width)

    def transient(self, simulator, transition, width):
        width = rounded(width)
        ramps = self.ramps(transition)
        p1, f1, p2, f2, p3 = self.shape(ramps, width)
        stop = math.ceil(p3 + self.limits["tail_ps"])
        increasing([t for t, _ in self.fixed] + [p1, p2, p3, stop], f"{self.state.name} at {width:.6g} ps")
        step = decks.number(self.limits["step_ps"] * 1e-12)
        ending = ["let lirem_last = time[length(time)-1]", "echo lirem end $&lirem_last"]
        output = simulator.command([f"alterparam p1={decks.number(p1)}", f"alterparam v1={decks.number(self.volts(f1))}",
                                    f"alterparam p2={decks.number(p2)}", f"alterparam v2={decks.number(self.volts(f2))}",
                                    f"alterparam p3={decks.number(p3)}", "reset", f"tran {step} {stop}e-12 0 {step}"] + ending)

        # A run that reaches within 1 ps of its stop has its 1.5 ns tail. ngspice can stop a run earlier with
        # "timestep too small" where a step lands a hair before a ramp corner (hdll dfrtp_4, at the second corner of
        # a reference pulse, 2026-12-21), so that run is taken once more at 0.9 of the step, as the constraint deck
        # does (DR-10); a second stop fails
        if figures(output, "end", 1)[0] < (stop - 1) * 1e-12:
            retry = decks.number(0.9 * self.limits["step_ps"] * 1e-12)
            output = simulator.command(["destroy all", f"tran {retry} {stop}e-12 0 {retry}"] + ending)
            if figures(output, "end", 1)[0] < (stop - 1) * 1e-12:
                raise SearchError(f"{self.state.name}: the transient at {width:.6g} ps stopped at "
                                  f"{figures(output, 'end', 1)[0]:g} s, and again at 0.9 of the step")
        start, ahead = self.start_ps * 1e-12, (self.start_ps - 1) * 1e-12
        output = simulator.command([f"let qn = {self.stored}", "let lirem_final = qn[length(qn)-1]",
                                    f"let lirem_peak = vecmax(qn * (time ge {start:.9g}))",
                                    f"let lirem_before = vecmax(qn * (time ge {ahead:.9g}) * (time le {start:.9g}))",
                                    "echo lirem levels $&lirem_final $&lirem_peak $&lirem_before"])
        final, peak, before = figures(output, "levels", 3)
        if before > 1 - STORED_LEVEL:
            raise SearchError(f"{self.state.name}: Q is at {before:.3f} of the new value when the pulse starts, where the "
                              "sequence before it should have left it at the old one")
        low, delay = -1.0, -1.0
        if peak >= HALF_SWING:
            output = simulator.command([f"meas tran tq when qn=0.5 rise=1 td={start:.9g}",
                                        "let tail = qn + 2*(time lt tq*(1 + 1e-6))", "let lirem_low = vecmin(tail)",
                                        "echo lirem crossing $&lirem_low"], measures="tq")
            (low,) = figures(output, "crossing", 1)
            found = [value for name, value in output.measures if name == "tq"]
            if len(found) != 1:
                raise SearchError(f"{self.state.name}: the run at {width:.6g} ps peaked past half but gave no crossing time")
            delay = found[0] * 1e12 - self.origin(ramps, width)
        simulator.command(["destroy all"])
        return Run(width, final, low, peak, delay)

    def reference(self, simulator, transition, gate=None):
        """The pulse's output delay with a pulse WIDE_PS longer than its two ramps."""
        ramps = self.ramps(transition)
        run = self.run(simulator, transition, ramps[0] + ramps[1] + self.limits["wide_ps"], gate)
        if not passes(self.state, run):
            raise SearchError(f"{self.state.name}: the reference pulse at {transition:g} ns did not pass")
        return run.delay


# The search of one width

def bracket(judge, runs):
    """(narrowest passing width wider than every failing one, widest failing width) over the runs, None where no run
    is on that side. A pulse can pass and a wider one fail: hd dfrtp_4's RESET_B pulse with CLK high at 0.027 ns
    passes at 205 ps, and at 212 ps its release meets Q mid-edge and Q falls back past half before it settles. The
    width written must hold for every wider pulse, so the bracket lies above the widest failure seen."""
    failing = [run.width for run in runs if not judge(run)]
    fail_end = max(failing, default=None)
    passing = [run.width for run in runs if judge(run) and (fail_end is None or run.width > fail_end)]
    return min(passing, default=None), fail_end


def islands(judge, runs):
    """Widths that pass below the widest failing one."""
    failing = max((run.width for run in runs if not judge(run)), default=None)
    return sorted(run.width for run in runs if failing is not None and run.width < failing and judge(run))


def settle(judge, runs, simulate, centre, half, limits, mode="search"):
    """Run widths until the boundary is known to the resolution (search), or known to lie within half of centre
    (check: returns True or False). runs holds the point's earlier runs of this state and gains the new ones."""
    least = limits["least_ps"]
    steps = grow = 0

    def run(width):
        width = rounded(max(width, least))
        if any(earlier.width == width for earlier in runs):
            raise SearchError(f"the search would run {width:.9g} ps a second time")
        runs.append(simulate(width))

    while True:
        passing, failing = bracket(judge, runs)
        if mode == "check":
            low, high = rounded(max(centre - half, least)), rounded(centre + half)
            if (passing is not None and passing <= low) or (failing is not None and failing >= high):
                return False
            if passing is not None and passing <= high and failing is not None and failing >= low:
                return True
            run(high if passing is None or passing > high else low)
            continue
        if passing is not None and passing <= least:
            raise SearchError(f"a pulse of the least width tried, {least:g} ps, passes")
        if passing is None or failing is None:
            if passing is None and failing is None:
                run(centre + half)
                continue
            side = 1 if passing is None else -1
            known = failing if passing is None else passing
            for grow in range(grow, limits["max_grow"] + 1):
                width = rounded(max(centre + side * half * (2 ** (grow + 1) - 1), least))
                if side * (width - known) > 0:
                    break
            else:
                raise SearchError(f"no bracket after {limits['max_grow']} doublings: every width gives "
                                  f"{'a fail' if passing is None else 'a pass'}")
            run(width)
            continue
        if passing - failing < limits["resolution_ps"]:
            return passing, failing
        if steps >= limits["max_steps"]:
            raise SearchError(f"{steps} steps left a bracket of {passing - failing:.6g} ps")
        steps += 1
        run((passing + failing) / 2)


# The refinement of one state's tables along the pin's transition

def halved(axis):
    return sorted(set(axis) | {grid.midpoint(low, high) for low, high in zip(axis, axis[1:])})


def spline(axis, values):
    return grid.along(axis, values, grid.OFFSET_NS)


def predict(axis, values, x):
    return float(spline(axis, values)(grid.coordinate(x, grid.OFFSET_NS)))


class Point:
    """The runs of one state at one transition, and its pushout reference."""

    def __init__(self, transition):
        self.transition = transition
        self.runs = []
        self.reference = None


class StateTables:
    """One state's pass-fail and pushout tables, measured from shared runs on one axis."""

    def __init__(self, state, criteria, kit_axis, bench_factory, folder, gate, limits, say, label):
        self.state, self.criteria, self.kit_axis = state, criteria, list(kit_axis)
        self.axis = halved(self.kit_axis)
        self.make, self.folder, self.gate, self.limits = bench_factory, folder, gate, limits
        self.say, self.label = say, label
        self.points, self.values, self.rows = {}, {chosen: {} for chosen in criteria}, {chosen: {} for chosen in criteria}
        self.summary = {"state": state.name, "kit_axis": self.kit_axis, "start_axis": list(self.axis), "rounds": [],
                        "start": {"name": state.start} | ({name: limits[name] for name in ("high_phase_ns", "idle_phase_ns")}
                                                          if state.start == "conditioned" else {})}
        self.transients = 0

    def judge(self, chosen, point):
        if chosen.kind == "passfail":
            return lambda run: passes(self.state, run)
        return lambda run: passes(self.state, run, chosen.fraction, point.reference)

    def point(self, transition):
        return self.points.setdefault(grid.key(transition, 1.0)[0], Point(transition))

    def measure(self, bench, simulator, transition, seed, round_name):
        """Search every criterion at transition, pass-fail first; seed is (centre, half)."""
        point = self.point(transition)

        def simulate(width):
            self.transients += 1
            return bench.run(simulator, transition, width, self.gate)

        centre, half = seed
        for chosen in sorted(self.criteria, key=lambda chosen: chosen.kind != "passfail"):
            if chosen.kind == "pushout" and point.reference is None:
                self.transients += 1
                point.reference = self.reference(bench, simulator, transition)
            before = len(point.runs)
            passing, failing = settle(self.judge(chosen, point), point.runs, simulate, centre, half, self.limits)
            found = islands(self.judge(chosen, point), point.runs)
            if found:
                self.summary.setdefault("islands", []).append({"index_1": transition, "criterion": chosen.name,
                                                               "passing_ps": found, "failing_ps": failing})
            self.values[chosen][point.transition] = passing
            self.rows[chosen][point.transition] = [passing, failing, len(point.runs) - before,
                                                   point.reference if chosen.kind == "pushout" else -1.0, round_name]
            centre, half = passing, self.limits["seed_half_ps"]

    def check(self, bench, simulator, transition, predicted):
        """Whether every criterion's boundary lies within CHECK_PS of its prediction at transition."""
        point = self.point(transition)

        def simulate(width):
            self.transients += 1
            return bench.run(simulator, transition, width, self.gate)

        agree = True
        for chosen in sorted(self.criteria, key=lambda chosen: chosen.kind != "passfail"):
            if chosen.kind == "pushout" and point.reference is None:
                self.transients += 1
                point.reference = self.reference(bench, simulator, transition)
            agree &= settle(self.judge(chosen, point), point.runs, simulate, predicted[chosen], self.limits["check_ps"],
                            self.limits, mode="check")
        return agree

    def reference(self, bench, simulator, transition):
        """The pushout reference at transition; a conditioned state's comes from a session of its DC twin."""
        if not bench.initial:
            return bench.reference(simulator, transition, self.gate)
        if self.twin is None:
            self.twin = bench.reference_bench()
            self.twin_session = self.twin.start(Path(f"{self.folder}-reference"), self.gate)
        return self.twin.reference(self.twin_session, transition, self.gate)

    def refine(self):
        bench = self.make(self.state)
        simulator = bench.start(self.folder, self.gate)
        self.twin = self.twin_session = None
        try:
            limits = self.limits
            seed = (limits["first_centre_ps"], limits["first_half_ps"])
            for number, transition in enumerate(self.axis):
                self.measure(bench, simulator, transition, seed, "round0")
                seed = (self.values[self.criteria[0]][transition], limits["next_half_ps"])
            status = "misses"
            for number in range(1, limits["max_rounds"] + 1):
                midpoints = [grid.midpoint(low, high) for low, high in zip(self.axis, self.axis[1:])]
                predicted = {x: {chosen: predict(self.axis, [self.values[chosen][t] for t in self.axis], x)
                                 for chosen in self.criteria} for x in midpoints}
                missing = [x for x in midpoints if not self.check(bench, simulator, x, predicted[x])]
                record = {"axis": list(self.axis), "checks": len(midpoints), "missing": len(missing)}
                self.summary["rounds"].append(record)
                if not missing:
                    status = "agrees"
                    break
                # the missing midpoints are measured for their figure even where the axis would pass its cap
                for x in missing:
                    self.measure(bench, simulator, x, (predicted[x][self.criteria[0]], limits["seed_half_ps"]), f"round{number}")
                record["worst_miss_ps"] = max(abs(self.values[chosen][x] - predicted[x][chosen])
                                              for x in missing for chosen in self.criteria)
                if len(self.axis) + len(missing) > limits["measured_cap"]:
                    break
                self.axis = sorted(self.axis + missing)
                self.say(f"{self.label}: {self.state.name}: round {number}: {len(missing)} of {len(midpoints)} midpoints "
                         f"missed, axis of {len(self.axis)}, {self.transients} transients so far")
            simulator.close()
            if self.twin_session:
                self.twin_session.close()
        except Exception:
            simulator.kill()
            if self.twin_session:
                self.twin_session.kill()
            raise
        self.summary.update({"status": status, "axis": list(self.axis), "transients": self.transients})
        return self.summary

    def result(self):
        rows = []
        on_axis = set(self.axis)
        for chosen in self.criteria:
            for transition, row in sorted(self.rows[chosen].items()):
                passing, failing, runs, reference, round_name = row
                rows.append([self.state.name, self.state.pin, int(self.state.high), chosen.name, transition, passing, failing, runs,
                             reference, round_name, int(transition in on_axis)])
        return rows


def kit_axis(cell, role, pin, high):
    """The kit's index of the pin's min_pulse_width table of that level, or of the other level where it has none."""
    for arc in kit.find_arc(cell, pin, pin, "min_pulse_width"):
        tables = arc["tables"]
        name = "rise_constraint" if high else "fall_constraint"
        table = tables.get(name) or next(iter(tables.values()), None)
        if table and table["index_1"]:
            return table["index_1"]
    raise plan.PlanError(f"{cell['name']}: the kit has no min_pulse_width table on {pin}")


def run_cell(criteria, context, folder, label, say=None, gate=None, workers=1, make_bench=None, limits=None, initials=None):
    """Measure every state of every pulse of one cell, each state in its own session; initials holds the node
    voltages of each conditioned state. Returns {(pin, high): [StateTables]}."""
    say = say or (lambda text: None)
    role = plan.role(context.cell)
    netlist_file = os.path.relpath(folder / "cell.spice", folder / "state0")
    factory = make_bench or (lambda state: Bench(context.header, context.cell, netlist_file, context.ports, state, limits,
                                                 initial=(initials or {}).get(state)))
    work, tables = queue.Queue(), {}
    number = 0
    for key, found in states(role).items():
        axis = kit_axis(context.cell, role, *key)
        for state in found:
            table = StateTables(state, criteria, axis, factory, folder / f"state{number}", gate, {**LIMITS, **(limits or {})},
                                say, label)
            tables.setdefault(key, []).append(table)
            work.put(table)
            number += 1
    total, failures, done = work.qsize(), [], [0]
    say(f"{label}: pulse widths of {total} states, each in its own session")

    def worker():
        while not failures:
            try:
                table = work.get_nowait()
            except queue.Empty:
                return
            try:
                table.refine()
            except Exception as error:
                failures.append(SearchError(f"{label} {table.state.name}: {error}"))
                return
            done[0] += 1
            say(f"{label}: {table.state.name}: {table.summary['status']}, axis of {len(table.axis)}, "
                f"{table.transients} transients; {total - done[0]} of {total} states left")

    threads = [threading.Thread(target=worker) for _ in range(max(1, min(workers, total)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    return tables
