"""The written axis of a one-dimensional table: the largest of its states' fits, read linearly"""

import math

import numpy as np

from ..measure import grid

LIMIT_PS = 0.6          # linear reading within this of the fit
CAP = 25                # written points: a one-dimensional table costs little, and the states of a pin
                        # bend at small transitions (hd dfrtp_1 RESET_B: 14,000 ps/ns²), so 17 did not hold 0.6 ps


def curve(axis, values):
    """The not-a-knot cubic through values in the fit's coordinate, log(transition + 0.1 ns), as a function of an
    array of transitions."""
    fitted = grid.along(axis, values, grid.OFFSET_NS)
    return lambda xs: fitted(grid.coordinate(np.asarray(xs, dtype=float), grid.OFFSET_NS))


def largest(curves):
    """The largest of several functions of the transition, at each of an array of transitions."""
    if not curves:
        raise grid.GridError("no state to take the largest of")
    return lambda xs: np.maximum.reduce([np.asarray(found(xs), dtype=float) for found in curves])


def linear_error(written, truth, low, high):
    """(worst |linear reading - truth|, where) over sub-points of every written interval within [low, high]."""
    samples = np.exp(np.concatenate([np.linspace(math.log(a), math.log(b), grid.SAMPLES + 1) for a, b in zip(written, written[1:])]))
    samples = samples[(samples >= low) & (samples <= high)]
    error = np.abs(np.interp(samples, written, truth(written)) - truth(samples))
    worst = int(np.argmax(error))
    return float(error[worst]), float(samples[worst])


def kinks(curves, low, high):
    """Transitions in [low, high] where the largest of the curves passes from one to another, each found by bisection
    between the fine samples that bracket it."""
    samples = grid.fine([low, high])
    leader = np.argmax(np.array([np.asarray(found(samples), dtype=float) for found in curves]), axis=0)
    found = []
    for k in np.nonzero(leader[1:] != leader[:-1])[0]:
        first, second = curves[leader[k]], curves[leader[k + 1]]
        a, b = samples[k], samples[k + 1]
        for _ in range(60):
            middle = math.sqrt(a * b)
            if first([middle])[0] >= second([middle])[0]:
                a = middle
            else:
                b = middle
        found.append(float(f"{math.sqrt(a * b):.6g}"))
    return found


def written_axis(fixed, low, high, curves, limit=LIMIT_PS, cap=CAP):
    """The fixed points (the kit's index values), the measured range's ends and every kink where the largest state
    changes, with points of the fit placed where it bends most, one more at a time, until linear reading of the
    largest of the curves stays within limit of it."""
    truth = largest(curves)
    fixed = sorted(set(fixed) | {low, high} | set(kinks(curves, low, high)))
    if len(fixed) > cap:
        raise grid.GridError(f"the kit's index, the range's ends and the kinks need {len(fixed)} points, past {cap}")
    samples = grid.fine([low, high])
    values = truth(samples)
    curvature = np.abs(np.gradient(np.gradient(values, samples), samples))
    # the kinks are points of the axis, so the weight is that of the curves between them
    for kink in fixed:
        curvature[np.abs(np.log(samples) - math.log(kink)) < 2 * math.log(samples[1] / samples[0])] = 0.0
    weight = np.sqrt(curvature) + 1e-12
    error = None
    for count in range(len(fixed), cap + 1):
        axis = sorted({float(f"{x:.6g}") for x in grid.knots(fixed, samples, weight, count)})
        error, _ = linear_error(axis, truth, low, high)
        if error <= limit:
            return axis, error
    raise grid.GridError(f"linear reading misses the fit by {error:.3f} ps with {cap} points")
