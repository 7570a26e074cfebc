"""The releasing-level pulse width of the asynchronous pin: the least sum of the release's lead before a clock edge
and the re-assertion's lag after it that still stores, at one point, by the knee bisection with a confirming run
either side or, where they do not confirm it, a golden-section search on the lag; and the refinement of one state's
widths along the pin's own transition"""

import math
from dataclasses import dataclass

from . import grid
from .search import SearchError, rounded

RESOLUTION_PS = 0.1
FIRST_STEP_PS = 1.0         # the first step away from a seed; each next one doubles
MAX_GROW = 12               # doublings of the first step before a search gives up: 1 ps to 4 ns
MAX_STEPS = 30              # bisection steps of one search
CONFIRM_PS = 2.0            # the confirming runs lie this far either side of the knee's lag
MARGIN_PS = 0.2             # ... with their sum this much below the knee's width
BEYOND_REMOVAL_PS = 200.0   # the largest lag searched lies this far past the library's pass-fail removal
FAR_PS = 1000.0             # the greatest lead tried at a lag: this far ahead of the independent recovery
LAG_TOLERANCE_PS = 0.5      # the golden-section search ends when its bracket on the lag is narrower than this
BOUND_RESOLUTION_PS = 2.0   # the least lag that bounds the search from below holds, to this
MAX_GOLDEN = 24             # golden-section steps of one search
CHECK_PS = 0.6              # a midpoint agrees when its width lies within this of the fit's prediction
MAX_ROUNDS = 8
MEASURED_CAP = 14           # the measured axis holds at most this many points, as the other pulse widths

LIMITS = {"resolution_ps": RESOLUTION_PS, "first_step_ps": FIRST_STEP_PS, "max_grow": MAX_GROW, "max_steps": MAX_STEPS,
          "confirm_ps": CONFIRM_PS, "margin_ps": MARGIN_PS, "beyond_removal_ps": BEYOND_REMOVAL_PS, "far_ps": FAR_PS,
          "lag_tolerance_ps": LAG_TOLERANCE_PS, "bound_resolution_ps": BOUND_RESOLUTION_PS, "max_golden": MAX_GOLDEN, "check_ps": CHECK_PS, "max_rounds": MAX_ROUNDS,
          "measured_cap": MEASURED_CAP}

PHI = (math.sqrt(5.0) - 1.0) / 2.0


class ReleasingError(SearchError):
    pass


@dataclass(frozen=True)
class Placement:
    """The least sum found at one point: the width (lead + lag, ps), its placement (lead before and lag after the
    clock edge, ps), how it was found (knee, or search where the confirming runs did not hold) and the independent
    recovery of the criterion (ps)."""
    width: float
    lead: float
    lag: float
    method: str
    independent: float


def checked_limits(limits):
    unknown = set(limits or {}) - set(LIMITS)
    if unknown:
        raise ReleasingError(f"unknown releasing limits: {', '.join(sorted(unknown))}")
    return {**LIMITS, **(limits or {})}


def bounded_least(holds, seed, low, high, limits):
    """(least value that holds, greatest that fails) in [low, high] to the resolution, by steps of first_step_ps
    doubling away from seed and then bisection; (low, None) where low holds, and None where high fails. Every run
    lies beyond the bracket's ends on the side that its verdict leaves open, or between them, so the verdicts cannot
    come out of order; a value that holds below a failing one that was never run (an island) is not looked for."""
    if not high >= low:
        raise ReleasingError(f"an empty range from {low:.6g} to {high:.6g} ps")
    verdicts = {}

    def at(value):
        value = rounded(min(max(value, low), high))
        if value not in verdicts:
            verdicts[value] = bool(holds(value))
        return value

    def ends():
        holding = min((value for value, held in verdicts.items() if held), default=None)
        failing = max((value for value, held in verdicts.items() if not held), default=None)
        return holding, failing

    at(seed)
    step = limits["first_step_ps"]
    for _ in range(limits["max_grow"] + 2):
        holding, failing = ends()
        if holding is None:
            if failing >= rounded(high):
                return None
            at(failing + step)
        elif failing is None:
            if holding <= rounded(low):
                return holding, None
            at(holding - step)
        else:
            break
        step *= 2
    else:
        raise ReleasingError(f"no bracket after {limits['max_grow']} doublings of the step")
    holding, failing = ends()
    for _ in range(limits["max_steps"]):
        if holding - failing <= limits["resolution_ps"] + 1e-9:
            return holding, failing
        middle = at((holding + failing) / 2)
        if middle in (holding, failing):
            return holding, failing
        holding, failing = ends()
    if holding - failing <= limits["resolution_ps"] + 1e-9:
        return holding, failing
    raise ReleasingError(f"{limits['max_steps']} steps left a bracket of {holding - failing:.6g} ps")


def least_lead(stores, lag, seed, independent, limits):
    """The least lead that stores at lag, from seed; None where the lead far_ps ahead of the independent recovery
    does not store there. The sum of lead and lag is kept above zero, since a narrower pulse releases nothing."""
    found = bounded_least(lambda lead: stores(lead, lag), seed, -lag + limits["resolution_ps"],
                          independent + limits["far_ps"], limits)
    return None if found is None else found[0]


def golden(cost, low, high, limits):
    """[(x, cost)] of a golden-section search for the least cost over [low, high], until the bracket is narrower
    than lag_tolerance_ps, at most max_golden steps; a cost of None counts as larger than any other."""
    seen = {}

    def f(x):
        x = rounded(x)
        if x not in seen:
            seen[x] = cost(x)
        value = seen[x]
        return math.inf if value is None else value

    a, b = low, high
    c, d = b - PHI * (b - a), a + PHI * (b - a)
    fc, fd = f(c), f(d)
    for _ in range(limits["max_golden"]):
        if b - a < limits["lag_tolerance_ps"]:
            return sorted(seen.items())
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - PHI * (b - a)
            fc = f(c)
        else:
            a, c, fc = c, d, fd
            d = a + PHI * (b - a)
            fd = f(d)
    if b - a < limits["lag_tolerance_ps"]:
        return sorted(seen.items())
    raise ReleasingError(f"{limits['max_golden']} golden-section steps left a bracket of {b - a:.6g} ps on the lag")


def least_sum(stores, independent, seed_lag, floor, top, limits=None):
    """The Placement of the least lead + lag that stores, where stores(lead, lag) is the criterion's verdict of one
    run and independent its recovery with the pin never asserted again. The knee: the least lag in [floor, top] at
    which a release at the independent recovery stores, from seed_lag. Where L rises faster than R falls below the
    knee and stays flat above it, the sum is least there; a run confirming_ps either side, its sum margin_ps below
    the knee's, must not store. Otherwise (no knee, or a confirming run that stores) a golden-section search on the
    lag over [least lag, top], each lag's least lead searched from the neighbours' line, gives the least sum seen,
    the knee's among them."""
    limits = checked_limits(limits)
    knee = bounded_least(lambda lag: stores(independent, lag), seed_lag, floor, top, limits)
    best = None
    if knee is not None:
        lag = knee[0]
        width = independent + lag
        best = Placement(rounded(width), independent, lag, "knee", independent)
        shift, margin = limits["confirm_ps"], limits["margin_ps"]
        left_lag = max(lag - shift, floor)
        confirmed = lag <= floor or not stores(width - margin - left_lag, left_lag)
        confirmed = confirmed and not stores(width - margin - (lag + shift), lag + shift)
        if confirmed:
            return best
    # the least lag at which a release far ahead stores bounds the search from below
    least = bounded_least(lambda lag: stores(independent + limits["far_ps"], lag),
                          knee[0] if knee is not None else seed_lag, floor, top,
                          {**limits, "resolution_ps": limits["bound_resolution_ps"]})
    if least is None:
        raise ReleasingError(f"no lag up to {top:.6g} ps stores, even with the release {limits['far_ps']:g} ps ahead of "
                             f"the independent recovery")
    leads = {}

    def seed_at(lag):
        """The lead at lag read from the line through the two nearest lags already searched."""
        known = sorted(leads, key=lambda at: (abs(at - lag), at))[:2]
        if not known:
            return independent if best is None else best.width - lag
        if len(known) == 1 or known[0] == known[1]:
            return leads[known[0]]
        (x0, x1) = known
        return leads[x0] + (leads[x1] - leads[x0]) * (lag - x0) / (x1 - x0)

    def cost(lag):
        lead = least_lead(stores, lag, seed_at(lag), independent, limits)
        if lead is None:
            return None
        leads[lag] = lead
        return lead + lag

    seen = golden(cost, least[0], top, limits)
    for lag, width in seen:
        if width is not None and (best is None or width < best.width):
            best = Placement(rounded(width), leads[lag], lag, "search", independent)
    if best is None:
        raise ReleasingError("no lag of the search stores")
    if best.method == "knee":
        best = Placement(best.width, best.lead, best.lag, "knee after search", independent)
    return best


def largest(placements):
    """(key, Placement) of the widest of {key: Placement}, the first key in sorted order among equals."""
    if not placements:
        raise ReleasingError("no width to take the largest of")
    key = max(sorted(placements, key=str), key=lambda key: placements[key].width)
    return key, placements[key]


# The refinement of one state's widths along the pin's transition

def halved(axis):
    return sorted(set(axis) | {grid.midpoint(low, high) for low, high in zip(axis, axis[1:])})


def predict(axis, values, x):
    return float(grid.along(axis, values, grid.OFFSET_NS)(grid.coordinate(x, grid.OFFSET_NS)))


def refine(measure, kit_axis, names, limits=None, say=None):
    """({transition: {name: Placement}}, summary) of one state: measure(transition) gives every criterion's
    Placement there. The axis starts from the kit's index with the geometric midpoint of each interval; each round
    searches every midpoint of the axis in full and adds those whose width lies more than check_ps from the fit's
    prediction (the not-a-knot cubic in log(transition + 0.1 ns)), until every midpoint agrees, the axis would pass
    measured_cap, or max_rounds."""
    limits = checked_limits(limits)
    say = say or (lambda text: None)
    axis = halved(sorted(kit_axis))
    found, searched = {}, []
    for x in axis:
        found[x] = measure(x)
        searched.append([x, 0])
    rounds, status = [], "misses"
    for number in range(1, limits["max_rounds"] + 1):
        midpoints = [grid.midpoint(low, high) for low, high in zip(axis, axis[1:])]
        predicted = {x: {name: predict(axis, [found[t][name].width for t in axis], x) for name in names} for x in midpoints}
        for x in midpoints:
            if x not in found:
                found[x] = measure(x)
                searched.append([x, number])
        misses = {x: max(abs(found[x][name].width - predicted[x][name]) for name in names) for x in midpoints}
        missing = sorted(x for x, miss in misses.items() if miss > limits["check_ps"])
        record = {"axis": list(axis), "checks": len(midpoints), "missing": len(missing),
                  "worst_miss_ps": max(misses.values()) if misses else 0.0}
        rounds.append(record)
        say(f"round {number}: {len(missing)} of {len(midpoints)} midpoints missed, worst {record['worst_miss_ps']:.2f} ps")
        if not missing:
            status = "agrees"
            break
        if len(axis) + len(missing) > limits["measured_cap"]:
            break
        axis = sorted(axis + missing)
    return found, {"kit_axis": sorted(kit_axis), "axis": axis, "status": status, "rounds": rounds, "searched": searched}


# One state's session: the dependent deck at one clock transition and one start

@dataclass(frozen=True)
class State:
    """One way of measuring the releasing-level width: the start (a constraint variant: dc or conditioned, after sce0-
    or sce1- for a scan flop) and the clock's transition (ns), on the asynchronous pin."""
    pin: str
    variant: str
    clock: float

    @property
    def name(self):
        """A name without commas, since it is a column of result.csv."""
        from .. import plan
        level = plan.level_of(self.variant)
        scan = f" SCE={level[-1]}" if level else ""
        start = " conditioned" if plan.start_of(self.variant) == "conditioned" else ""
        return f"{self.pin} high{scan} clock {self.clock:g}{start}"


def clock_axis(cell, role):
    """The kit's clock transitions of the cell's recovery table (ns)."""
    from .constraint import constraint_table
    _, table = constraint_table(cell, role, "recovery")
    return sorted(table["index_1"])


def states(cell):
    """Every State of a cell: each constraint variant at each of the kit's clock transitions."""
    from .. import plan
    role = plan.role(cell)
    return [State(role.async_pin, variant, x) for variant in plan.variants(role) for x in clock_axis(cell, role)]


COLUMNS = ["state", "pin", "high", "criterion", "index_1", "width_ps", "lead_ps", "lag_ps", "method", "independent_ps",
           "reference_ps", "round", "grid"]


class Session:
    """The dependent deck of one state in its own ngspice session, and for a conditioned state a second session of
    its DC twin, started when first asked, for the pushout references (taken on the DC start)."""

    def __init__(self, make_bench, state, folder, gate):
        from .. import plan
        self.make_bench, self.state, self.folder, self.gate = make_bench, state, folder, gate
        self.bench = make_bench(state.variant)
        self.simulator = self.bench.start(folder / "session", gate)
        level = plan.level_of(state.variant)
        self.twin_variant = plan.variant_name(level, "dc")
        self.twin = self.twin_simulator = None
        self.runs = {}
        self.references = {}

    def simulate(self, ramps, lead, lag):
        key = (ramps, rounded(lead), None if lag is None else rounded(lag))
        if key not in self.runs:
            self.runs[key] = self.bench.run(self.simulator, ramps, lead, lag, self.gate)
        return self.runs[key]

    def reference(self, ramps):
        if ramps not in self.references:
            if self.state.variant == self.twin_variant:
                self.references[ramps] = self.bench.dependent_reference(self.simulator, ramps, self.gate)
            else:
                if self.twin is None:
                    self.twin = self.make_bench(self.twin_variant)
                    self.twin_simulator = self.twin.start(self.folder / "reference", self.gate)
                self.references[ramps] = self.twin.dependent_reference(self.twin_simulator, ramps, self.gate)
        return self.references[ramps]

    def close(self):
        self.simulator.close()
        if self.twin_simulator:
            self.twin_simulator.close()

    def kill(self):
        self.simulator.kill()
        if self.twin_simulator:
            self.twin_simulator.kill()


def measure_point(session, criteria, y, seeds, limits, where=""):
    """{criterion name: Placement} of one state at the pin's transition y: the pushout reference, every criterion's
    independent recovery from shared runs (the release never asserted again), then each criterion's least sum,
    pushout first. seeds(x, y) gives ({name: recovery}, pass-fail removal) in ps, where the searches start."""
    from . import contour, dependent
    limits = checked_limits(limits)
    x = session.state.clock
    ramps = session.bench.point_ramps(x, y)
    reference = session.reference(ramps) if any(chosen.kind == "pushout" for chosen in criteria) else None
    judges = {chosen.name: (lambda run, fraction=chosen.fraction if chosen.kind == "pushout" else None:
                            dependent.passes(run, fraction, reference)) for chosen in criteria}
    recovery, removal = seeds(x, y)
    try:
        independent = contour.least_each(lambda lead: session.simulate(ramps, lead, None), judges,
                                         {name: recovery[name] for name in judges}, contour.LIMITS)
        top = rounded(max(removal, 0.0) + limits["beyond_removal_ps"])
        found, seed_lag = {}, removal
        for chosen in sorted(criteria, key=lambda chosen: chosen.kind != "pushout"):
            judge = judges[chosen.name]
            found[chosen.name] = least_sum(lambda lead, lag: judge(session.simulate(ramps, lead, lag)),
                                           independent[chosen.name][0], seed_lag, 0.0, top, limits)
            seed_lag = found[chosen.name].lag
    except SearchError as error:
        raise ReleasingError(f"{where}{session.state.name} at {y:g} ns: {error}") from None
    return found, reference


def run_state(make_bench, state, criteria, kit_axis, seeds, folder, gate=None, limits=None, say=None, where=""):
    """(rows, summary) of one state: its widths along the pin's transition under every criterion, refined."""
    say = say or (lambda text: None)
    folder.mkdir(parents=True, exist_ok=True)
    session = Session(make_bench, state, folder, gate)
    references = {}

    def measure(y):
        found, references[y] = measure_point(session, criteria, y, seeds, limits, where)
        return found

    names = [chosen.name for chosen in criteria]
    try:
        found, summary = refine(measure, kit_axis, names, limits, lambda text: say(f"{where}{state.name}: {text}"))
        session.close()
    except Exception:
        session.kill()
        raise
    rounds = {x: f"round{number}" for x, number in summary["searched"]}
    rows = []
    on_axis = set(summary["axis"])
    for chosen in criteria:
        for y in sorted(found):
            placement = found[y][chosen.name]
            rows.append([state.name, state.pin, 1, chosen.name, y, placement.width, placement.lead, placement.lag,
                         placement.method.replace(" ", "-"), placement.independent,
                         references[y] if references[y] is not None else -1.0, rounds[y], int(y in on_axis)])
    summary.update({"state": state.name, "variant": state.variant, "clock_ns": state.clock, "transients": len(session.runs) + len(session.references)})
    return rows, summary
