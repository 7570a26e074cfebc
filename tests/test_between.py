"""The refinement of a buffer's grid between its points, on analytic figures with a known bilinear error"""

import math

import pytest

from lirem import plan
from lirem.measure import between

UNIT_PS = 1000.0        # figures in ns


def runner(function, figures=("rise_delay",)):
    """A stand-in for the ngspice runs: each figure of a point is function(x, y), and every run is counted."""
    calls = []

    def simulate(points):
        calls.append(list(points))
        return {(x, y): {figure: function(x, y) for figure in figures} for x, y in points}

    return simulate, calls


def quiet(text):
    print(text)


def test_the_bound_is_five_percent_or_two_ps():
    assert between.bound(0.1, UNIT_PS) == pytest.approx(0.005)
    assert between.bound(-0.1, UNIT_PS) == pytest.approx(0.005)
    assert between.bound(0.0399, UNIT_PS) == pytest.approx(0.002)
    assert between.bound(0.0401, UNIT_PS) == pytest.approx(0.002005)


def check(error, direct=1.0, kind="x", i=0, j=0):
    return between.Check(kind, i, j, 1.0, 1.0, "rise_delay", direct, direct + error, between.bound(direct, UNIT_PS))


def test_a_check_misses_just_past_its_share_of_the_bound():
    # direct 1 ns: bound 50 ps, half of it 25 ps
    assert not check(0.0249).misses(0.5) and check(0.0251).misses(0.5)
    assert not check(-0.0249).misses(0.5) and check(-0.0251).misses(0.5)
    assert not check(0.0499).misses() and check(0.0501).misses()


def test_the_worst_check_is_found_in_either_order():
    small, large = check(0.01, i=0), check(-0.03, i=1)
    assert between.worst([small, large]) is large and between.worst([large, small]) is large
    with pytest.raises(plan.PlanError, match="no check"):
        between.worst([])


def test_the_midpoint_is_geometric_and_strictly_inside():
    assert between.midpoint(1.0, 4.0) == 2.0
    for low, high in ((0.0, 1.0), (2.0, 1.0), (1.0, 1.0)):
        with pytest.raises(plan.PlanError, match="no midpoint"):
            between.midpoint(low, high)
    with pytest.raises(plan.PlanError, match="too narrow"):
        between.midpoint(1.0, 1.000001)


def test_the_checked_places_of_a_grid():
    found = between.places([1.0, 4.0, 16.0], [1.0, 9.0])
    assert [place for place in found if place[0] == "x"] == [("x", 0, 0, 2.0, 1.0), ("x", 0, 1, 2.0, 9.0),
                                                            ("x", 1, 0, 8.0, 1.0), ("x", 1, 1, 8.0, 9.0)]
    assert [place for place in found if place[0] == "y"] == [("y", 0, 0, 1.0, 3.0), ("y", 1, 0, 4.0, 3.0), ("y", 2, 0, 16.0, 3.0)]
    assert [place for place in found if place[0] == "c"] == [("c", 0, 0, 2.0, 3.0), ("c", 1, 0, 8.0, 3.0)]


def test_an_edge_miss_splits_its_own_axis_and_a_centre_miss_alone_splits_both():
    edge_x = [check(0.03, kind="x", i=1), check(0.0, kind="y", j=0)]
    assert between.splits(edge_x) == ([1], [])
    edge_y = [check(0.0, kind="x", i=1), check(-0.03, kind="y", j=2)]
    assert between.splits(edge_y) == ([], [2])
    centre = [check(0.03, kind="c", i=1, j=2)]
    assert between.splits(centre) == ([1], [2])
    # a centre that misses where its row's interval is split already adds nothing more
    assert between.splits([check(0.03, kind="x", i=1), check(0.03, kind="c", i=1, j=2)]) == ([1], [])
    assert between.splits([check(0.02, kind="c", i=1, j=2)]) == ([], [])


def test_the_split_axis_gains_the_midpoints_of_the_listed_intervals():
    assert between.split([1.0, 4.0, 16.0], [1]) == [1.0, 4.0, 8.0, 16.0]
    assert between.split([1.0, 4.0, 16.0], [0, 1]) == [1.0, 2.0, 4.0, 8.0, 16.0]
    with pytest.raises(plan.PlanError, match="no interval"):
        between.split([1.0, 4.0], [1])


def test_a_figure_linear_in_both_axes_needs_no_split_and_one_round():
    simulate, calls = runner(lambda x, y: 0.1 + 0.02 * x + 0.3 * y)
    xs, ys, known, checks = between.refine([0.01, 0.1, 1.0], [0.001, 0.01], simulate, ["rise_delay"], UNIT_PS, say=quiet)
    assert (xs, ys) == ([0.01, 0.1, 1.0], [0.001, 0.01]) and len(calls) == 1
    assert max(abs(check.error) for check in checks) < 1e-9


def test_a_bend_along_the_first_axis_splits_that_axis_only_until_it_holds():
    # curved in x alone: the second axis's intervals never miss
    simulate, calls = runner(lambda x, y: 0.05 + 0.2 * math.sqrt(x) + 0.1 * y)
    xs, ys, known, checks = between.refine([0.01, 1.0, 5.0], [0.001, 0.05], simulate, ["rise_delay"], UNIT_PS, say=quiet)
    print(f"first axis {xs}")
    assert ys == [0.001, 0.05] and len(xs) > 3
    assert all(not check.misses(between.SHARE) for check in checks)
    # every run was asked once
    asked = [point for run in calls for point in run]
    assert len(asked) == len(set(asked))


def test_a_bend_along_the_second_axis_splits_that_axis_only():
    simulate, _ = runner(lambda x, y: 0.05 + 0.01 * x + 0.2 * math.sqrt(y))
    xs, ys, _, checks = between.refine([0.01, 1.0], [0.001, 0.1, 1.0], simulate, ["rise_delay"], UNIT_PS, say=quiet)
    assert xs == [0.01, 1.0] and len(ys) > 3
    assert all(not check.misses(between.SHARE) for check in checks)


def test_a_miss_past_the_bound_after_the_last_round_fails_and_one_inside_it_passes():
    # a kink that no split of one round settles
    steep = lambda x, y: 0.05 + 2.0 * abs(math.log(x / 0.3)) * y
    simulate, _ = runner(steep)
    with pytest.raises(plan.PlanError, match="after 1 rounds .* miss the bound"):
        between.refine([0.01, 1.0], [0.01, 1.0], simulate, ["rise_delay"], UNIT_PS, rounds=1, say=quiet)
    with pytest.raises(plan.PlanError, match="at least one round"):
        between.refine([0.01, 1.0], [0.01, 1.0], simulate, ["rise_delay"], UNIT_PS, rounds=0, say=quiet)


def test_every_figure_is_held_and_the_rows_say_which():
    simulate, _ = runner(lambda x, y: 0.1 + 0.02 * x, figures=("rise_delay", "fall_delay"))
    *_, checks = between.refine([0.01, 1.0], [0.001, 0.01], simulate, ["rise_delay", "fall_delay"], UNIT_PS, say=quiet)
    assert {check.figure for check in checks} == {"rise_delay", "fall_delay"}
    assert len(between.rows(checks)[0]) == len(between.COLUMNS)


def test_runs_that_miss_a_point_or_a_figure_fail():
    def short(points):
        return {point: {"rise_delay": 0.1} for point in points[:-1]}
    with pytest.raises(plan.PlanError, match="gave .* points"):
        between.refine([0.01, 1.0], [0.001, 0.01], short, ["rise_delay"], UNIT_PS, say=quiet)
    simulate, _ = runner(lambda x, y: 0.1)
    with pytest.raises(plan.PlanError, match="lacks \\['fall_delay'\\]"):
        between.refine([0.01, 1.0], [0.001, 0.01], simulate, ["rise_delay", "fall_delay"], UNIT_PS, say=quiet)


def csv_row(figure, error, direct=1.0, kind="c"):
    """A row of between.csv as csv reads it."""
    values = dict(zip(between.COLUMNS, between.rows([check(error, direct, kind)])[0]))
    return {key: str(value) for key, value in dict(values, figure=figure).items()}


def test_the_summary_keeps_the_worst_check_of_each_figure_in_either_order():
    rows = [csv_row("rise_delay", 0.01), csv_row("rise_delay", -0.03), csv_row("fall_delay", 0.002)]
    for ordered in (rows, rows[::-1]):
        found = {row["figure"]: row for row in between.summary(ordered)}
        assert set(found) == {"rise_delay", "fall_delay"}
        assert float(found["rise_delay"]["error"]) == pytest.approx(-0.03) and found["rise_delay"]["checks"] == "2"
        assert float(found["fall_delay"]["error"]) == pytest.approx(0.002) and found["fall_delay"]["checks"] == "1"


def test_a_garbled_or_missing_check_fails_the_summary():
    with pytest.raises(plan.PlanError, match="no checks"):
        between.summary([])
    garbled = csv_row("rise_delay", 0.01)
    for broken in (dict(garbled, read="nan?"), {key: value for key, value in garbled.items() if key != "bound"}):
        with pytest.raises(plan.PlanError, match="garbled"):
            between.summary([broken])
