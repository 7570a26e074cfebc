"""Brackets of every verdict at one table point, narrowed by shared runs"""

from dataclasses import dataclass, field

RESOLUTION_PS = 0.1
MAX_STEPS = 24
MAX_GROW = 6

# Order in which the requests at one point are settled: the pass-fail boundary first, because removal under both
# criteria mostly lies within its final bracket, and pushout recovery last, on its own side.
ORDER = (("recovery", "passfail"), ("removal", "passfail"), ("removal", "pushout"), ("recovery", "pushout"))

STORED_LEVEL = 0.9          # Q ends within 10% of the stored rail
FORCED_LEVEL = 0.1          # Q ends within 10% of the forced rail
HALF_SWING = 0.5            # no glitch or fall back past half the swing


class SearchError(Exception):
    pass


def rounded(skew):
    """A skew as the deck receives it, nine significant digits, so that it compares equal to its run."""
    return float(f"{skew:.9g}")


@dataclass(frozen=True)
class Verdict:
    """What a bracket judges: an arc under a criterion."""
    arc: str                    # recovery or removal
    kind: str                   # passfail or pushout
    fraction: float = 0.0
    method: str = "bisection"

    @property
    def sense(self):
        """+1 where the arc passes at the lower skew (recovery), -1 where it passes at the higher (removal)."""
        return 1 if self.arc == "recovery" else -1

    @property
    def uses_reference(self):
        return self.arc == "recovery" and self.kind == "pushout"

    @property
    def rank(self):
        return ORDER.index((self.arc, self.kind))

    def describe(self):
        return f"{self.kind} {self.arc}"


@dataclass(frozen=True)
class Run:
    """One transient: its skew (ps), Q's normalised end level and peak (0 forced, 1 stored), and the delay to
    Q's stored level in ps, or -1 where the data was not stored."""
    skew: float
    final: float
    peak: float
    delay: float


def judge(verdict, run, reference=None):
    """(passes, margin): margin is the pushout criterion's distance from its limit, None where it has none."""
    if verdict.arc == "recovery":
        if run.delay < 0:
            return False, None
        if verdict.kind == "pushout":
            if reference is None:
                raise SearchError("pushout recovery needs the reference delay")
            margin = (1 + verdict.fraction) * reference - run.delay
            return margin >= 0, margin
        return True, None
    if run.final > FORCED_LEVEL:
        return False, None
    if verdict.kind == "pushout":
        margin = verdict.fraction - run.peak
        return margin >= 0, margin
    return run.peak < HALF_SWING, None


def bracket(verdict, runs, reference=None):
    """(pass end, its margin, fail end, its margin) over every run at the point: the passing run nearest the
    boundary and the failing one nearest it, None where no run is on that side. Verdicts out of order fail."""
    sense = verdict.sense
    passing, failing = None, None
    for run in runs:
        passes, margin = judge(verdict, run, reference)
        if passes:
            if passing is None or sense * (run.skew - passing[0]) > 0:
                passing = (run.skew, margin)
        elif failing is None or sense * (run.skew - failing[0]) < 0:
            failing = (run.skew, margin)
    if passing and failing and not sense * (failing[0] - passing[0]) > 0:
        raise SearchError(f"inverted bracket for {verdict.describe()}: {passing[0]:.6g} ps passes and {failing[0]:.6g} ps fails")
    return (passing or (None, None)) + (failing or (None, None))


@dataclass
class Request:
    """One verdict's need at one point: a full search to the resolution, or a check that the boundary lies
    within half of centre. Skews in ps."""
    verdict: Verdict
    mode: str                   # search or check
    centre: float
    half: float
    steps: int = 0              # narrowing runs
    grow: int = 0               # doublings of the seed bracket
    runs: int = 0               # runs this request chose
    last: str = ""              # the end that this request's previous narrowing run replaced
    pending: float = None       # skew of this request's previous narrowing run
    factors: dict = field(default_factory=dict)   # Illinois weights of kept ends, by skew
    outcome: tuple = None
    reference: float = -1.0     # the pushout reference delay at the point, -1 where none was run

    def ends(self):
        return rounded(self.centre - self.verdict.sense * self.half), rounded(self.centre + self.verdict.sense * self.half)

    def known(self, skew, passing, failing):
        """The verdict at skew that the runs imply, or None."""
        sense = self.verdict.sense
        if passing is not None and sense * (skew - passing) <= 0:
            return True
        if failing is not None and sense * (skew - failing) >= 0:
            return False
        return None

    def next_skew(self, runs, reference, limits):
        """The skew to run next, or None once the request is decided (its outcome is then set)."""
        passing, pass_margin, failing, fail_margin = bracket(self.verdict, runs, reference)
        if self.mode == "check":
            return self.next_check(passing, failing)
        self.weigh(passing, failing)
        sense = self.verdict.sense

        # seed ends, then doublings on the side with no run
        if passing is None or failing is None:
            if passing is None and failing is None:
                return self.ends()[0]
            side = -sense if passing is None else sense
            known = failing if passing is None else passing
            for grow in range(limits["max_grow"] + 1):
                skew = rounded(self.centre + side * self.half * (2 ** (grow + 1) - 1))
                if side * (skew - known) > 0:
                    if grow > self.grow:
                        self.grow = grow
                    return skew
            raise SearchError(f"no bracket for {self.verdict.describe()} after {limits['max_grow']} doublings: "
                              f"both ends give {0 if passing is None else 1}")

        width = abs(failing - passing)
        if width < limits["resolution_ps"]:
            self.outcome = (passing, failing)
            return None
        if self.steps >= limits["max_steps"]:
            raise SearchError(f"{self.steps} steps left a bracket of {width:.6g} ps for {self.verdict.describe()}")
        skew = (passing + failing) / 2
        if self.verdict.method == "secant" and pass_margin is not None and fail_margin is not None:
            skew = self.secant(passing, pass_margin, failing, fail_margin, limits["resolution_ps"], skew)
        self.steps += 1
        self.pending = skew = rounded(skew)
        return skew

    def secant(self, passing, pass_margin, failing, fail_margin, resolution, skew):
        """The Illinois guess, kept 0.4 of the resolution off either end so that a guess next to the root closes the
        bracket on the next run instead of creeping up to it."""
        pass_margin *= self.factors.get(passing, 1.0)
        fail_margin *= self.factors.get(failing, 1.0)
        if fail_margin == pass_margin:
            return skew
        guess = failing - fail_margin * (failing - passing) / (fail_margin - pass_margin)
        low, high = min(passing, failing), max(passing, failing)
        if not low < guess < high:
            return skew
        return min(max(guess, low + 0.4 * resolution), high - 0.4 * resolution)

    def weigh(self, passing, failing):
        """Halve the weight of an end that this request's narrowing runs have kept twice in a row."""
        if self.pending is None:
            return
        replaced = "pass" if passing == self.pending else "fail" if failing == self.pending else ""
        if replaced and replaced == self.last:
            kept = failing if replaced == "pass" else passing
            self.factors[kept] = self.factors.get(kept, 1.0) / 2
        self.last = replaced
        self.pending = None

    def next_check(self, passing, failing):
        """Runs at half the window first, so that the bracket they leave decides this check for a prediction that
        later moves by up to half the window, and checks of the same boundary under other criteria, with no runs."""
        pass_end, fail_end = self.ends()
        inner_pass = rounded(self.centre - self.verdict.sense * self.half / 2)
        inner_fail = rounded(self.centre + self.verdict.sense * self.half / 2)
        at_pass, at_fail = self.known(pass_end, passing, failing), self.known(fail_end, passing, failing)
        if at_pass is False or at_fail is True:
            self.outcome = (False,)
            return None
        if at_pass and at_fail is False:
            self.outcome = (True,)
            return None
        if at_pass is None:
            return inner_pass if self.known(inner_pass, passing, failing) is None else pass_end
        return inner_fail if self.known(inner_fail, passing, failing) is None else fail_end


def settle(requests, runs, simulate, reference, limits):
    """Run skews at one point until every request is decided. simulate(skew) returns a Run and reference() the
    point's pushout reference delay; runs holds the point's earlier runs and gains the new ones."""
    for request in sorted(requests, key=lambda request: request.verdict.rank):
        needs = request.verdict.uses_reference
        while True:
            skew = request.next_skew(runs, reference() if needs else None, limits)
            if skew is None:
                break
            if any(run.skew == skew for run in runs):
                raise SearchError(f"{request.verdict.describe()} would run {skew:.9g} ps a second time")
            run = simulate(skew)
            runs.append(run)
            request.runs += 1
            if request.pending is not None:
                request.pending = run.skew
    return requests
