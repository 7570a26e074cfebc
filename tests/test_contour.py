"""The contour of dependent recovery and removal on a behavioural flop whose contour is known: the shared search of
every criterion's least value, the lags and their refinement, the approach of the pushout contours and the shrinking
pass-fail gap, and the contour's CSV and replay draws"""

import random

import pytest

from lirem.measure import contour, dependent
from lirem.measure.search import SearchError
from lirem.prove import contour as prove

REFERENCE = 100.0
FRACTIONS = {"passfail": None, "pushout20": 0.20, "pushout10": 0.10, "pushout05": 0.05}


class Flop:
    """A flop that stores where the release leads the clock by more than L0 and the re-assertion lags it by at least
    R0 + K / (lead - L0), with a delay of REFERENCE + K2 / (lead - L0): its pass-fail contour is L0 + K / (R - R0),
    and its pushout-f contour the larger of that and L0 + K2 / (REFERENCE f)."""

    def __init__(self, l0=50.0, r0=120.0, k=400.0, k2=50.0):
        self.l0, self.r0, self.k, self.k2 = l0, r0, k, k2
        self.runs = 0

    def __call__(self, lead, lag):
        self.runs += 1
        released = lead > self.l0
        stores = released and (lag is None or lag >= self.r0 + self.k / (lead - self.l0))
        delay = REFERENCE + self.k2 / (lead - self.l0) if stores else -1.0
        return dependent.Run(lead, lag, delay, stores, 1.0 if stores else -1.0, 1.0 if stores else 0.3, 1.0)

    def lead(self, lag, fraction=None):
        found = self.l0 + self.k / (lag - self.r0)
        return found if fraction is None else max(found, self.l0 + self.k2 / (REFERENCE * fraction))


def judges():
    return {name: (lambda run, fraction=fraction: dependent.passes(run, fraction, REFERENCE))
            for name, fraction in FRACTIONS.items()}


# The least value of every criterion from shared runs

def test_each_criterion_gets_its_least_lead_to_the_resolution_from_shared_runs():
    flop = Flop()
    found = contour.least_each(lambda lead: flop(lead, None), judges(), 60.0, contour.LIMITS)
    for name, fraction in FRACTIONS.items():
        boundary = flop.l0 if fraction is None else flop.l0 + flop.k2 / (REFERENCE * fraction)
        lead, failing, run = found[name]
        assert failing <= boundary <= lead and lead - failing <= contour.RESOLUTION_PS
        assert run.lead == lead
    # the searches share their runs: four searches of about 12 runs each would take 48
    assert flop.runs < 36


def test_a_floor_that_holds_is_the_least_value_with_no_failing_one():
    found = contour.least_each(lambda lag: Flop(r0=-50.0)(2000.0, lag), {"passfail": judges()["passfail"]}, 300.0,
                               contour.LIMITS, floor=0.0)
    assert found["passfail"][:2] == (0.0, None)


def test_a_floor_just_short_of_the_boundary_bounds_the_search_from_below():
    flop = Flop(r0=-0.05, k=1.0)      # at a lead of 1050 ps the least lag is 0.95 / 1000 ps past -0.05: just below 0
    found = contour.least_each(lambda lag: flop(1050.0, lag), {"passfail": judges()["passfail"]}, 300.0,
                               contour.LIMITS, floor=0.0)
    assert found["passfail"][:2] == (0.0, None)
    flop = Flop(r0=0.05, k=1.0)       # just above 0: the floor fails and the search brackets the boundary
    lead, failing, _ = contour.least_each(lambda lag: flop(1050.0, lag), {"passfail": judges()["passfail"]}, 300.0,
                                          contour.LIMITS, floor=0.0)["passfail"]
    assert failing == 0.0 and lead <= 0.05 + 0.001 + contour.RESOLUTION_PS


def test_runs_out_of_order_under_a_later_criterion_fail_the_search():
    def simulate(lead):
        # stores above 50 ps, with a slow capture between 50.5 and 52 ps that the 5% pushout fails, so that the pass-fail
        # search's run at 51 ps fails the pushout above others that hold it
        stores = lead > 50.0
        delay = (200.0 if 50.5 < lead < 52.0 else 100.0) if stores else -1.0
        return dependent.Run(lead, None, delay, stores, 1.0, 1.0, 1.0)

    asked = {name: judges()[name] for name in ("passfail", "pushout05")}
    with pytest.raises(SearchError, match="pushout05: .* holds and .* later, fails"):
        contour.least_each(simulate, asked, 49.0, contour.LIMITS)


def test_a_search_that_never_holds_stops_at_its_count_of_doublings():
    def simulate(lead):
        return dependent.Run(lead, None, -1.0, False, -1.0, 0.0, 1.0)

    limits = {**contour.LIMITS, "max_grow": 4}
    with pytest.raises(SearchError, match="nothing holds up to .* after 4 doublings"):
        contour.least_each(simulate, {"passfail": judges()["passfail"]}, 50.0, limits)


# The lags and the linear reading

def test_the_lags_crowd_the_least_lag_and_need_two_or_more():
    lags = contour.lag_plan(100.0, 500.0, 9)
    assert lags[0] == 100.0 and lags[-1] == 500.0 and len(lags) == 9
    steps = [right - left for left, right in zip(lags, lags[1:])]
    assert steps == sorted(steps) and steps[0] == pytest.approx(400.0 / 512)
    with pytest.raises(contour.ContourError):
        contour.lag_plan(100.0, 500.0, 1)
    with pytest.raises(contour.ContourError):
        contour.lag_plan(500.0, 100.0, 9)


def test_the_linear_reading_off_the_lags_and_in_the_last_interval_and_outside():
    lags, leads = [100.0, 110.0, 130.0], [90.0, 70.0, 64.0]
    assert contour.linear(lags, leads, 105.0) == pytest.approx(80.0)
    assert contour.linear(lags, leads, 125.0) == pytest.approx(65.5)
    assert contour.linear(lags, leads, 130.0) == 64.0
    with pytest.raises(contour.ContourError, match="outside"):
        contour.linear(lags, leads, 130.5)


# The contour of a behavioural flop

@pytest.fixture(scope="module")
def traced():
    flop = Flop()
    independent = contour.least_each(lambda lead: flop(lead, None), judges(), 60.0, contour.LIMITS)
    far = independent["passfail"][0] + contour.FAR_PS
    least = contour.least_each(lambda lag: flop(far, lag), judges(), 400.0, contour.LIMITS, floor=0.0)
    trace = contour.Trace(flop, judges(), {name: found[0] for name, found in least.items()}, 400.0,
                          independent["passfail"][0])
    trace.trace()
    return flop, trace, {name: found[0] for name, found in independent.items()}, least


def test_the_contour_finds_the_known_least_lead_at_every_lag(traced):
    flop, trace, _, least = traced
    assert flop.r0 < least["passfail"][0] <= flop.r0 + flop.k / contour.FAR_PS + contour.RESOLUTION_PS
    assert contour.INITIAL_LAGS * 2 - 1 <= len(trace.points) <= contour.MAX_LAGS
    for lag, found in trace.points.items():
        for name, (lead, failing, _) in found.items():
            assert failing <= flop.lead(lag, FRACTIONS[name]) + 1e-6 <= lead + 1e-6
            assert lead - failing <= contour.RESOLUTION_PS


def test_the_linear_reading_holds_in_every_held_interval(traced):
    flop, trace, _, _ = traced
    held = trace.held()
    assert held, "the refinement held no interval"
    chosen = random.Random(17)
    for left, right in sorted(held):
        lag = chosen.uniform(left, right)
        lags, leads = trace.curve("passfail")
        # the refinement holds 0.5 ps at each midpoint; the replay's 2 ps at any lag inside
        assert abs(contour.linear(lags, leads, lag) - flop.lead(lag)) < prove.REPLAY_TOLERANCE_PS


def test_the_steep_first_intervals_are_left_open(traced):
    _, trace, _, _ = traced
    lags = sorted(trace.points)
    assert (lags[0], lags[1]) in trace.open and (lags[0], lags[1]) not in trace.held()


def test_pushout_contours_approach_their_independent_recovery_and_the_passfail_gap_shrinks(traced):
    _, trace, independent, _ = traced
    contour.approach(trace, independent, ("pushout20", "pushout10", "pushout05"))
    gaps = contour.shrinking(trace, independent, "passfail")
    assert gaps[-1] < gaps[0] and gaps[-1] > 0


def test_a_pushout_contour_that_stops_short_of_its_independent_recovery_fails():
    flop = Flop(k=4000.0)             # the re-assertion holds the 20% contour above its recovery up to 2.5 ns
    independent = {name: found[0] for name, found in
                   contour.least_each(lambda lead: flop(lead, None), judges(), 60.0, contour.LIMITS).items()}
    trace = contour.Trace(flop, {"pushout20": judges()["pushout20"]}, {"pushout20": 130.0}, 400.0, 60.0,
                          {"max_lags": 9})
    trace.trace()
    gap = trace.curve("pushout20")[1][-1] - independent["pushout20"]
    assert gap > contour.APPROACH_PS
    with pytest.raises(contour.ContourError, match="ends .* from its independent recovery"):
        contour.approach(trace, independent, ("pushout20",))


@pytest.mark.parametrize("step, fails", [(0.09, False), (0.11, True)])
def test_a_passfail_gap_that_grows_by_more_than_the_resolution_fails(step, fails):
    class Fixed:
        points = {100.0: {"passfail": (60.0, 59.9, None)}, 200.0: {"passfail": (60.0 + step, 59.9, None)}}
        curve = contour.Trace.curve

    if fails:
        with pytest.raises(contour.ContourError, match="gap grows"):
            contour.shrinking(Fixed(), {"passfail": 50.0}, "passfail")
    else:
        assert contour.shrinking(Fixed(), {"passfail": 50.0}, "passfail")[-1] == pytest.approx(10.0 + step)


# The CSV and the replay's draws

def rows_of(trace, independent):
    rows = [{"kit": "hd", "cell": "x", "level": "-", "start": "-", "criterion": "passfail", "fraction": "",
             "point": "removal", "clock_ns": 0.01, "release_ns": 0.01, "lag_ps": 200.0, "lead_ps": "", "delay_ps": "",
             "peak": "", "midpoint_miss_ps": "", "linear": ""}]
    held, lags = trace.held(), sorted(trace.points)
    for start in ("dc", "conditioned"):
        for name, lead in independent.items():
            rows.append({**rows[0], "start": start, "criterion": name, "point": "independent", "lag_ps": "",
                         "lead_ps": lead, "delay_ps": 100.0, "peak": 1.0})
        for lag, after in zip(lags, lags[1:] + [None]):
            for name, (lead, _, run) in trace.points[lag].items():
                rows.append({**rows[0], "start": start, "criterion": name, "point": "contour", "lag_ps": lag,
                             "lead_ps": lead, "delay_ps": run.delay, "peak": run.peak,
                             "linear": "" if after is None else "held" if (lag, after) in held else "open"})
    return rows


def test_the_csv_reads_back_and_the_draws_fall_in_held_intervals_only(traced, tmp_path):
    _, trace, independent, _ = traced
    path = tmp_path / "x_hd_tt.csv"
    prove.write_csv(rows_of(trace, independent), path, "abc1234")
    rows = prove.read_csv(path)
    picked = prove.draws(rows, 4, "hd/x/tt/full")
    assert picked == prove.draws(rows, 4, "hd/x/tt/full")
    starts = [start for _, start, _ in picked]
    assert sorted(starts) == ["conditioned", "conditioned", "dc", "dc"] and starts[0] != starts[1]
    held = sorted(trace.held())
    for _, _, lag in picked:
        assert any(left <= lag <= right for left, right in held)


def test_a_contour_with_no_held_interval_gives_no_draw(traced, tmp_path):
    _, trace, independent, _ = traced
    rows = [{**row, "linear": "open" if row["linear"] == "held" else row["linear"]} for row in rows_of(trace, independent)]
    path = tmp_path / "x_hd_tt.csv"
    prove.write_csv(rows, path, "abc1234")
    with pytest.raises(contour.ContourError, match="no interval whose linear reading held"):
        prove.draws(prove.read_csv(path), 1, "hd/x/tt/one")


def test_a_missing_or_garbled_contour_csv_fails_the_replay_and_the_report(traced, tmp_path, monkeypatch):
    _, trace, independent, _ = traced
    with pytest.raises(contour.ContourError, match="missing"):
        prove.read_csv(tmp_path / "none.csv")
    path = tmp_path / "x_hd_tt.csv"
    prove.write_csv(rows_of(trace, independent), path, "abc1234")
    text = path.read_text()
    for garbled, message in ((text.replace(",contour,", ",contour?,", 1), "unknown point"),
                             (text.replace(",independent,0.01,0.01,,", ",independent,0.01,0.01,,x", 1), "unreadable"),
                             ("\n".join(text.splitlines()[1:]), "generator"),
                             (text.replace(",midpoint_miss_ps", ",miss", 1), "lacks the columns")):
        path.write_text(garbled)
        with pytest.raises(contour.ContourError, match=message):
            prove.read_csv(path)
    # the replay and the report read each cell through read_csv
    monkeypatch.setattr(prove, "csv_path", lambda *names: path)
    with pytest.raises(contour.ContourError):
        prove.replay_cell("hd", "tt", "x", "one", tmp_path / "replay")
    with pytest.raises(contour.ContourError):
        prove.write_summary({("hd", "x"): prove.read_csv(path)}, "abc1234", 60.0, path=tmp_path / "contour.md")
