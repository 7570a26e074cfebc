"""A flop in Python, in place of the constraint bench"""

from lirem import plan
from lirem.measure import constraint, search

PS_PER_NS = 1000.0


class StandIn:
    """Stores the data while the skew lies below boundary(x, y) ps. Above it, Q keeps the forced level after a
    glitch of glitch_peak of the swing, or of more than half the swing up to gap ps past the boundary, so that
    pass-fail removal lies gap ps after pass-fail recovery. Clock to Q grows by slope per ps of skew over the
    last span ps before the boundary. Slews are read in ns and passed on as ramps of 1000 ps per ns."""

    deck = "* stand-in flop\n"
    initial = None

    def __init__(self, cell, boundary, gap=0.0, delay=160.0, slope=0.8, span=40.0, glitch_peak=0.03, limits=None):
        self.role = plan.role(cell)
        self.limits = constraint.checked_limits(limits)
        self.boundary, self.gap, self.delay, self.slope, self.span = boundary, gap, delay, slope, span
        self.glitch_peak = glitch_peak
        self.transients = []

    def ramps(self, x, y):
        return x * PS_PER_NS, y * PS_PER_NS

    def start(self, folder, gate=None):
        return self

    def close(self):
        pass

    def kill(self):
        pass

    def run(self, simulator, clock_ramp, release_ramp, skew, gate=None):
        self.transients.append((clock_ramp, release_ramp, skew))
        boundary = self.boundary(clock_ramp / PS_PER_NS, release_ramp / PS_PER_NS)
        if skew < boundary:
            return search.Run(skew, 1.0, 1.0, self.delay + self.slope * max(0.0, skew - (boundary - self.span)))
        peak = 0.7 if skew < boundary + self.gap else self.glitch_peak
        return search.Run(skew, 0.0, peak, -1.0)

    def reference_ramps(self, clock_ramp, release_ramp):
        return clock_ramp, 10.0

    def reference(self, simulator, ramps, gate=None):
        self.transients.append((*ramps, constraint.REFERENCE_SKEW_PS))
        return self.delay
