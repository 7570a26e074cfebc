"""The contour of dependent recovery and removal: at each lag of the re-assertion after the clock edge, the least
lead of the release before it that stores under each criterion; the least lag at which any release stores; and the
lags, placed densest where the lead bends, by halving the intervals whose midpoint misses the linear reading most"""

import heapq

from .search import SearchError, rounded

RESOLUTION_PS = 0.1
FIRST_STEP_PS = 1.0         # the first step away from a seed; each next one doubles
MAX_GROW = 16               # doublings of the first step before a search gives up: 1 ps to 65 ns
MAX_STEPS = 30              # bisection steps of one search
INITIAL_LAGS = 9            # lags placed before refinement, crowding the least lag by the cube of their rank
MAX_LAGS = 32               # the count that ends refinement; the first round of midpoints makes 2 * 9 - 1 = 17
TOLERANCE_PS = 1.0          # a midpoint within this of its interval's linear reading ends that interval's refinement
LEAST_INTERVAL_PS = 0.2     # an interval narrower than this is not halved
BEYOND_REMOVAL_PS = 200.0   # the largest lag lies this far past the independent removal
FAR_PS = 1000.0             # the release this far ahead of the independent recovery, for the least lag
APPROACH_PS = 0.5           # each pushout contour's lead at the largest lag against its independent recovery
MAX_SLOPE = 20.0            # an interval whose pass-fail lead falls more steeply than this, per ps of lag, is not halved

LIMITS = {"resolution_ps": RESOLUTION_PS, "first_step_ps": FIRST_STEP_PS, "max_grow": MAX_GROW, "max_steps": MAX_STEPS,
          "initial_lags": INITIAL_LAGS, "max_lags": MAX_LAGS, "tolerance_ps": TOLERANCE_PS,
          "least_interval_ps": LEAST_INTERVAL_PS, "max_slope": MAX_SLOPE, "beyond_removal_ps": BEYOND_REMOVAL_PS, "far_ps": FAR_PS,
          "approach_ps": APPROACH_PS}


class ContourError(SearchError):
    pass


def least_each(simulate, judges, seed, limits, floor=None):
    """{name: (least value that holds, greatest that fails, the run at the least)} for each judge, in their order:
    simulate(value) runs one value (ps) and each judge reads a run. seed is the first value run, or maps each judge to
    the first value of its own search, run where the runs before leave it undecided; a search with no value on one side
    steps away from the nearest by first_step_ps, doubling, and then halves its bracket to the resolution.
    Every run is judged under every verdict, and one whose verdict lies out of order (a value that holds below one
    that fails) fails the search. Values below floor are not run: where floor holds, it is the least value, with no
    failing one (None)."""
    runs = {}

    def at(value):
        value = rounded(value if floor is None else max(value, floor))
        if value not in runs:
            runs[value] = simulate(value)
        return value

    found = {}
    for name, judge in judges.items():
        def ends():
            holding = min((value for value, run in runs.items() if judge(run)), default=None)
            failing = max((value for value, run in runs.items() if not judge(run)), default=None)
            if holding is not None and failing is not None and failing > holding:
                raise SearchError(f"{name}: {holding:.6g} ps holds and {failing:.6g} ps, later, fails")
            return holding, failing

        start = seed.get(name) if isinstance(seed, dict) else seed if not runs else None
        holding, failing = ends() if runs else (None, None)
        if start is not None and (holding is None or start < holding) and (failing is None or start > failing):
            at(start)
        if not runs:
            raise SearchError(f"{name}: no seed to start from")
        holding, failing = ends()
        step, grows = limits["first_step_ps"], 0
        while holding is None or (failing is None and not (floor is not None and holding <= floor)):
            if grows > limits["max_grow"]:
                side = f"nothing holds up to {failing:.6g} ps" if holding is None else f"nothing fails down to {holding:.6g} ps"
                raise SearchError(f"{name}: {side} after {limits['max_grow']} doublings of the step")
            at(failing + step if holding is None else holding - step)
            step, grows = 2 * step, grows + 1
            holding, failing = ends()
        steps = 0
        while failing is not None and holding - failing > limits["resolution_ps"]:
            if steps >= limits["max_steps"]:
                raise SearchError(f"{name}: {steps} steps left a bracket of {holding - failing:.6g} ps")
            steps += 1
            middle = at((holding + failing) / 2)
            if middle in (holding, failing):
                break
            holding, failing = ends()
        found[name] = (holding, failing, runs[holding])
    return found


def lag_plan(least, greatest, count):
    """count lags from least to greatest, spaced by the cube of their rank, so that they crowd the least lag, where
    the lead rises steeply."""
    if count < 2 or not greatest > least:
        raise ContourError(f"a contour needs two lags or more between {least:.6g} and {greatest:.6g} ps")
    return [rounded(least + (greatest - least) * (rank / (count - 1)) ** 3) for rank in range(count)]


def linear(lags, leads, lag):
    """The linear reading of leads (one per lag, lags increasing) at lag, inside their range."""
    if not lags[0] <= lag <= lags[-1]:
        raise ContourError(f"lag {lag:.6g} ps lies outside the contour's {lags[0]:.6g} to {lags[-1]:.6g} ps")
    for left, right, low, high in zip(lags, lags[1:], leads, leads[1:]):
        if left <= lag <= right:
            return low if right == left else low + (high - low) * (lag - left) / (right - left)
    raise ContourError(f"lag {lag:.6g} ps: the contour's lags do not increase")


class Trace:
    """The contour of one cell, start and slew pair: simulate(lead, lag) runs one transient, judges maps each
    criterion to its verdict of a run, and least maps each criterion to the least lag at which any release stores
    under it, so that a lag below it asks nothing of that criterion."""

    def __init__(self, simulate, judges, least, greatest, seed, limits=None):
        self.simulate, self.judges, self.least, self.greatest = simulate, judges, least, greatest
        self.limits = {**LIMITS, **(limits or {})}
        self.points = {}            # {lag: {name: (lead, failing lead, run)}}
        self.misses = {}            # {midpoint lag: its worst lead's distance from its interval's linear reading}
        self.open = []              # intervals whose midpoint missed and that the count left unhalved
        self.seed = seed

    def measure(self, lag, seed):
        asked = {name: judge for name, judge in self.judges.items() if self.least[name] <= lag}
        self.points[lag] = least_each(lambda lead: self.simulate(lead, lag), asked, seed, self.limits)
        return self.points[lag]

    def lead(self, lag, name):
        return self.points[lag][name][0] if name in self.points[lag] else None

    def trace(self):
        first = next(iter(self.judges))
        lags = lag_plan(min(self.least.values()), self.greatest, self.limits["initial_lags"])
        seed = self.seed
        for lag in reversed(lags):                    # the lead only grows as the lag shrinks
            seed = {name: found[0] for name, found in self.measure(lag, seed).items()}
        # the midpoint of every first interval, then the worst of those that missed, until the count
        queue = []
        for left, right in zip(lags, lags[1:]):
            self.halve(left, right, queue)
        while queue and len(self.points) < self.limits["max_lags"]:
            _, left, right = heapq.heappop(queue)
            self.halve(left, right, queue)
        self.open += [(left, right) for _, left, right in queue]
        return self.points

    def halve(self, left, right, queue):
        """Measure the midpoint of (left, right) and queue each half where it missed the linear reading. An interval
        narrower than least_interval_ps, or whose chord falls more steeply than max_slope, is left open: there the
        lead rises too steeply for a linear reading."""
        first = next(iter(self.judges))
        slope = (self.lead(right, first) - self.lead(left, first)) / (right - left)
        if right - left < self.limits["least_interval_ps"] or -slope > self.limits["max_slope"]:
            self.open.append((left, right))
            return
        middle = rounded((left + right) / 2)
        self.measure(middle, {name: found[0] for name, found in self.points[right].items()})
        miss = 0.0
        for name in self.points[middle]:
            if self.lead(left, name) is not None:
                expected = linear([left, right], [self.lead(left, name), self.lead(right, name)], middle)
                miss = max(miss, abs(self.lead(middle, name) - expected))
        self.misses[middle] = miss
        if miss > self.limits["tolerance_ps"]:
            heapq.heappush(queue, (-miss, left, middle))
            heapq.heappush(queue, (-miss, middle, right))

    def held(self):
        """{(lag, next lag)} whose linear reading held: each interval between neighbouring lags that is a half of one
        whose midpoint lay within the tolerance, and not left open."""
        lags = sorted(self.points)
        return {(left, right) for left, right in zip(lags, lags[1:]) if (left, right) not in self.open}

    def curve(self, name):
        """(lags, leads) of one criterion, lags increasing."""
        lags = sorted(lag for lag in self.points if name in self.points[lag])
        return lags, [self.points[lag][name][0] for lag in lags]


def approach(trace, independent, names, limits=None):
    """Each named contour's lead at the largest lag must lie within approach_ps of its independent recovery, or the
    contour fails (design review TR-4)."""
    limits = {**LIMITS, **(limits or {})}
    for name in names:
        lags, leads = trace.curve(name)
        gap = leads[-1] - independent[name]
        if abs(gap) > limits["approach_ps"]:
            raise ContourError(f"{name} contour ends {gap:+.2f} ps from its independent recovery at lag {lags[-1]:.1f} ps, "
                               f"more than {limits['approach_ps']:g} ps")


def shrinking(trace, independent, name, limits=None):
    """The gap of one contour to its independent recovery at each lag, lags increasing; it must not grow by more than
    the resolution from one lag to the next (design review TR-4), or the contour fails."""
    limits = {**LIMITS, **(limits or {})}
    lags, leads = trace.curve(name)
    gaps = [lead - independent[name] for lead in leads]
    for left, right, low, high in zip(lags, lags[1:], gaps, gaps[1:]):
        if high > low + limits["resolution_ps"] + 1e-9:
            raise ContourError(f"{name} contour's gap grows from {low:.2f} ps at lag {left:.1f} ps to {high:.2f} ps at "
                               f"{right:.1f} ps")
    return gaps
