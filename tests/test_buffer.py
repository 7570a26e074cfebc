"""Buffers: the kit reader, the role, the jobs and the delay schedule"""

import json
from pathlib import Path

import pytest

from lirem import kit, plan
from lirem.measure import capacitance, delay
from lirem.session import Output

CASES = Path(__file__).parent / "cases" / "buffer_cells.lib"


def case_cell(name):
    return kit.read_cell(CASES.read_text(), name)


def test_a_buffer_is_read_with_its_pins_and_function():
    cell = case_cell("case__buf")
    print(f"case__buf: storage {cell['storage']}, {cell['combinational']}")
    assert cell["storage"] is None and plan.combinational(cell)
    assert cell["combinational"] == {"input": "A", "output": "X", "function": "A"}
    role = plan.role(cell)
    assert role == plan.Buffer("A", "X", "A") and role.storage == "combinational"
    (timing,) = delay.arcs(role)
    assert (timing.related, timing.timing_type, timing.timing_sense) == ("A", "combinational", "positive_unate")
    assert delay.grid(cell, role) == ([0.01, 0.0368403, 0.135721, 0.5], [0.001, 0.1])


def test_a_transition_axis_splits_each_interval_geometrically_and_keeps_its_points():
    assert delay.split([0.01, 0.09, 0.81], 2) == [0.01, 0.03, 0.09, 0.27, 0.81]
    assert delay.split([1.0, 8.0], 3) == [1.0, 2.0, 4.0, 8.0]
    assert delay.split([0.5], 3) == [0.5]
    for axis, parts in (([0.1, 0.05], 2), ([0.0, 0.1], 2), ([0.1, 0.2], 0)):
        with pytest.raises(plan.PlanError, match="cannot split"):
            delay.split(axis, parts)


@pytest.mark.parametrize("name, message", [
    ("case__two_outputs", r"outputs \['X', 'Y'\]"),
    ("case__inverter", r"function '!A'"),
    ("case__open_parenthesis", r"function '\(\(A\)'"),
    ("case__no_direction", r"pin A has the direction None"),
    ("case__two_names", r"names 2 pins"),
])
def test_a_cell_that_is_no_buffer_is_refused(name, message):
    with pytest.raises(kit.KitError, match=message) as refused:
        case_cell(name)
    print(f"{name}: {refused.value}")


def test_a_flop_is_still_read_as_a_flop():
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), "sky130_fd_sc_hd__dfrtp_1")
    assert not plan.combinational(cell) and "combinational" not in cell
    assert plan.role(cell).storage == "ff"


def test_a_buffer_whose_tables_do_not_share_one_grid_is_refused():
    cell = case_cell("case__split_grid")
    with pytest.raises(plan.PlanError, match="do not share one grid"):
        delay.grid(cell, plan.role(cell))


def test_a_cell_with_no_storage_and_no_buffer_pins_is_refused():
    cell = dict(case_cell("case__buf"))
    del cell["combinational"]
    with pytest.raises(plan.PlanError, match="no buffer pins"):
        plan.role(cell)


def test_a_buffer_gets_its_delay_and_capacitance_jobs_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(plan, "BUILD", tmp_path)
    twins = plan.twins_path()
    twins.parent.mkdir(parents=True)
    twins.write_text(json.dumps({"pairs": {}, "unpaired": {}}))
    for short, source in (("buf_8", case_cell("case__buf")),
                          ("dfrtp_1", kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), "sky130_fd_sc_hd__dfrtp_1"))):
        path = plan.kit_cell_path("hd", "tt", plan.full_name("hd", short))
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(source))
    found = plan.jobs(["hd"], ["tt"], ["buf_8", "dfrtp_1"], [plan.criterion("passfail")])
    buffer = sorted(job.arc for job in found if job.cell.endswith("buf_8"))
    flop = sorted({job.arc for job in found if job.cell.endswith("dfrtp_1")})
    print(f"buf_8: {buffer}; dfrtp_1: {flop}")
    assert buffer == ["capacitance", "delay"]
    assert flop == ["capacitance", "delay", "pulse", "recovery", "releasing", "removal"]
    assert plan.sequential("hd", "tt", ["buf_8", "dfrtp_1"], "test") == ["dfrtp_1"]


def test_the_buffer_schedule_raises_a_then_lowers_it():
    role = plan.role(case_cell("case__buf"))
    events, data = delay.schedule(role)
    print(events)
    assert data == {} and delay.levels(role, data) == {"A": 0}
    assert [(event.pin, event.level, event.measured, event.output) for event in events] == [("A", 1, "rise", 1), ("A", 0, "fall", 0)]
    assert delay.figures(role) == ["fall", "rise"]
    assert delay.columns(role) == ["index_1", "index_2", "fall_delay", "fall_transition", "rise_delay", "rise_transition"]
    assert capacitance.schedule(role) == ({"A": 0}, [("A", 1), ("A", 0)])


def test_the_buffer_deck_names_its_measures():
    cell = case_cell("case__buf")
    header = kit.Header(kit.read_header(CASES))
    job = plan.Job("hd", "tt", "case__buf", "delay")
    deck, points, _ = delay.render(job, header, cell, "cell.spice", ["A", "VGND", "VNB", "VPB", "VPWR", "X"])
    print(deck.splitlines()[0])
    # two kit transitions, split in three, by two loads
    assert len(points) == 8 and deck.count("lirem delay") == 8
    assert 'echo "lirem delay 0 0 $&s0 $&m0 $&l0 $&h0 $&s1 $&m1 $&l1 $&h1"' in deck
    assert "meas tran m0 when v(x)=0.9 rise=1" in deck and "meas tran m1 when v(x)=0.9 fall=1" in deck


def made_up(header, points, rise_ps, fall_ps, transition_ps):
    """Delay lines of a buffer whose output crosses half rise_ps after A's rising threshold and fall_ps after its
    falling one, with every edge transition_ps long between the slew thresholds."""
    lines = []
    for i, j, slew, load in points:
        rise_ramp = header.ramp(slew, "rise") / 1e-12
        fall_ramp = header.ramp(slew, "fall") / 1e-12
        rise_start = delay.LEAD_PS
        fall_start = rise_start + rise_ramp + delay.SETTLE_PS + delay.SETTLE_PS_PER_PF * load
        span = transition_ps * header["slew_derate_from_library"]
        fields = [i, j]
        for start, ramp, settled, late in ((rise_start, rise_ramp, header.vdd, rise_ps), (fall_start, fall_ramp, 0.0, fall_ps)):
            middle = start + ramp / 2 + late
            fields += [settled, middle * 1e-12, (middle - span / 2) * 1e-12, (middle + span / 2) * 1e-12]
        lines.append(("delay", [str(field) for field in fields]))
    return Output(lines=lines)


def test_the_buffer_rows_are_read_from_the_delay_lines():
    cell = case_cell("case__buf")
    header = kit.Header(kit.read_header(CASES))
    job = plan.Job("hd", "tt", "case__buf", "delay")
    points = [(i, j, slew, load) for i, slew in enumerate([0.01, 0.5]) for j, load in enumerate([0.001, 0.1])]
    rows = delay.rows(job, header, made_up(header, points, 40.0, 70.0, 25.0), points, cell=cell)
    print(rows)
    assert len(rows) == 4
    for row, (_, _, slew, load) in zip(rows, points):
        assert row[:2] == [slew, load]
        fall_delay, fall_transition, rise_delay, rise_transition = row[2:]
        assert fall_delay == pytest.approx(0.070, abs=1e-9) and rise_delay == pytest.approx(0.040, abs=1e-9)
        assert fall_transition == pytest.approx(0.025, abs=1e-9) and rise_transition == pytest.approx(0.025, abs=1e-9)


def test_a_missing_delay_line_fails():
    cell = case_cell("case__buf")
    header = kit.Header(kit.read_header(CASES))
    job = plan.Job("hd", "tt", "case__buf", "delay")
    points = [(i, j, slew, load) for i, slew in enumerate([0.01, 0.5]) for j, load in enumerate([0.001, 0.1])]
    output = made_up(header, points, 40.0, 70.0, 25.0)
    output.lines.pop(2)
    with pytest.raises(plan.PlanError, match="3 delay lines for 4 points") as failed:
        delay.rows(job, header, output, points, cell=cell)
    print(failed.value)


def test_an_output_that_did_not_follow_fails():
    cell = case_cell("case__buf")
    header = kit.Header(kit.read_header(CASES))
    job = plan.Job("hd", "tt", "case__buf", "delay")
    points = [(0, 0, 0.01, 0.001)]
    output = made_up(header, points, 40.0, 70.0, 25.0)
    output.lines[0][1][2] = "0.2"
    with pytest.raises(plan.PlanError, match="had not settled after edge 0"):
        delay.rows(job, header, output, points, cell=cell)
