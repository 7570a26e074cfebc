"""Dependent recovery and removal: the verdict of a run on stand-in waveforms either side of each limit, the deck's
source where the release and the re-assertion overlap, the least lead or lag, and the corner case's classifier,
files and report"""

import csv

import numpy as np
import pytest

from lirem import decks, plan
from lirem.measure import dependent, pulse
from lirem.measure.search import SearchError
from lirem.prove import corner

ORIGIN = 300.0


def wave(points, end=2000.0):
    """Q's normalised waveform through (ps, level) corners, sampled every 1 ps."""
    time = np.arange(0.0, end + 1.0, 1.0)
    corners = [(0.0, 0.0)] + points + [(end, points[-1][1])]
    return time, np.interp(time, [t for t, _ in corners], [level for _, level in corners])


def figures(points, closing=None):
    return dependent.figures_of(*wave(points), ORIGIN, closing)


def run_of(points, closing=None, pin_peak=1.0):
    delay, rail, low, peak = figures(points, closing)
    return dependent.Run(100.0, 200.0, delay, rail, low, peak, pin_peak)


# The verdict

@pytest.mark.parametrize("peak, stored", [(0.88, False), (0.92, True)])
def test_q_must_come_within_10_percent_of_the_rail_before_the_reassertion_pulls_it_back(peak, stored):
    # Q rises from the clock edge's delay on, peaks and is pulled back to the forced level
    found = run_of([(ORIGIN + 100.0, 0.0), (ORIGIN + 200.0, peak), (ORIGIN + 300.0, 0.0)])
    assert found.stored is stored and found.peak == pytest.approx(peak)
    assert found.delay == pytest.approx(100.0 + 100.0 * 0.5 / peak, abs=1e-6)


@pytest.mark.parametrize("dip, stored", [(0.48, False), (0.52, True)])
def test_q_may_not_fall_back_past_half_between_its_crossing_and_the_rail(dip, stored):
    found = run_of([(ORIGIN + 100.0, 0.0), (ORIGIN + 150.0, 0.7), (ORIGIN + 180.0, dip), (ORIGIN + 250.0, 1.0)])
    # the least level counts from the first sample past half, which lies just above it
    assert found.stored is stored and found.low == pytest.approx(min(dip, 0.504))


@pytest.mark.parametrize("delay, expected", [(110.1, False), (109.9, True)])
def test_pushout_holds_the_delay_within_the_fraction_of_its_reference(delay, expected):
    found = dependent.Run(100.0, 200.0, delay, True, 0.9, 1.0, 1.0)
    assert dependent.passes(found) is True
    assert dependent.passes(found, 0.10, 100.0) is expected
    with pytest.raises(SearchError, match="reference"):
        dependent.passes(found, 0.10, None)


def test_a_latch_counts_the_crossing_from_the_release_and_needs_the_rail_after_the_closing_edge():
    release, closing = ORIGIN, ORIGIN + 400.0
    # Q follows the release while GATE is open, crossing half long before the closing edge, and holds after it
    holds = run_of([(release + 40.0, 0.0), (release + 90.0, 1.0)], closing=closing)
    assert holds.stored and holds.delay == pytest.approx(65.0)
    # the re-assertion pulls Q back before the closing edge: it reached the rail, but not at or after the closing
    pulled = run_of([(release + 40.0, 0.0), (release + 90.0, 1.0), (closing - 100.0, 1.0), (closing - 50.0, 0.0)],
                    closing=closing)
    assert not pulled.stored and pulled.delay == pytest.approx(65.0)


def test_no_crossing_stores_nothing():
    found = run_of([(ORIGIN + 100.0, 0.0), (ORIGIN + 200.0, 0.3), (ORIGIN + 300.0, 0.0)])
    assert not found.stored and found.delay == -1.0 and found.peak == pytest.approx(0.3)


def test_q_past_half_at_its_origin_and_a_garbled_waveform_fail():
    with pytest.raises(SearchError, match="at its origin"):
        figures([(ORIGIN - 100.0, 0.0), (ORIGIN - 50.0, 1.0)])
    time, level = wave([(ORIGIN + 100.0, 0.0), (ORIGIN + 200.0, 1.0)])
    with pytest.raises(SearchError, match="one length"):
        dependent.figures_of(time, level[:-1], ORIGIN)
    with pytest.raises(SearchError, match="increasing"):
        dependent.figures_of(time[::-1], level, ORIGIN)
    with pytest.raises(SearchError, match="before its origin"):
        dependent.figures_of(time, level, time[-1] + 1.0)


def test_a_waveform_file_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SearchError, match="cannot be read"):
        dependent.waveform(tmp_path / "none.txt")
    (tmp_path / "one.txt").write_text(" 0 0 0\n 1e-12 0.5 0\n")
    with pytest.raises(SearchError, match="two columns"):
        dependent.waveform(tmp_path / "one.txt")
    (tmp_path / "two.txt").write_text(" 0 0\n 1e-12 x\n")
    with pytest.raises(SearchError, match="cannot be read"):
        dependent.waveform(tmp_path / "two.txt")
    (tmp_path / "back.txt").write_text(" 0 0\n 2e-12 0.5\n 1e-12 0.6\n")
    with pytest.raises(SearchError, match="go back at row 3"):
        dependent.waveform(tmp_path / "back.txt")


def test_a_time_that_wrdata_prints_twice_keeps_its_first_sample(tmp_path):
    # nine digits of 1.18949577e-09 s, three times, as a breakpoint of hd dlrtp_1's contour printed them
    (tmp_path / "twice.txt").write_text(" 1.18932910e-09 0.998744367\n 1.18949577e-09 0.999637528\n"
                                        " 1.18949577e-09 0.999637530\n 1.18949577e-09 0.999637534\n 1.2e-09 1.0\n")
    time, level = dependent.waveform(tmp_path / "twice.txt")
    assert list(level) == [0.998744367, 0.999637528, 1.0] and np.all(np.diff(time) > 0)


# The deck's source

@pytest.fixture(scope="module")
def bench(kit_inputs):
    header, cell = kit_inputs
    return dependent.Bench(header, cell, "cell.spice", "CLK D RESET_B VGND VNB VPB VPWR Q".split())


def test_overlapping_edges_meet_where_they_cross_and_render_a_valid_source(bench):
    ramps = bench.point_ramps(0.01, 0.5)            # 833 ps ramps of the pin, a 60 ps window
    shape = bench.layout(ramps, 30.0, 30.0)
    assert shape["p0"] < shape["p1"] < shape["p2"] < shape["p3"] and max(shape["f1"], shape["f2"]) < 1.0
    # the two thresholds lie the window apart: release 30 ps before the clock edge's threshold, re-assertion 30 after
    rise = shape["p0"] + bench.release_threshold * ramps[1]
    fall = shape["p2"] + (shape["f2"] - bench.reassert_threshold) / shape["f2"] * (shape["p3"] - shape["p2"])
    assert rise == pytest.approx(shape["t50"] - 30.0) and fall == pytest.approx(shape["t50"] + 30.0)
    wide = bench.layout(ramps, 1000.0, 1000.0)
    assert wide["f1"] == wide["f2"] == 1.0 and wide["p1"] < wide["p2"]


def test_a_step_that_would_reverse_the_source_fails():
    with pytest.raises(decks.DeckError, match="must increase"):
        pulse.increasing([0.0, 50.0, 40.0], "the release")


def test_a_window_too_narrow_for_the_thresholds_releases_nothing_without_a_run(bench):
    ramps = bench.point_ramps(0.01, 0.5)
    for lead, lag in ((10.0, -10.0), (-30.0, 20.0)):
        found = bench.transient(None, ramps, lead, lag)   # no session: nothing is simulated
        assert not found.stored and found.pin_peak == -1.0


def test_a_latch_is_never_asserted_again_before_its_closing_edge(kit_inputs):
    from lirem import kit
    header = kit.Header(kit.read_header(kit.liberty_path("hd", "tt")))
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), "sky130_fd_sc_hd__dlrtp_1")
    latch = dependent.Bench(header, cell, "cell.spice", "D GATE RESET_B VGND VNB VPB VPWR Q".split())
    with pytest.raises(decks.DeckError, match="at or after its closing edge"):
        latch.transient(None, latch.point_ramps(0.01, 0.01), 100.0, -1.0)


# The least lead or lag, on a stand-in flop whose joint runs store where lead >= 50 + max(0, 80 - lag), and never
# with a lag under 60

def stand_in(lead, lag):
    return lag >= 60.0 and lead >= 50.0 + max(0.0, 80.0 - lag)


def simulate_counted(calls):
    def simulate(lead, lag):
        calls.append((lead, lag))
        return stand_in(lead, lag)
    return simulate


@pytest.mark.parametrize("lead, lag, kind, value", [(40.0, 100.0, "lead", 10.0), (40.0, 70.0, "lead", 20.0),
                                                    (40.0, 30.0, "lag", 30.0)])
def test_the_shortfall_is_the_missing_lead_or_where_no_lead_stores_the_extra_lag(lead, lag, kind, value):
    calls = []
    found_kind, found = dependent.shortfall(lambda stored: stored, simulate_counted(calls), lead, lag, dependent.LIMITS)
    assert found_kind == kind and found == pytest.approx(value, abs=dependent.RESOLUTION_PS)
    assert len(calls) <= 2 * (dependent.MAX_STEPS + 3)


def test_the_least_value_fails_when_its_ends_are_out_of_order():
    with pytest.raises(SearchError, match="does not hold"):
        dependent.least(lambda value: value >= 50.0, 0.0, 40.0, dependent.LIMITS)
    with pytest.raises(SearchError, match="holds where"):
        dependent.least(lambda value: value >= 50.0, 60.0, 100.0, dependent.LIMITS)
    with pytest.raises(SearchError, match="no run stores"):
        dependent.shortfall(lambda stored: stored, lambda lead, lag: False, 0.0, 0.0, dependent.LIMITS)


def test_the_least_value_stops_at_its_step_count():
    with pytest.raises(SearchError, match="steps left"):
        dependent.least(lambda value: value >= 50.0, 0.0, 100.0, {**dependent.LIMITS, "max_steps": 5})


# The corner case's classifier, files and report

@pytest.mark.parametrize("recovery, removal, joint, expected", [
    (True, False, True, ("stores", "")), (True, False, False, ("fails", "")),
    (False, False, True, ("undecided", "recovery alone does not store")),
    (True, True, True, ("undecided", "removal alone stores")),
    (False, True, False, ("undecided", "recovery alone does not store; removal alone stores"))])
def test_the_kit_set_is_decided_only_where_each_kit_value_holds_alone(recovery, removal, joint, expected):
    assert corner.classify(recovery, removal, joint) == expected


def row(**changes):
    found = {"kit": "hd", "cell": "sky130_fd_sc_hd__dfrtp_1", "level": "-", "start": "dc", "set": "own-passfail",
             "clock_ns": 0.01, "release_ns": 0.01, "lead_ps": 100.0, "lag_ps": 170.0, "verdict": "stores", "q_peak": 0.95,
             "pin_peak": 1.0, "delay_ps": 180.0, "reference_ps": 150.0, "pushout": 0.2, "shortfall": "",
             "shortfall_ps": "", "note": ""}
    return {**found, **changes}


def test_a_missing_or_garbled_corner_case_file_fails(tmp_path):
    with pytest.raises(corner.CornerError, match="missing"):
        corner.read_csv(tmp_path / "none.csv")
    corner.write_csv([row()], tmp_path / "good.csv")
    assert corner.read_csv(tmp_path / "good.csv")[0]["lead_ps"] == 100.0
    corner.write_csv([row(q_peak="high")], tmp_path / "garbled.csv")
    with pytest.raises(corner.CornerError, match="line 2"):
        corner.read_csv(tmp_path / "garbled.csv")
    corner.write_csv([row(verdict="maybe")], tmp_path / "verdict.csv")
    with pytest.raises(corner.CornerError, match="unknown verdict"):
        corner.read_csv(tmp_path / "verdict.csv")
    with open(tmp_path / "short.csv", "w", newline="") as handle:
        csv.writer(handle).writerows([["kit", "cell"], ["hd", "x"]])
    with pytest.raises(corner.CornerError, match="lacks the columns"):
        corner.read_csv(tmp_path / "short.csv")
    (tmp_path / "empty.csv").write_text(",".join(corner.COLUMNS) + "\n")
    with pytest.raises(corner.CornerError, match="no rows"):
        corner.read_csv(tmp_path / "empty.csv")


def test_the_report_names_the_failing_cells_and_needs_every_set_at_a_point(tmp_path):
    criteria = [plan.criterion("passfail")]
    rows = [row(), row(set="kit", verdict="undecided", note="recovery alone does not store"),
            row(release_ns=0.5), row(release_ns=0.5, set="kit"),
            row(cell="sky130_fd_sc_hd__dfstp_2", verdict="fails", shortfall="lag", shortfall_ps=51.2),
            row(cell="sky130_fd_sc_hd__dfstp_2", set="kit")]
    corner.write_csv(rows, tmp_path / "rows.csv")
    text = corner.write_report(corner.read_csv(tmp_path / "rows.csv"), criteria, "abc1234", 60.0, tmp_path / "r.md").read_text()
    assert "- own-passfail: sky130_fd_sc_hd__dfstp_2 fail at 1 of 3 points." in text
    assert "- kit: 1 of 3 points undecided." in text and "lag +51.2 ps" in text and "at commit abc1234" in text
    corner.write_csv(rows[:-1], tmp_path / "partial.csv")
    with pytest.raises(corner.CornerError, match="no row of kit"):
        corner.write_report(corner.read_csv(tmp_path / "partial.csv"), criteria, "abc1234", 60.0, tmp_path / "p.md")
