"""Brackets of several verdicts narrowed by shared runs"""

import itertools
import math
import types

import pytest

from lirem import plan
from lirem.measure import constraint, grid, search
from standin import StandIn

CELL = "sky130_fd_sc_hd__dfrtp_1"
LIMITS = constraint.checked_limits(None)
RECOVERY = search.Verdict("recovery", "passfail")
REMOVAL = search.Verdict("removal", "passfail")
PUSHOUT_REMOVAL = search.Verdict("removal", "pushout", 0.10, "secant")
PUSHOUT_RECOVERY = search.Verdict("recovery", "pushout", 0.10, "secant")


def stored(skew):
    return search.Run(skew, 1.0, 1.0, 160.0)


def kept(skew, peak=0.02):
    return search.Run(skew, 0.0, peak, -1.0)


def settle_one(stand, requests):
    runs = []
    search.settle(requests, runs, lambda skew: stand.run(None, 10.0, 10.0, skew), lambda: stand.reference(None, (10.0, 10.0)), LIMITS)
    return runs


# One point

@pytest.mark.parametrize("gap", [0.0, 0.8, 3.0])
def test_one_search_finds_recovery_and_removal_a_known_gap_apart(kit_inputs, gap):
    _, cell = kit_inputs
    boundary = 171.3
    stand = StandIn(cell, lambda x, y: boundary, gap=gap)
    recovery = search.Request(RECOVERY, "search", 0.0, 500.0)
    removal = search.Request(REMOVAL, "search", 0.0, 500.0)
    runs = settle_one(stand, [removal, recovery])
    print(f"gap {gap} ps: recovery bracket {recovery.outcome} after {recovery.runs} runs, "
          f"removal {removal.outcome} after {removal.runs} more")
    assert boundary - LIMITS["resolution_ps"] <= recovery.outcome[0] < boundary <= recovery.outcome[1]
    assert boundary + gap - LIMITS["resolution_ps"] <= removal.outcome[1] < boundary + gap <= removal.outcome[0]
    assert len(runs) == recovery.runs + removal.runs
    if gap == 0.0:
        assert removal.runs == 0


def test_run_outside_a_bracket_narrows_nothing():
    runs = [stored(10.0), kept(11.0)]
    before = search.bracket(RECOVERY, runs)
    for outside in (kept(20.0), stored(5.0), kept(11.0001)):
        assert search.bracket(RECOVERY, runs + [outside]) == before
        assert search.bracket(RECOVERY, [outside] + runs) == before
    assert before[0] == 10.0 and before[2] == 11.0


def test_run_that_decides_two_verdicts_narrows_both_in_either_order():
    # a glitch of 5% fails pushout removal at 10% only above its fraction; at 4% both removal verdicts pass
    runs = [stored(0.0), kept(20.0, peak=0.01)]
    inside = kept(10.0, peak=0.04)
    for order in itertools.permutations(runs + [inside]):
        assert search.bracket(RECOVERY, order)[:3:2] == (0.0, 10.0)
        assert search.bracket(REMOVAL, order)[:3:2] == (10.0, 0.0)
        assert search.bracket(PUSHOUT_REMOVAL, order)[:3:2] == (10.0, 0.0)
    for first, second in ((RECOVERY, REMOVAL), (REMOVAL, RECOVERY)):
        requests = [search.Request(first, "check", 9.75, 0.5), search.Request(second, "check", 9.75, 0.5)]
        search.settle(requests, list(runs) + [inside, stored(9.5)], lambda skew: pytest.fail(f"a run at {skew} ps"),
                      lambda: 160.0, LIMITS)
        assert all(request.outcome == (True,) for request in requests)


def test_verdicts_out_of_order_fail():
    with pytest.raises(search.SearchError, match="inverted bracket"):
        search.bracket(RECOVERY, [kept(0.0), stored(10.0)])


def test_check_decides_from_the_runs_it_has():
    # inner ends first, then the window's own where an inner one lands on the wrong side
    request = search.Request(RECOVERY, "check", 100.0, 0.6)
    assert request.next_skew([], None, LIMITS) == 99.7
    assert request.next_skew([kept(99.7)], None, LIMITS) == 99.4
    assert request.next_skew([kept(99.0)], None, LIMITS) is None and request.outcome == (False,)
    request = search.Request(RECOVERY, "check", 100.0, 0.6)
    assert request.next_skew([stored(99.5)], None, LIMITS) == 100.3
    assert request.next_skew([stored(99.5), stored(100.3)], None, LIMITS) == 100.6
    assert request.next_skew([stored(99.5), kept(100.3)], None, LIMITS) is None and request.outcome == (True,)
    # a bracket inside the window decides it, one outside it too, with no run
    request = search.Request(REMOVAL, "check", 100.0, 0.6)
    assert request.next_skew([stored(99.9), kept(100.2)], None, LIMITS) is None and request.outcome == (True,)
    request = search.Request(REMOVAL, "check", 100.0, 0.6)
    assert request.next_skew([stored(100.7), kept(100.9)], None, LIMITS) is None and request.outcome == (False,)


def test_pushout_recovery_by_secant_on_its_own_side(kit_inputs):
    _, cell = kit_inputs
    stand = StandIn(cell, lambda x, y: 171.3, span=40.0, slope=0.8)
    recovery = search.Request(RECOVERY, "search", 0.0, 500.0)
    pushout = search.Request(PUSHOUT_RECOVERY, "search", 0.0, 500.0)
    settle_one(stand, [pushout, recovery])
    expected = 171.3 - 40.0 + 0.10 * 160.0 / 0.8
    print(f"pushout recovery bracket {pushout.outcome} after {pushout.runs} runs of its own")
    assert expected - LIMITS["resolution_ps"] <= pushout.outcome[0] <= expected <= pushout.outcome[1]
    assert pushout.runs <= 8


def test_repeated_skew_fails():
    request = search.Request(RECOVERY, "search", 0.0, 500.0)
    with pytest.raises(search.SearchError, match="a second time"):
        # the midpoint of a bracket finer than nine digits rounds onto one of its ends
        search.settle([request], [stored(100000.0), kept(100000.001)],
                      lambda skew: pytest.fail("no run is expected"), None, dict(LIMITS, resolution_ps=1e-9, max_steps=100))


# A whole group

SURFACE = lambda x, y: 170 + 150 * y - 20 * math.log(x + 0.1)  # noqa: E731
START = [[0.01, 0.05, 0.2, 0.5, 1.5], [0.01, 0.05, 0.2, 0.5, 1.5]]
# Transients a point may take where its search starts from a prediction: the kit's grid past its first row and column
PER_POINT_BOUND = 7.0


def test_transients_per_point_stay_within_their_bound(kit_inputs, tmp_path):
    header, cell = kit_inputs
    # a plane in the fit's coordinate, which the start grid holds within the checks' limit
    stand = StandIn(cell, lambda x, y: 300 + 60 * math.log(y + grid.OFFSET_NS) - 20 * math.log(x + grid.OFFSET_NS))
    context = types.SimpleNamespace(header=header, cell=cell, ports=[], netlist="")
    job = plan.Job("hd", "tt", CELL, "recovery", plan.criterion("passfail"))
    rows, summary = constraint.run_group([job], context, tmp_path, make_bench=lambda *arguments, **options: stand,
                                         start={job: START})[job]
    predicted = [row for row in rows if row[0] != START[0][0] and row[1] != START[1][0]]
    searched = sum(row[6] for row in predicted)
    print(f"{summary['status']}, axes {[len(axis) for axis in summary['axes']]}: {len(rows)} points; {len(predicted)} started "
          f"from a prediction took {searched} transients ({searched / len(predicted):.2f} a point); "
          f"{summary['transients']} transients with the first row and column and the checks")
    assert summary["axes"] == START and summary["transients"] == len(stand.transients)
    assert searched / len(predicted) <= PER_POINT_BOUND


def test_recovery_and_removal_of_one_group_share_their_runs(kit_inputs, tmp_path):
    header, cell = kit_inputs
    stand = StandIn(cell, SURFACE, gap=0.05)
    context = types.SimpleNamespace(header=header, cell=cell, ports=[], netlist="")
    jobs = [plan.Job("hd", "tt", CELL, arc, plan.criterion("passfail")) for arc in plan.CONSTRAINT_ARCS]
    found = constraint.run_group(jobs, context, tmp_path, make_bench=lambda *arguments, **options: stand)
    for job, (rows, summary) in found.items():
        print(f"{job.arc}: {summary['status']}, axes {[len(axis) for axis in summary['axes']]}, {summary['transients']} transients")
    recovery, removal = (found[job] for job in jobs)
    assert recovery[1]["transients"] + removal[1]["transients"] == len(stand.transients)
    assert removal[1]["transients"] < recovery[1]["transients"] / 4
    values = {grid.key(row[0], row[1]): row[2] for row in removal[0]}
    for row in recovery[0]:
        if grid.key(row[0], row[1]) in values:
            assert abs(row[2] + values[grid.key(row[0], row[1])]) * 1e3 <= 0.05 + 2 * LIMITS["resolution_ps"]


def test_checks_of_one_boundary_under_three_criteria_take_two_runs(kit_inputs):
    _, cell = kit_inputs
    stand = StandIn(cell, lambda x, y: 171.3)
    # predictions of the same boundary that differ by less than the window, as three tables' fits give them
    requests = [search.Request(RECOVERY, "check", 171.2, 0.6), search.Request(REMOVAL, "check", 171.5, 0.6),
                search.Request(PUSHOUT_REMOVAL, "check", 171.0, 0.6)]
    runs = settle_one(stand, requests)
    print(f"{len(runs)} runs at {[run.skew for run in runs]}")
    assert [request.outcome for request in requests] == [(True,), (True,), (True,)]
    assert [run.skew for run in runs] == [170.9, 171.5] and [request.runs for request in requests] == [2, 0, 0]
    # one check alone runs its own inner ends
    alone = search.Request(REMOVAL, "check", 171.5, 0.6)
    assert [run.skew for run in settle_one(stand, [alone])] == [171.8, 171.2] and alone.outcome == (True,)


def test_session_that_cannot_start_fails_the_stage(kit_inputs, tmp_path):
    header, cell = kit_inputs
    stand = StandIn(cell, SURFACE)

    def broken(folder, gate=None):
        raise RuntimeError("ngspice could not load its models")

    stand.start = broken
    context = types.SimpleNamespace(header=header, cell=cell, ports=[], netlist="")
    job = plan.Job("hd", "tt", CELL, "recovery", plan.criterion("passfail"))
    with pytest.raises(RuntimeError, match="could not load"):
        constraint.run_group([job], context, tmp_path, make_bench=lambda *arguments, **options: stand)


def test_bracket_grows_up_to_its_limit_and_no_further(kit_inputs):
    _, cell = kit_inputs
    # from +-1 ps around 0, the fail side probes lie at 1, 3, 7, ..., 127 ps: the sixth doubling reaches 100 ps
    stand = StandIn(cell, lambda x, y: 100.0)
    request = search.Request(RECOVERY, "search", 0.0, 1.0)
    runs = []
    search.settle([request], runs, lambda skew: stand.run(None, 10.0, 10.0, skew), None, dict(LIMITS, max_grow=6))
    assert request.grow == 6 and request.outcome[0] < 100.0 <= request.outcome[1]
    with pytest.raises(search.SearchError, match="after 5 doublings: both ends give 1"):
        search.settle([search.Request(RECOVERY, "search", 0.0, 1.0)], [], lambda skew: stand.run(None, 10.0, 10.0, skew),
                      None, dict(LIMITS, max_grow=5))
