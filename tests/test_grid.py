"""Refinement of the measured grid and the written grid"""

import math
import types

import numpy as np
import pytest

from lirem import plan
from lirem.liberty import writer
from lirem.measure import constraint, grid
from standin import StandIn

CELL = "sky130_fd_sc_hd__dfrtp_1"
PORTS = "CLK D RESET_B VGND VNB VPB VPWR Q".split()
OFFSET = grid.OFFSET_NS  # the hd kit's time unit is 1 ns


def u(slew):
    return math.log(slew + OFFSET)


PLANE = lambda x, y: 100 + 30 * u(x) - 20 * u(y)                               # noqa: E731
BEND = lambda x, y: 200 + 40 * math.tanh((u(x) - u(0.03)) / 0.4) + 10 * u(y)  # noqa: E731
RESTLESS = lambda x, y: 100 + 3 * math.sin(60 * u(x)) + 3 * math.sin(60 * u(y))  # noqa: E731
# A narrow bend along the release axis, as hd dfrtp_1 pushout recovery shows between 0.1 and 0.3 ns
NARROW = lambda x, y: 20 * u(x) + 150 * y + 6 * math.tanh((u(y) - u(0.15)) / 0.08)  # noqa: E731
NARROWER = lambda x, y: 20 * u(x) + 150 * y + 4 * math.tanh((u(y) - u(0.15)) / 0.06)  # noqa: E731


def stand_in(surface, cell, arc):
    """A flop whose recovery (or removal) in ps is the surface at each slew pair."""
    return StandIn(cell, (lambda x, y: -surface(x, y)) if arc == "recovery" else surface)


def refine(surface, kit_inputs, tmp_path, arc="recovery", start=None):
    header, cell = kit_inputs
    job = plan.Job("hd", "tt", CELL, arc, plan.criterion("passfail"))
    context = types.SimpleNamespace(header=header, cell=cell, ports=PORTS, netlist="")
    bench = stand_in(surface, cell, arc)
    found = constraint.run_group([job], context, tmp_path, make_bench=lambda *arguments, **options: bench,
                                 start={job: start} if start else None)
    rows, summary = found[job]
    print(f"{summary['status']}: axes of {len(summary['axes'][0])} by {len(summary['axes'][1])}, "
          f"{summary['transients']} transients")
    return rows, summary


def test_plane_gains_no_points(kit_inputs, tmp_path):
    rows, summary = refine(PLANE, kit_inputs, tmp_path)
    assert summary["status"] == "agrees"
    # the kit's axes with their midpoints, which the refinement starts from
    assert summary["axes"] == [constraint.halved([0.01, 0.5, 1.5])] * 2
    assert len(rows) == 25


def test_bend_gains_points_along_its_own_axis_only(kit_inputs, tmp_path):
    rows, summary = refine(BEND, kit_inputs, tmp_path)
    xs, ys = summary["axes"]
    assert summary["status"] == "agrees"
    assert ys == constraint.halved([0.01, 0.5, 1.5])
    added = [x for x in xs if x not in constraint.halved([0.01, 0.5, 1.5])]
    near = [x for x in added if x < 0.2]
    assert len(near) >= 2 and len(near) > len(added) - len(near)
    on_grid = [row for row in rows if row[-1] == 1]
    assert len(on_grid) == len(xs) * len(ys)


def test_restless_surface_reaches_the_cap_and_is_left_out(kit_inputs, tmp_path):
    rows, summary = refine(RESTLESS, kit_inputs, tmp_path)
    assert summary["status"] == "misses"
    assert summary["stopped"] == "an axis would pass its cap"
    assert summary["worst_miss_ps"] > grid.AGREE_PS
    table, record = writer.constraint_model({"rows": [dict(zip(constraint.REFINED_COLUMNS, map(str, row))) for row in rows],
                                             "summary": summary}, 1e-9)
    assert table is None and "misses its prediction" in record["left_out"]


def test_narrow_bend_needs_more_than_nine_points_and_settles_within_the_cap(kit_inputs, tmp_path, monkeypatch):
    rows, summary = refine(NARROW, kit_inputs, tmp_path / "cap")
    assert summary["status"] == "agrees" and 9 < len(summary["axes"][1]) <= grid.MEASURED_CAP
    monkeypatch.setattr(grid, "MEASURED_CAP", 9)
    _, summary = refine(NARROW, kit_inputs, tmp_path / "nine")
    assert summary["status"] == "misses" and summary["worst_miss_ps"] > grid.AGREE_PS


def test_midpoint_measured_in_an_earlier_round_is_not_searched_again(kit_inputs, tmp_path):
    # this surface checks a midpoint that a capped round has already measured, with nothing left to search
    rows, summary = refine(NARROWER, kit_inputs, tmp_path)
    assert summary["status"] == "agrees" and len(summary["axes"][1]) == grid.MEASURED_CAP


def test_removal_is_refined_on_its_own_side(kit_inputs, tmp_path):
    rows, summary = refine(lambda x, y: -PLANE(x, y), kit_inputs, tmp_path, arc="removal")
    assert summary["status"] == "agrees"
    assert rows[0][2] == pytest.approx(-PLANE(0.01, 0.01) * 1e-3, abs=constraint.RESOLUTION_PS * 1e-3)


# Written grid

def surface_of(function, axis):
    return grid.Surface(axis, axis, [[function(x, y) for y in axis] for x in axis], OFFSET)


def test_written_grid_holds_the_kit_points_and_reads_within_the_limit():
    axis = [0.01, 0.0266, 0.0707, 0.188, 0.5, 0.866, 1.5]
    surface = surface_of(lambda x, y: 300 * x + 150 * math.sqrt(y) - 80 * x * y, axis)
    written_xs, written_ys, error = grid.written_axes(axis, axis, surface, fixed=[[0.01, 0.5, 1.5]] * 2)
    print(f"written {len(written_xs)} by {len(written_ys)}, worst {error:.3f} ps")
    assert {0.01, 0.5, 1.5} <= set(written_xs) and {0.01, 0.5, 1.5} <= set(written_ys)
    assert error <= grid.AGREE_PS
    assert len(written_xs) <= grid.WRITTEN_CAP and len(written_ys) <= grid.WRITTEN_CAP
    truth = surface.lattice(grid.samples(written_xs), grid.samples(written_ys))
    reading = grid.bilinear(written_xs, written_ys, surface.lattice(written_xs, written_ys),
                            grid.samples(written_xs), grid.samples(written_ys))
    assert np.abs(reading - truth).max() == pytest.approx(error)


def test_written_grid_that_cannot_read_within_the_limit_fails():
    axis = [0.01] + list(np.exp(np.linspace(math.log(0.01), math.log(1.5), 9)))[1:-1] + [1.5]
    surface = surface_of(lambda x, y: 40 * math.sin(30 * u(x)) + 40 * math.sin(30 * u(y)), axis)
    with pytest.raises(grid.GridError, match="17 points on each axis"):
        grid.written_axes(axis, axis, surface, fixed=[[0.01, 0.5, 1.5]] * 2)


def test_prediction_of_a_missing_midpoint_fails():
    with pytest.raises(grid.GridError, match="has not been measured"):
        grid.misses([0.01, 0.5], [0.01, 0.5], {grid.key(x, y): 1.0 for x in (0.01, 0.5) for y in (0.01, 0.5)}, OFFSET)


def test_candidates_are_geometric_midpoints_and_centres():
    found = grid.candidates([0.01, 1.0], [0.04, 1.0])
    assert (0.1, 0.04, "first") in found and (0.1, 1.0, "first") in found
    assert (0.01, 0.2, "second") in found and (1.0, 0.2, "second") in found
    assert (0.1, 0.2, "centre") in found and len(found) == 5


def test_refinement_from_a_start_grid_keeps_it(kit_inputs, tmp_path):
    start = [[0.01, 0.1, 0.5, 1.5], [0.01, 0.5, 0.9, 1.5]]
    rows, summary = refine(PLANE, kit_inputs, tmp_path / "start", start=start)
    assert summary["start_axes"] == start and summary["kit_axes"] == [[0.01, 0.5, 1.5]] * 2
    assert summary["status"] == "agrees" and summary["axes"] == start
    with pytest.raises(plan.PlanError, match="must hold the kit's index values"):
        refine(PLANE, kit_inputs, tmp_path / "short", start=[[0.01, 1.5], [0.01, 1.5]])


def test_trim_keeps_the_midpoints_that_miss_most_in_either_order():
    xs, ys = [0.01, 0.5, 1.5], [0.01, 0.5, 1.5]
    low, high = grid.midpoint(0.01, 0.5), grid.midpoint(0.5, 1.5)
    missing = [(low, 0.01, "first"), (high, 0.01, "first")]
    for first, second, kept in ((0.9, 0.7, low), (0.7, 0.9, high)):
        misses = {grid.key(low, 0.01): first, grid.key(high, 0.01): second}
        trimmed_xs, trimmed_ys = grid.trimmed(xs, ys, missing, misses, cap=4)
        assert trimmed_xs == sorted(xs + [kept]) and trimmed_ys == ys
    assert grid.trimmed(xs, ys, missing, misses, cap=5)[0] == sorted(xs + [low, high])
