"""Measured and written grids of a constraint table"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

AGREE_PS = 0.6          # a midpoint within this of its prediction needs no more points
# The fit reads slew as log(slew + 0.1 ns): linear below the cells' own switching time and logarithmic above
# it. In plain log slew the cubic bends hard at the smallest slews, where the constraints are flat.
OFFSET_NS = 0.1
# Measured points per axis. hd dfrtp_1 pushout recovery bends twice along the release transition between 0.1 and
# 0.3 ns, and with 9 points, four of them needed above 0.5 ns, two midpoints there still missed by 0.61 ps.
MEASURED_CAP = 12
WRITTEN_CAP = 17        # written points per axis
SAMPLES = 8             # sub-points per written interval at which bilinear reading is held to the fit


class GridError(Exception):
    pass


def cubic(axis, values, axis_number=0):
    """The not-a-knot cubic spline. The monotone cubic (PCHIP) was tried first and left midpoints missing by up to
    2.7 ps with 9 points on an axis, because its slopes are only first-order accurate on smooth data."""
    return CubicSpline(axis, values, axis=axis_number)


def midpoint(low, high):
    return math.sqrt(low * high)


def coordinate(values, offset):
    return np.log(np.asarray(values, dtype=float) + offset)


def along(axis, values, offset):
    """A cubic spline through values, in the fit's coordinate."""
    if len(axis) < 2:
        raise GridError("an axis needs two or more points")
    return cubic(coordinate(axis, offset), values)


class Surface:
    """The tensor fit: a cubic spline along each axis, in the fit's coordinate, through a measured table.
    offset is OFFSET_NS in the table's own time unit."""

    def __init__(self, xs, ys, table, offset):
        table = np.asarray(table, dtype=float)
        if table.shape != (len(xs), len(ys)):
            raise GridError(f"a table of {table.shape} does not match axes of {len(xs)} and {len(ys)}")
        if min(len(xs), len(ys)) < 2:
            raise GridError("an axis needs two or more points")
        self.offset = offset
        self.first = coordinate(xs, offset)
        self.rows = cubic(coordinate(ys, offset), table, 1)

    def lattice(self, x_values, y_values):
        """The fit at every (x, y) of two lists, as an array of len(x_values) by len(y_values)."""
        columns = self.rows(coordinate(y_values, self.offset))
        return cubic(self.first, columns, 0)(coordinate(x_values, self.offset))

    def __call__(self, x, y):
        return float(self.lattice([x], [y])[0, 0])


class Largest:
    """The largest of several fits at every point: a scan flop's table takes the larger of its SCE = 0 and SCE = 1
    constraints."""

    def __init__(self, surfaces):
        if not surfaces:
            raise GridError("no fit to take the largest of")
        self.surfaces = list(surfaces)

    def lattice(self, x_values, y_values):
        return np.maximum.reduce([surface.lattice(x_values, y_values) for surface in self.surfaces])

    def __call__(self, x, y):
        return float(self.lattice([x], [y])[0, 0])


def fit(xs, ys, table, offset):
    return Surface(xs, ys, table, offset)


def candidates(xs, ys):
    """(x, y, kind): midpoints of every interval along the first axis at each y, along the second at each x, and cell centres."""
    found = []
    for low, high in zip(xs, xs[1:]):
        found += [(midpoint(low, high), y, "first") for y in ys]
    for low, high in zip(ys, ys[1:]):
        found += [(x, midpoint(low, high), "second") for x in xs]
    for (low, high) in zip(xs, xs[1:]):
        for (bottom, top) in zip(ys, ys[1:]):
            found.append((midpoint(low, high), midpoint(bottom, top), "centre"))
    return found


def predict(xs, ys, table, x, y, kind, offset):
    table = np.asarray(table, dtype=float)
    if kind == "first":
        return float(along(xs, table[:, ys.index(y)], offset)(coordinate(x, offset)))
    if kind == "second":
        return float(along(ys, table[xs.index(x), :], offset)(coordinate(y, offset)))
    return fit(xs, ys, table, offset)(x, y)


def key(x, y):
    """A point as result.csv writes it, to nine significant digits."""
    return (float(f"{x:.9g}"), float(f"{y:.9g}"))


def misses(xs, ys, measured, offset, checks=None):
    """[(x, y, kind, measured, predicted)] of every candidate of the grid, from measured {key: value}."""
    table = [[measured[key(x, y)] for y in ys] for x in xs]
    found = []
    for x, y, kind in checks if checks is not None else candidates(xs, ys):
        if key(x, y) not in measured:
            raise GridError(f"the midpoint ({x:.6g}, {y:.6g}) has not been measured")
        found.append((x, y, kind, measured[key(x, y)], predict(xs, ys, table, x, y, kind, offset)))
    return found


def grown(xs, ys, missing):
    """The axes with the midpoints of the missing checks joined: (x, y, kind) as candidates() gives them.
    A missing cell centre joins the axis whose edge midpoints miss there too, or both where neither does."""
    first = {x for x, _, kind in missing if kind == "first"}
    second = {y for _, y, kind in missing if kind == "second"}
    new_xs, new_ys = set(xs) | first, set(ys) | second
    for x, y, kind in missing:
        if kind == "centre":
            if x not in first and y not in second:
                new_xs.add(x)
                new_ys.add(y)
    return sorted(new_xs), sorted(new_ys)


def trimmed(xs, ys, missing, misses, cap):
    """The grown axes cut back to cap points each, keeping the midpoints whose checks missed most."""
    new_xs, new_ys = grown(xs, ys, missing)
    worst_x, worst_y = {}, {}
    for x, y, kind in missing:
        miss = misses[key(x, y)]
        if x in new_xs and x not in xs:
            worst_x[x] = max(worst_x.get(x, 0.0), miss)
        if y in new_ys and y not in ys:
            worst_y[y] = max(worst_y.get(y, 0.0), miss)

    def keep(axis, worst):
        room = max(0, cap - len(axis))
        chosen = sorted(worst, key=lambda value: (-worst[value], value))[:room]
        return sorted(set(axis) | set(chosen))

    return keep(xs, worst_x), keep(ys, worst_y)


def samples(axis):
    """Log-spaced sub-points of every interval of an axis, ends included."""
    points = [axis[0]]
    for low, high in zip(axis, axis[1:]):
        points += list(np.exp(np.linspace(math.log(low), math.log(high), SAMPLES + 1)[1:]))
    return np.array(points)


def bilinear(written_xs, written_ys, table, x_values, y_values):
    """Bilinear reading of a written table at every (x, y) of two lists, linear in slew as OpenSTA reads it."""
    table = np.asarray(table, dtype=float)
    along_y = np.array([np.interp(y_values, written_ys, row) for row in table])
    return np.array([np.interp(x_values, written_xs, column) for column in along_y.T]).T


def bilinear_error(written_xs, written_ys, surface):
    """(worst |bilinear reading - fit|, (x, y) where it lies) over sub-points of every written cell."""
    x_values, y_values = samples(written_xs), samples(written_ys)
    truth = surface.lattice(x_values, y_values)
    reading = bilinear(written_xs, written_ys, surface.lattice(written_xs, written_ys), x_values, y_values)
    error = np.abs(reading - truth)
    a, b = np.unravel_index(np.argmax(error), error.shape)
    return float(error[a, b]), (float(x_values[a]), float(y_values[b]))


FINE = 400              # log-spaced samples per axis for the curvature of the fit


def fine(axis):
    return np.exp(np.linspace(math.log(axis[0]), math.log(axis[-1]), FINE))


def density(surface, xs, ys, along_first):
    """sqrt of the largest |second derivative in linear slew| of the fit across the other axis, at fine samples."""
    first, second = fine(xs), fine(ys)
    values = surface.lattice(first, second)
    axis, values = (first, values) if along_first else (second, values.T)
    slope = np.gradient(values, axis, axis=0)
    curvature = np.abs(np.gradient(slope, axis, axis=0)).max(axis=1)
    return axis, np.sqrt(curvature) + 1e-12


def knots(fixed, samples, weight, count):
    """count points of an axis, holding every fixed point, the rest placed so that each interval between
    fixed points gets its share of the integral of weight, and equal parts of it within."""
    fixed = sorted(fixed)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (weight[1:] + weight[:-1]) * np.diff(samples))])
    at = np.interp(fixed, samples, cumulative)
    spans = np.diff(at)
    free = count - len(fixed)
    shares = spans / spans.sum() * free if spans.sum() > 0 else np.zeros_like(spans)
    given = np.floor(shares).astype(int)
    for k in np.argsort(shares - given)[::-1][:free - given.sum()]:
        given[k] += 1
    points = list(fixed)
    for (low, high), extra in zip(zip(at, at[1:]), given):
        for part in range(1, extra + 1):
            points.append(float(np.interp(low + (high - low) * part / (extra + 1), cumulative, samples)))
    return sorted(points)


def axis_error(written, surface, xs, ys, along_first):
    """Worst error of linear reading along one axis alone, the other read exactly."""
    first, second = (samples(written), fine(ys)) if along_first else (fine(xs), samples(written))
    truth = surface.lattice(first, second)
    if along_first:
        known = surface.lattice(written, second)
        reading = np.array([np.interp(first, written, column) for column in known.T]).T
    else:
        known = surface.lattice(first, written)
        reading = np.array([np.interp(second, written, row) for row in known])
    return float(np.abs(reading - truth).max())


def written_axes(xs, ys, surface, fixed=None, limit=AGREE_PS, cap=WRITTEN_CAP):
    """Axes of the written table: the fixed points (the kit's index values) and points of the fit placed where
    it bends most, added one at a time to the axis whose own linear reading misses more, until bilinear
    reading stays within limit of the fit."""
    fixed_xs, fixed_ys = fixed or (xs, ys)
    if not (xs[0] <= min(fixed_xs) and max(fixed_xs) <= xs[-1] and ys[0] <= min(fixed_ys) and max(fixed_ys) <= ys[-1]):
        raise GridError("the fixed points lie outside the measured grid")
    fixed_xs = sorted(set(fixed_xs) | {xs[0], xs[-1]})
    fixed_ys = sorted(set(fixed_ys) | {ys[0], ys[-1]})
    first, weight_first = density(surface, xs, ys, True)
    second, weight_second = density(surface, xs, ys, False)
    count_x, count_y = len(fixed_xs), len(fixed_ys)
    while True:
        written_xs = knots(fixed_xs, first, weight_first, count_x)
        written_ys = knots(fixed_ys, second, weight_second, count_y)
        error, _ = bilinear_error(written_xs, written_ys, surface)
        if error <= limit:
            return written_xs, written_ys, error
        if count_x >= cap and count_y >= cap:
            raise GridError(f"bilinear reading misses the fit by {error:.3f} ps with {cap} points on each axis")
        miss_x = axis_error(written_xs, surface, xs, ys, True) if count_x < cap else -1
        miss_y = axis_error(written_ys, surface, xs, ys, False) if count_y < cap else -1
        if miss_x >= miss_y:
            count_x += 1
        else:
            count_y += 1
