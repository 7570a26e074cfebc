"""Replay of unseen points against the committed libraries"""

import math
import re

import pytest

from lirem import plan, session
from lirem.liberty import merge
from lirem.measure import grid
from lirem.prove import replay

CELL = "sky130_fd_sc_hd__dfrtp_1"
CHOSEN = plan.criterion("passfail")


def listed(deck, name, kind=float):
    return [kind(value) for value in re.search(rf"^set {name} = \( (.*) \)$", deck, re.M)[1].split()]


def fake_session(shifts, runs, drop=False, garble=False):
    """Stands in for ngspice: each point's result lies its shift (ps of the constraint) off the seed, which is
    the library's reading, so the replay's error is minus the shift."""

    def run(deck, folder, measures, progress=None):
        lines = []
        for number, (i, j, centre) in enumerate(zip(listed(deck, "ilist", int), listed(deck, "jlist", int), listed(deck, "clist"))):
            runs.append((i, j))
            if drop and number == 0:
                continue
            # recovery: the pass end skew is minus the constraint
            passing = centre - shifts.get(i, 0.0)
            text = f"{passing:.6f}" if not garble else "1.2.3"
            lines.append(("point", [str(i), str(j), text, f"{passing + 0.05:.6f}", "6", "8", "200"]))
        lines.append(("done", ["0"]))
        return session.Output(lines=lines)

    return run


def committed():
    library = merge.committed_path("hd", "tt", CHOSEN)
    if not library.exists() or not merge.grids_path(library).exists():
        pytest.fail(f"{library} and its grids are missing: run make lib and make publish first")
    if not plan.header_path("hd", "tt").exists():
        pytest.fail("build/kit is missing: run make kit first")
    return library


def replay_with(shifts, tmp_path, **options):
    committed()
    runs = []
    found = replay.replay_constraint("hd", "tt", CHOSEN, CELL, "recovery", tmp_path, fake_session(shifts, runs, **options))
    return found, runs


def test_library_moved_by_2p1_ps_fails_and_by_1p9_ps_passes(tmp_path):
    found, _ = replay_with({0: 2.1, 1: -2.1, 2: 1.9, 3: -1.9}, tmp_path)
    verdicts = [entry["pass"] for entry in found]
    for entry in found:
        print(f"{entry['point']}: error {entry['error_ps']:+.3f} ps")
    assert verdicts == [False, False, True, True]


def test_missing_direct_run_fails(tmp_path):
    with pytest.raises(plan.PlanError, match="missing from the session"):
        replay_with({}, tmp_path, drop=True)


def test_garbled_direct_result_fails(tmp_path):
    with pytest.raises(ValueError):
        replay_with({}, tmp_path, garble=True)


def test_points_lie_off_every_grid_line_and_in_the_last_intervals():
    first = [0.01, 0.02, 0.07, 0.19, 0.5, 0.87, 1.5]
    second = [0.01, 0.03, 0.5, 1.0, 1.5]
    points = replay.draw("seed", first, second, first, second)
    assert len(points) == replay.POINTS_PER_TABLE
    assert first[-2] < points[0][0] < first[-1] and second[-2] < points[1][1] < second[-1]
    for x, y in points:
        assert replay.away_from(x, replay.forbidden(first)) and replay.away_from(y, replay.forbidden(second))
        assert first[0] < x < first[-1] and second[0] < y < second[-1]
    assert replay.draw("seed", first, second, first, second) == points
    assert replay.draw("another seed", first, second, first, second) != points


def test_one_replay_figure_by_hand_from_its_four_neighbours(tmp_path):
    library = committed()
    found, _ = replay_with({}, tmp_path)
    entry = found[0]
    x, y = entry["point"]
    index_1, index_2, values = replay.library_tables(library, CELL)[("RESET_B", "CLK", "recovery_rising", "rise_constraint")]
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    low = values[i][j] + v * (values[i][j + 1] - values[i][j])
    high = values[i + 1][j] + v * (values[i + 1][j + 1] - values[i + 1][j])
    by_hand = (low + u * (high - low)) * 1000
    print(f"({x:.5g}, {y:.5g}) between {index_1[i]}..{index_1[i + 1]} and {index_2[j]}..{index_2[j + 1]}: "
          f"{by_hand:.4f} ps by hand, {entry['library_ps']:.4f} ps reported")
    assert entry["library_ps"] == pytest.approx(by_hand, abs=1e-6)
    assert not any(math.isclose(x, line, rel_tol=1e-9) for line in index_1)


def test_unknown_arc_fails():
    with pytest.raises(replay.ReplayError, match="unknown arcs"):
        replay.run(["hd"], ["tt"], ["dfrtp_1"], [CHOSEN], only=["setup"])


def test_worst_takes_the_largest_error_in_either_order():
    entries = [{"class": "constraint", "error_ps": 1.2}, {"class": "constraint", "error_ps": -1.7}, {"class": "cell", "error_ps": 0.4}]
    assert replay.worst(entries) == {"constraint": 1.7, "cell": 0.4}
    assert replay.worst(entries[::-1]) == {"constraint": 1.7, "cell": 0.4}
    assert replay.worst([{"class": "constraint", "omitted": True}]) == {}
