"""A buffer's delay grid, refined until its tables read bilinearly hold between their points

A table is read between its points by bilinear interpolation, as OpenSTA reads it, and the specification holds that
reading to 5% or 2 ps of a direct run, whichever is larger, at points that no grid holds. Along each axis of a
rectangular grid the error of bilinear reading is that of linear reading between two points, largest near the
interval's middle, and inside a cell the two axes' errors add. So every interval is checked at its geometric
midpoint at every point of the other axis, and every cell at its centre, each against a direct run. An interval
whose midpoint errs past a share of the bound is split there, in the whole table, and the checks of the new grid are
run, for at most ROUNDS rounds. A midpoint that comes to be a grid point keeps its run.
"""

import math
from dataclasses import dataclass

from .. import plan
from ..liberty import table

FRACTION = 0.05         # the specification's bound: 5% of the direct figure,
BOUND_PS = 2.0          # or 2 ps, whichever is larger
# A checked midpoint is held to half the bound, because the reading may err more between the checked points than
# at them, where a figure bends unevenly inside an interval
SHARE = 0.5
ROUNDS = 4              # rounds of checks, each but the last followed by the splits that it asks for


@dataclass(frozen=True)
class Check:
    """One point between the grid's and one figure there. kind "x" lies inside the i-th interval of the first
    axis at the second axis's j-th point, "y" inside the j-th interval of the second axis at the first axis's i-th
    point, and "c" at the centre of cell (i, j)."""
    kind: str
    i: int
    j: int
    x: float
    y: float
    figure: str
    direct: float
    read: float
    bound: float

    @property
    def error(self):
        return self.read - self.direct

    def misses(self, share=1.0):
        return abs(self.error) > share * self.bound


def bound(direct, unit_ps):
    """The bound at a direct figure given in a time unit of unit_ps picoseconds."""
    return max(FRACTION * abs(direct), BOUND_PS / unit_ps)


def midpoint(low, high):
    """The geometric midpoint, rounded to six significant digits as the split axes are, strictly inside."""
    if not 0 < low < high:
        raise plan.PlanError(f"no midpoint between {low:g} and {high:g}")
    found = float(f"{math.sqrt(low * high):.6g}")
    if not low < found < high:
        raise plan.PlanError(f"the interval {low:g} to {high:g} is too narrow to split at six significant digits")
    return found


def places(xs, ys):
    """(kind, i, j, x, y) of every checked point of a grid."""
    found = [("x", i, j, midpoint(xs[i], xs[i + 1]), y) for i in range(len(xs) - 1) for j, y in enumerate(ys)]
    found += [("y", i, j, x, midpoint(ys[j], ys[j + 1])) for i, x in enumerate(xs) for j in range(len(ys) - 1)]
    found += [("c", i, j, midpoint(xs[i], xs[i + 1]), midpoint(ys[j], ys[j + 1]))
              for i in range(len(xs) - 1) for j in range(len(ys) - 1)]
    return found


def judged(xs, ys, known, figures, unit_ps):
    """Every check of the grid (xs, ys): known maps each simulated (x, y) to {figure: value}."""
    missing = [(x, y) for x in xs for y in ys if (x, y) not in known]
    missing += [(x, y) for _, _, _, x, y in places(xs, ys) if (x, y) not in known]
    if missing:
        raise plan.PlanError(f"no run at {len(missing)} points of the grid and its checks, first at {missing[0]}")
    found = []
    for figure in figures:
        values = [[known[x, y][figure] for y in ys] for x in xs]
        for kind, i, j, x, y in places(xs, ys):
            direct = known[x, y][figure]
            found.append(Check(kind, i, j, x, y, figure, direct, table.bilinear(xs, ys, values, x, y), bound(direct, unit_ps)))
    return found


def splits(checks, share=SHARE):
    """(intervals of the first axis, intervals of the second) to split: an interval whose midpoint on an edge errs
    past share of its bound, and both intervals of a cell whose centre errs so while neither of its edges' does."""
    first = {check.i for check in checks if check.kind == "x" and check.misses(share)}
    second = {check.j for check in checks if check.kind == "y" and check.misses(share)}
    for check in checks:
        if check.kind == "c" and check.misses(share) and check.i not in first and check.j not in second:
            first.add(check.i)
            second.add(check.j)
    return sorted(first), sorted(second)


def split(axis, intervals):
    """The axis with the geometric midpoint of each listed interval added."""
    if any(not 0 <= interval < len(axis) - 1 for interval in intervals):
        raise plan.PlanError(f"no interval {intervals} in an axis of {len(axis)} points")
    added = [midpoint(axis[interval], axis[interval + 1]) for interval in intervals]
    return sorted(axis + added)


def worst(checks):
    """The check that errs most against its bound; the first of equals."""
    if not checks:
        raise plan.PlanError("no check to take the worst of")
    return max(checks, key=lambda check: abs(check.error) / check.bound)


def refine(xs, ys, simulate, figures, unit_ps, rounds=ROUNDS, share=SHARE, say=print):
    """(xs, ys, known, checks) of the refined grid. simulate(points) returns {(x, y): {figure: value}} for a list
    of points. A check past the whole bound after the last round fails."""
    if rounds < 1:
        raise plan.PlanError(f"at least one round of checks is needed, not {rounds}")
    known = {}
    for number in range(1, rounds + 1):
        wanted = [(x, y) for x in xs for y in ys] + [(x, y) for _, _, _, x, y in places(xs, ys)]
        wanted = [point for point in dict.fromkeys(wanted) if point not in known]
        ran = simulate(wanted)
        if set(ran) != set(wanted):
            raise plan.PlanError(f"the runs of round {number} gave {len(ran)} points for {len(wanted)} asked")
        lacking = [point for point, values in ran.items() if set(figures) - set(values)]
        if lacking:
            raise plan.PlanError(f"the run at {lacking[0]} lacks {sorted(set(figures) - set(ran[lacking[0]]))}")
        known.update(ran)
        checks = judged(xs, ys, known, figures, unit_ps)
        first, second = splits(checks, share)
        high = worst(checks)
        say(f"round {number}: grid {len(xs)} x {len(ys)}, {len(wanted)} runs, worst {high.figure} {high.error * unit_ps:+.2f} ps "
            f"against {high.bound * unit_ps:.2f} ps at ({high.x:g}, {high.y:g}); splitting {len(first)} and {len(second)} intervals")
        if not first and not second:
            return xs, ys, known, checks
        if number < rounds:
            xs, ys = split(xs, first), split(ys, second)
    missed = [check for check in checks if check.misses()]
    if missed:
        high = worst(missed)
        raise plan.PlanError(f"after {rounds} rounds {len(missed)} checks miss the bound, worst {high.figure} at "
                             f"({high.x:g}, {high.y:g}): read {high.read:g} against {high.direct:g} directly")
    return xs, ys, known, checks


COLUMNS = ["kind", "i", "j", "index_1", "index_2", "figure", "direct", "read", "error", "bound"]


def rows(checks):
    return [[check.kind, check.i, check.j, check.x, check.y, check.figure, check.direct, check.read, check.error, check.bound]
            for check in checks]


def summary(rows):
    """The worst check of each figure among between.csv's rows, with the number of checks: what the measurements
    beside a library keep."""
    if not rows:
        raise plan.PlanError("no checks between grid points to sum up")
    found = {}
    for row in rows:
        try:
            check = Check(row["kind"], int(row["i"]), int(row["j"]), float(row["index_1"]), float(row["index_2"]),
                          row["figure"], float(row["direct"]), float(row["read"]), float(row["bound"]))
        except (KeyError, ValueError) as error:
            raise plan.PlanError(f"a garbled check between grid points: {row} ({error})") from None
        found.setdefault(check.figure, []).append(check)
    result = []
    for figure in sorted(found):
        high = worst(found[figure])
        result.append({"figure": figure, "checks": str(len(found[figure])), "kind": high.kind, "index_1": f"{high.x:.9g}",
                       "index_2": f"{high.y:.9g}", "direct": f"{high.direct:.9g}", "read": f"{high.read:.9g}",
                       "error": f"{high.error:.9g}", "bound": f"{high.bound:.9g}"})
    return result

