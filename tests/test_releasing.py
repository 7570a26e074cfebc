"""The releasing-level pulse width on behavioural stand-ins whose contour, and so whose least sum of lead and lag, is
known: the knee, a least sum left of it, at either end of the lag range, on a smooth pass-fail contour; the bounded
search under it; the largest over states; the refinement along the pin's transition; and a point where no lag
stores"""

import math

import pytest

from lirem import plan
from lirem.measure import dependent, releasing
from lirem.measure.search import SearchError

RESOLUTION = releasing.RESOLUTION_PS


class Contour:
    """A cell that stores where the release leads the clock by at least lead_at(lag); None below the least lag."""

    def __init__(self, lead_at):
        self.lead_at = lead_at
        self.runs = 0

    def stores(self, lead, lag):
        self.runs += 1
        needed = self.lead_at(lag)
        return needed is not None and lead >= needed


def kinked(independent=-95.0, knee=170.0, steep=3.0, shallow=None, bend=None, least=150.0):
    """L = independent above the knee; below it L rises by steep per ps of lag, or by shallow down to bend and by
    steep below that; no lead stores below least."""
    def lead_at(lag):
        if lag < least:
            return None
        if lag >= knee:
            return independent
        if shallow is None:
            return independent + steep * (knee - lag)
        if lag >= bend:
            return independent + shallow * (knee - lag)
        return independent + shallow * (knee - bend) + steep * (bend - lag)
    return lead_at


def test_the_knee_is_the_least_sum_where_L_rises_faster_than_R_falls_below_it():
    cell = Contour(kinked())
    found = releasing.least_sum(cell.stores, -95.0, 160.0, 0.0, 400.0)
    assert found.method == "knee"
    assert found.lead == -95.0
    assert 170.0 <= found.lag <= 170.0 + RESOLUTION
    assert found.width == pytest.approx(75.0, abs=RESOLUTION)
    # the knee's bisection and its two confirming runs, no golden-section search
    assert cell.runs < 20


def test_a_least_sum_left_of_the_knee_is_found_by_the_search():
    # L rises by 0.5 per ps of lag from the knee down to 140 ps, more slowly than R falls, so the sum is least at 140
    cell = Contour(kinked(shallow=0.5, bend=140.0, least=100.0))
    found = releasing.least_sum(cell.stores, -95.0, 160.0, 0.0, 400.0)
    assert found.method == "search"
    expected = -95.0 + 0.5 * 30.0 + 140.0
    assert found.width == pytest.approx(expected, abs=0.6)
    assert found.width >= expected - RESOLUTION
    assert abs(found.lag - 140.0) < 1.5


def test_a_least_sum_at_the_floor_of_the_lag_range():
    # a latch's lag never goes below zero; L rises more slowly than R falls all the way down to it
    cell = Contour(kinked(independent=-20.0, knee=80.0, shallow=0.4, bend=-1.0, least=-10.0))
    found = releasing.least_sum(cell.stores, -20.0, 60.0, 0.0, 300.0)
    assert found.method == "search"
    assert found.lag < 0.5
    assert found.width == pytest.approx(-20.0 + 0.4 * 80.0, abs=0.6)


def test_a_least_sum_at_the_top_of_the_lag_range():
    # L falls faster than R rises up to the top of the range, so no release at the independent recovery stores there
    cell = Contour(kinked(independent=-95.0, knee=500.0, steep=1.5, least=150.0))
    found = releasing.least_sum(cell.stores, -95.0, 160.0, 0.0, 300.0)
    assert found.method == "search"
    assert found.lag > 299.0
    assert found.width == pytest.approx(-95.0 + 1.5 * 200.0 + 300.0, abs=1.0)


def test_a_smooth_pass_fail_contour_has_its_least_sum_where_its_slope_is_minus_one():
    # L = L0 + K / (R - R0): the sum is least at R0 + sqrt(K), where it is L0 + R0 + 2 sqrt(K)
    l0, r0, k = -171.0, 150.0, 900.0
    cell = Contour(lambda lag: l0 + k / (lag - r0) if lag > r0 + 1.0 else None)
    found = releasing.least_sum(cell.stores, l0, 170.0, 0.0, 371.0)
    assert found.method == "search"
    least = l0 + r0 + 2 * math.sqrt(k)
    assert least - RESOLUTION <= found.width <= least + 0.3
    assert abs(found.lag - (r0 + math.sqrt(k))) < 3.0


def test_no_lag_that_stores_fails_the_search():
    cell = Contour(lambda lag: None)
    with pytest.raises(releasing.ReleasingError, match="no lag up to 300 ps stores"):
        releasing.least_sum(cell.stores, -95.0, 160.0, 0.0, 300.0)


# The bounded search

def test_the_bounded_search_brackets_from_either_side_to_the_resolution():
    for seed in (0.0, 100.0):
        found = releasing.bounded_least(lambda value: value >= 42.37, seed, -500.0, 500.0, releasing.LIMITS)
        assert found[1] < 42.37 <= found[0] and found[0] - found[1] <= RESOLUTION + 1e-9


def test_the_bounded_search_gives_the_low_end_where_it_holds_and_none_where_the_high_end_fails():
    assert releasing.bounded_least(lambda value: True, 10.0, 0.0, 50.0, releasing.LIMITS) == (0.0, None)
    assert releasing.bounded_least(lambda value: value > 50.0, 10.0, 0.0, 50.0, releasing.LIMITS) is None
    # just inside the high end it still holds
    found = releasing.bounded_least(lambda value: value >= 49.95, 10.0, 0.0, 50.0, releasing.LIMITS)
    assert found[0] in (49.95, 50.0)


def test_a_bracket_past_the_doublings_or_an_empty_range_fails():
    with pytest.raises(releasing.ReleasingError, match="doublings"):
        releasing.bounded_least(lambda value: value > 1e6, 0.0, -1e9, 1e9, {**releasing.LIMITS, "max_grow": 4})
    with pytest.raises(releasing.ReleasingError, match="empty range"):
        releasing.bounded_least(lambda value: True, 0.0, 10.0, 5.0, releasing.LIMITS)


def test_unknown_limits_fail():
    with pytest.raises(releasing.ReleasingError, match="unknown releasing limits"):
        releasing.least_sum(Contour(kinked()).stores, -95.0, 160.0, 0.0, 400.0, {"confirm": 2.0})


# The largest over states

def test_the_largest_over_clock_transitions_is_taken_from_unequal_values_in_either_order():
    narrow = releasing.Placement(75.0, -95.0, 170.0, "knee", -95.0)
    wide = releasing.Placement(97.6, -72.3, 169.9, "knee", -72.3)
    assert releasing.largest({"clock 0.01": narrow, "clock 0.5": wide}) == ("clock 0.5", wide)
    assert releasing.largest({"clock 0.01": wide, "clock 0.5": narrow}) == ("clock 0.01", wide)
    with pytest.raises(releasing.ReleasingError):
        releasing.largest({})


# The refinement along the pin's transition

def widths_at(function):
    def measure(y):
        width = function(y)
        return {"passfail": releasing.Placement(width, 0.0, width, "knee", 0.0)}
    return measure


def test_a_smooth_state_agrees_after_its_first_round():
    found, summary = releasing.refine(widths_at(lambda y: 70.0 + 50.0 * y), [0.01, 0.5, 1.5], ["passfail"])
    assert summary["status"] == "agrees"
    assert summary["axis"] == releasing.halved([0.01, 0.5, 1.5])
    assert len(found) == 9


def test_a_bend_adds_midpoints_until_they_agree_or_the_cap():
    found, summary = releasing.refine(widths_at(lambda y: 70.0 + 80.0 * max(0.0, y - 0.3) ** 0.5), [0.01, 0.5, 1.5],
                                      ["passfail"])
    assert len(summary["axis"]) > 5
    assert summary["rounds"][0]["missing"] > 0
    assert summary["status"] in ("agrees", "misses")
    assert len(summary["axis"]) <= releasing.MEASURED_CAP


# A point where no lag stores

class Session:
    """The part of a releasing Session that measure_point reads, over a Contour that never stores."""

    def __init__(self):
        self.state = releasing.State("RESET_B", "dc", 0.01)
        self.bench = self

    def point_ramps(self, x, y):
        return (x, y, y)

    def reference(self, ramps):
        return 160.0

    def simulate(self, ramps, lead, lag):
        stored = lag is None and lead > -90.0
        return dependent.Run(lead, lag, 150.0 if stored else -1.0, stored, 1.0 if stored else -1.0, 1.0 if stored else 0.2, 1.0)


def test_a_point_where_no_lag_stores_fails_naming_the_cell_and_transition():
    criteria = [plan.criterion("passfail"), plan.criterion("pushout", 0.1)]

    def seeds(x, y):
        return {"passfail": -85.0, "pushout10": -85.0}, 171.0

    with pytest.raises(releasing.ReleasingError, match=r"hd sky130_fd_sc_hd__dfrtp_1 RESET_B high clock 0.01 at 0.5 ns: "
                                                         r".*no lag up to 371 ps stores"):
        releasing.measure_point(Session(), criteria, 0.5, seeds, None, "hd sky130_fd_sc_hd__dfrtp_1 ")


def test_state_names_carry_the_start_the_scan_level_and_the_clock():
    assert releasing.State("RESET_B", "conditioned", 0.5).name == "RESET_B high clock 0.5 conditioned"
    assert releasing.State("RESET_B", "sce1-dc", 1.5).name == "RESET_B high SCE=1 clock 1.5"
    assert "," not in releasing.State("SET_B", "sce0-conditioned", 0.01).name
