"""Replay of unseen points against the committed libraries"""

import json
import math
import shutil
from pathlib import Path

import pytest

from lirem import kit, plan
from lirem.measure import constraint, grid, search
from lirem.prove import replay

CELL = "sky130_fd_sc_hd__dfrtp_1"
CHOSEN = plan.criterion("passfail")


def fake_search(shifts, runs, drop=False):
    """Stands in for the direct search: each point's result lies its shift (ps of the constraint) off the seed,
    which is the library's reading, so the replay's error is minus the shift."""

    def measure_points(job, header, cell, netlist_file, ports, points, folder, seeds=None, **options):
        found = []
        for number, point in enumerate(points):
            runs.append(number)
            if drop and number == 0:
                continue
            # recovery: the pass end skew is minus the constraint
            passing = seeds[number][0] - shifts.get(number, 0.0)
            request = search.Request(constraint.verdict_of(job), "search", *seeds[number])
            request.outcome = (passing, passing + 0.05)
            found.append(request)
        return found

    return measure_points


def committed():
    library = plan.committed_path("hd", "tt", CHOSEN)
    if not library.exists() or not plan.grids_path(library).exists():
        pytest.fail(f"{library} and its grids are missing: run make lib and make publish first")
    if not plan.header_path("hd", "tt").exists():
        pytest.fail("build/kit is missing: run make kit first")
    return library


def replay_with(shifts, tmp_path, **options):
    committed()
    runs = []
    found = replay.replay_constraint("hd", "tt", CHOSEN, CELL, "recovery", tmp_path, measure_points=fake_search(shifts, runs, **options),
                                     make_start=lambda *arguments: None)
    return found, runs


def test_library_moved_by_2p1_ps_fails_and_by_1p9_ps_passes(tmp_path):
    found, _ = replay_with({0: 2.1, 1: -2.1, 2: 1.9, 3: -1.9}, tmp_path)
    verdicts = [entry["pass"] for entry in found]
    for entry in found:
        print(f"{entry['point']}: error {entry['error_ps']:+.3f} ps")
    assert verdicts == [False, False, True, True]


def test_missing_direct_run_fails(tmp_path):
    with pytest.raises(replay.ReplayError, match="3 results for 4 points"):
        replay_with({}, tmp_path, drop=True)


def test_points_lie_off_every_grid_line_and_in_the_last_intervals():
    first = [0.01, 0.02, 0.07, 0.19, 0.5, 0.87, 1.5]
    second = [0.01, 0.03, 0.5, 1.0, 1.5]
    blocked_first, blocked_second = replay.forbidden(first), replay.forbidden(second)
    points = replay.draw("seed", first, second, blocked_first, blocked_second)
    assert len(points) == replay.POINTS_PER_TABLE
    assert first[-2] < points[0][0] < first[-1] and second[-2] < points[1][1] < second[-1]
    for x, y in points:
        assert replay.away_from(x, replay.forbidden(first)) and replay.away_from(y, replay.forbidden(second))
        assert first[0] < x < first[-1] and second[0] < y < second[-1]
    assert replay.draw("seed", first, second, blocked_first, blocked_second) == points
    assert replay.draw("another seed", first, second, blocked_first, blocked_second) != points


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


def test_one_point_lies_in_the_last_interval_of_both_axes():
    first = [0.01, 0.02, 0.07, 0.19, 0.5, 0.87, 1.5]
    second = [0.01, 0.03, 0.5, 1.0, 1.5]
    (x, y), = replay.draw_last("seed", first, second, replay.forbidden(first), replay.forbidden(second))
    print(f"one point at ({x:.5g}, {y:.5g})")
    assert first[-2] < x < first[-1] and second[-2] < y < second[-1]
    assert replay.away_from(x, replay.forbidden(first)) and replay.away_from(y, replay.forbidden(second))


def copy_committed(tmp_path, monkeypatch):
    library = committed()
    folder = tmp_path / "lib" / "tt"
    folder.mkdir(parents=True)
    for path in (library, plan.grids_path(library), plan.measured_path(library)):
        shutil.copy(path, folder / path.name)
    monkeypatch.setattr(plan, "COMMITTED", tmp_path / "lib")
    return folder / library.name


def delete_arc(library, timing_type):
    text = library.read_text()
    end = text.index(f'timing_type : "{timing_type}";')
    start = text.rindex("timing () {", 0, end)
    library.write_text(text[:start] + text[start + len(kit.group_text(text, start)):])


def test_missing_arc_without_a_reason_fails(tmp_path, monkeypatch):
    library = copy_committed(tmp_path, monkeypatch)
    delete_arc(library, "recovery_rising")
    with pytest.raises(replay.ReplayError, match="its record gives no reason"):
        replay.replay_constraint("hd", "tt", CHOSEN, CELL, "recovery", tmp_path / "run",
                                      measure_points=fake_search({}, []),
                                      make_start=lambda *arguments: None)


def test_missing_arc_with_its_reason_is_passed_over(tmp_path, monkeypatch):
    library = copy_committed(tmp_path, monkeypatch)
    delete_arc(library, "recovery_rising")
    grids = json.loads(plan.grids_path(library).read_text())
    grids[CELL]["recovery_rising"]["left_out"] = "the replay misses by 2.3 ps at (0.03, 1.2) ns"
    plan.grids_path(library).write_text(json.dumps(grids))
    runs = []
    found = replay.replay_constraint("hd", "tt", CHOSEN, CELL, "recovery", tmp_path / "run",
                                      measure_points=fake_search({}, runs),
                                      make_start=lambda *arguments: None)
    assert found[0]["omitted"] and not runs


def test_recorded_miss_leaves_its_table_out_only_for_the_measurement_it_judged(tmp_path, monkeypatch):
    from lirem.liberty import writer
    library = copy_committed(tmp_path, monkeypatch)
    shutil.copy(Path("lib/tt") / plan.replayed_path(library).name, plan.replayed_path(library))
    before = json.loads(plan.replayed_path(library).read_text())["cells"]
    runs = []
    entries = replay.replay_constraint("hd", "tt", CHOSEN, CELL, "recovery", tmp_path / "run",
                                      measure_points=fake_search({0: 2.3}, runs),
                                      make_start=lambda *arguments: None)
    [path] = replay.write_records(entries, [], "full")
    record = json.loads(path.read_text())["cells"][CELL]["tables"]["recovery_rising"]
    print(f"recorded worst {record['worst_error_ps']:.2f} ps, pass {record['pass']}")
    assert path == plan.replayed_path(library) and record["pass"] is False and record["worst_error_ps"] == pytest.approx(2.3)

    measured = json.loads(plan.measured_path(library).read_text())[CELL]
    role = plan.role(plan.read_json(plan.kit_cell_path("hd", "tt", CELL)))
    judged = writer.replayed_tables("hd", "tt", CHOSEN, CELL)
    tables, records = writer.constraint_tables("hd", "tt", measured, role, judged)
    assert tables["recovery"] is None and records["recovery_rising"]["left_out"].startswith("the replay misses by 2.3 ps")
    assert tables["removal"] is not None

    # a replay within its bound keeps the table
    entries = replay.replay_constraint("hd", "tt", CHOSEN, CELL, "recovery", tmp_path / "within",
                                      measure_points=fake_search({0: 1.9}, runs),
                                      make_start=lambda *arguments: None)
    replay.write_records(entries, [], "full")
    within = writer.replayed_tables("hd", "tt", CHOSEN, CELL)
    assert within["recovery_rising"]["pass"] is True and within["recovery_rising"]["worst_error_ps"] == pytest.approx(1.9)
    tables, records = writer.constraint_tables("hd", "tt", measured, role, within)
    assert tables["recovery"] is not None and "left_out" not in records["recovery_rising"]

    # a replay of one table keeps the recorded figures of every other table and cell of the library
    after = json.loads(plan.replayed_path(library).read_text())["cells"]
    assert set(after) == set(before) and len(before) > 1
    assert all(after[name] == before[name] for name in before if name != CELL)
    assert after[CELL]["tables"]["removal_rising"] == before[CELL]["tables"]["removal_rising"]

    # a measurement that the replay did not judge keeps its table
    measured["constraints"]["recovery"]["variants"]["dc"]["rows"][0]["runs"] = "99"
    tables, records = writer.constraint_tables("hd", "tt", measured, role, judged)
    assert tables["recovery"] is not None and "left_out" not in records["recovery_rising"]


def test_a_point_keeps_clear_of_each_axis_and_its_own_midpoints_only():
    written = [0.01, 0.5, 1.39323, 1.5]
    starts = [[0.01, 0.1, 0.5, 1.5], [0.01, 0.2, 0.5, 1.5]]
    blocked = replay.forbidden(starts, lines=written)
    # the midpoints of 0.1 and 0.2, which lie on different axes, and of the written index's own lines were never
    # grid points
    assert grid.midpoint(0.1, 0.2) not in blocked and grid.midpoint(1.39323, 1.5) not in blocked
    assert grid.midpoint(0.5, 1.5) in blocked and 1.39323 in blocked and 0.1 in blocked
    assert replay.forbidden([0.01, 0.5]) == replay.forbidden([[0.01, 0.5]]) == [0.01, grid.midpoint(0.01, 0.5), 0.5]
    (x, y), = replay.draw_last("seed", written, written, blocked, blocked)
    print(f"one point at ({x:.5g}, {y:.5g}) between 1.39323 and 1.5")
    assert 1.39323 < x < 1.5 and replay.away_from(x, blocked, replay.clearance(1.39323, 1.5))
    # a last interval narrower than two clearances keeps its middle third open, and one whose middle is blocked
    # by a midpoint of a measured axis leaves no point
    narrow = [0.01, 1.4898, 1.5]
    (x, _), = replay.draw_last("seed", narrow, narrow, replay.forbidden([], lines=narrow), replay.forbidden([], lines=narrow))
    third = math.log(1.5 / 1.4898) / 3
    print(f"narrow last interval: {x:.6g} ns, clearance {third:.5f}")
    assert replay.away_from(x, narrow, third) and not replay.away_from(x, narrow)
    x_wide = replay.draw_axis("seed", written, replay.forbidden(starts, lines=written), count=1)[0]
    assert replay.away_from(x_wide, blocked, replay.clearance(1.39323, 1.5)) and 1.39323 < x_wide < 1.5
    with pytest.raises(replay.ReplayError, match="lies clear of the grid"):
        replay.draw_last("seed", narrow, narrow, replay.forbidden([narrow]), replay.forbidden([narrow]))


@pytest.mark.parametrize("arc, binding_start", [("recovery", "conditioned"), ("removal", "dc")])
def test_binding_runs_each_point_from_the_start_whose_fit_binds(tmp_path, arc, binding_start):
    """hd dfrtp_1's pass-fail recovery binds on the conditioned start and its removal on the DC start, so that the
    two arcs choose the larger fit in either order; without binding every point runs from both starts."""
    committed()
    for binding in (True, False):
        ran = []

        def measure_points(job, header, cell, netlist_file, ports, points, folder, seeds=None, **options):
            found = []
            for number, point in enumerate(points):
                ran.append((plan.start_of(job.variant), point))
                request = search.Request(constraint.verdict_of(job), "search", *seeds[number])
                request.outcome = (seeds[number][0], seeds[number][0] + 0.05)
                found.append(request)
            return found

        found = replay.replay_constraint("hd", "tt", CHOSEN, CELL, arc, tmp_path / str(binding), measure_points=measure_points,
                                         make_start=lambda *arguments: None, binding=binding)
        points = [tuple(entry["point"]) for entry in found]
        print(f"{arc}, binding {binding}: {sorted(set(start for start, _ in ran))} over {len(points)} points")
        if binding:
            assert sorted(ran) == sorted((binding_start, point) for point in points)
            assert all(set(entry["levels_ps"]) == {binding_start} for entry in found)
        else:
            assert sorted(ran) == sorted((start, point) for start in plan.STARTS for point in points)
        assert all(entry["pass"] and abs(entry["error_ps"]) < 1e-9 for entry in found)


def boundary_search(shifts, ran):
    """Stands in for the direct runs of a check: a release stores while its skew lies below a boundary that sits
    its shift (ps of the constraint) off the library's reading, and each request is settled as the search does."""

    def measure_points(job, header, cell, netlist_file, ports, points, folder, seeds=None, checks=(), **options):
        found = []
        for number, point in enumerate(points):
            centre, half = seeds[number]
            boundary = centre - shifts.get(number, 0.0) * (1 if job.arc == "recovery" else -1)

            def simulate(skew):
                ran.append(skew)
                stores = skew < boundary
                return search.Run(skew, 1.0 if stores else 0.0, 1.0 if stores else 0.0, 150.0 if stores else -1.0)

            request = search.Request(constraint.verdict_of(job), "check" if number in checks else "search", centre, half)
            search.settle([request], [], simulate, lambda: None, constraint.LIMITS)
            found.append(request)
        return found

    return measure_points


@pytest.mark.parametrize("arc", ["recovery", "removal"])
@pytest.mark.parametrize("shift, holds", [(1.9, True), (-1.9, True), (2.1, False), (-2.1, False)])
def test_one_point_check_holds_the_library_within_2_ps_either_way(tmp_path, arc, shift, holds):
    """The direct boundary lies shift ps of the constraint from the library's reading: CI's one-point check must
    pass it within 2 ps on either side and fail it past, in a few runs and with no figure."""
    committed()
    ran = []
    found = replay.replay_constraint("hd", "tt", CHOSEN, CELL, arc, tmp_path, scope="one",
                                     measure_points=boundary_search({0: shift}, ran), make_start=lambda *arguments: None)
    (entry,) = found
    print(f"{arc} shifted {shift:+.1f} ps: {'holds' if entry['pass'] else 'misses'} in {len(ran)} runs from the "
          f"{entry['variant']} start")
    assert entry["class"] == "constraint check" and entry["pass"] is holds and "error_ps" not in entry
    assert len(ran) <= 4
    # the search at the same point gives the figure that the check stands for
    searched = replay.replay_constraint("hd", "tt", CHOSEN, CELL, arc, tmp_path / "search", binding=True,
                                        measure_points=boundary_search({number: shift for number in range(4)}, []),
                                        make_start=lambda *arguments: None)
    assert all(abs(abs(other["error_ps"]) - abs(shift)) < 0.1 for other in searched)


def test_one_point_check_that_returns_a_search_fails(tmp_path):
    committed()
    with pytest.raises(replay.ReplayError, match="a check was asked for"):
        replay.replay_constraint("hd", "tt", CHOSEN, CELL, "recovery", tmp_path, scope="one",
                                 measure_points=fake_search({}, []), make_start=lambda *arguments: None)


def test_a_cell_covered_by_another_replay_is_passed_over_and_an_unknown_one_fails(capsys):
    committed()
    with pytest.raises(replay.ReplayError, match="nothing was selected"):
        replay.run(["hdll"], ["tt"], ["dfrtp_1"], [CHOSEN], scope="one", passed=["hdll/dfrtp_1"])
    assert "replay passed over: hdll tt sky130_fd_sc_hdll__dfrtp_1" in capsys.readouterr().out
    for name in ("hdll/dfrtp_4", "nokit/dfrtp_1", "hdll"):
        with pytest.raises(replay.ReplayError, match="not a cell of this replay's selection"):
            replay.run(["hdll"], ["tt"], ["dfrtp_1"], [CHOSEN], scope="one", passed=[name])


def test_kit_lines_are_the_subcircuit_as_it_stands():
    text = ("* header\n.subckt sky130_fd_sc_hd__dfrtp_10 A Y\nX1 A Y\n.ends\n"
            ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D\nX1 CLK D n1 n2\n+ l=0.15 w=0.42\n.ends\n")
    found = replay.kit_lines(text, "sky130_fd_sc_hd__dfrtp_1", "kit.spice")
    print(found)
    assert found == ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D\nX1 CLK D n1 n2\n+ l=0.15 w=0.42\n.ends\n"
    for garbled, problem in ((text.replace(".subckt sky130_fd_sc_hd__dfrtp_1 ", ".subckt sky130_fd_sc_hd__nocell "), "0 subcircuits"),
                             (text + ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D\n.ends\n", "2 subcircuits"),
                             (text[:text.rindex(".ends")], "no .ends"),
                             (text.replace("+ l=0.15 w=0.42\n.ends\n", "+ l=0.15 w=0.42\n.subckt other\n.ends\n"), "no .ends")):
        with pytest.raises(replay.ReplayError, match=problem):
            replay.kit_lines(garbled, "sky130_fd_sc_hd__dfrtp_1", "kit.spice")


def test_the_cell_lines_run_as_the_whole_kit_file_does(tmp_path):
    """The replay's copy of hd dfrtp_1's lines and the kit's whole SPICE file give the same transient, value for
    value, and neither goes through lirem/netlist.py's extraction."""
    import string
    import subprocess
    from lirem import netlist

    path, _, text = replay.direct_netlist("hd", CELL, tmp_path / "copy")
    assert text.split("\n", 1)[1] == replay.kit_lines(kit.read_text(kit.netlist_source("hd")), CELL, "kit")
    nodes = " ".join(f"v(x1.{node})" for node in netlist.internal_nodes(netlist.subckt_lines(text, CELL)))
    found = {}
    for label, source in (("whole", kit.netlist_source("hd")), ("lines", path)):
        folder = tmp_path / label
        folder.mkdir()
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "deck.sp").write_text(string.Template((Path("tests/cases") / "fet_models_transient.sp").read_text()).substitute(
            title=f"{CELL} from {label}", models=kit.fet_models(), netlist=source, cell=CELL, nodes=nodes))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0 and not done.stderr.strip(), done.stdout[-2000:] + done.stderr
        found[label] = (folder / "values.dat").read_text()
    print(f"{len(found['whole'].splitlines()) - 1} time points of Q and {len(nodes.split())} internal nodes")
    assert len(found["whole"].splitlines()) > 1000 and found["lines"] == found["whole"]
