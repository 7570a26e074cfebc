"""Delay tables: side states and the step rule"""

import pytest

from lirem import kit, plan
from lirem.measure import delay


def test_worst_of_takes_the_slowest_state_in_either_order():
    fast, slow = (0.100, 0.030), (0.120, 0.020)
    for states in ([fast, slow], [slow, fast], [slow, fast, fast], [fast, fast, slow]):
        print(f"{states}: {delay.worst_of(states)}")
        assert delay.worst_of(states) == (0.120, 0.030)
    with pytest.raises(plan.PlanError):
        delay.worst_of([])


def test_schedule_stores_the_level_opposite_the_forced_state():
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), "sky130_fd_sc_hd__dfrtp_1")
    role = plan.role(cell)
    events, data = delay.schedule(role)
    measured = [event for event in events if event.measured]
    assert role.forced == 0
    assert [event.output for event in measured if event.measured == "clock_stored"] == [1]
    assert [event.output for event in measured if event.measured == "clock_forced"] == [0]
    # the asynchronous pin asserts in each of the four states of the clock and the data
    assert [event.output for event in measured if event.measured == "async"] == [0, 0, 0, 0]


def test_latch_schedule_opens_onto_both_levels_and_passes_data_both_ways():
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), "sky130_fd_sc_hd__dlrtp_1")
    role = plan.role(cell)
    events, data = delay.schedule(role)
    measured = [(event.pin, event.measured, event.output) for event in events if event.measured]
    print(measured)
    assert ("GATE", "gate_stored", 1) in measured and ("GATE", "gate_forced", 0) in measured
    assert ("D", "data_fall", 0) in measured and ("D", "data_rise", 1) in measured
    assert [output for pin, name, output in measured if name == "async"] == [0, 0, 0]
    assert [timing.timing_type for timing in delay.arcs(role)] == ["rising_edge", "combinational", "clear"]

    # the open latch's release with D = 1 makes Q rise: the clear arc's rising tables, as the kit's
    (release,) = [index for index, event in enumerate(events) if event.measured == "async_release"]
    assert (events[release].pin, events[release].level, events[release].output) == ("RESET_B", 1, 1)
    before = delay.levels(role, data)
    for event in events[:release]:
        before[event.pin] = event.level
    print(f"before the release: {before}")
    assert before["GATE"] == 1 and before["D"] == 1 and before["RESET_B"] == 0
    clear = delay.arcs(role)[2]
    assert clear.timing_sense == "positive_unate" and clear.tables == {
        "cell_fall": "async_delay", "fall_transition": "async_transition",
        "cell_rise": "async_release_delay", "rise_transition": "async_release_transition"}
    assert "async_release" in delay.figures(role)


def test_step_rule():
    assert delay.step_ps(16.7, 0.0005) == 1.0
    assert delay.step_ps(2500, 0.175) == 10.0
    assert 1.0 < delay.step_ps(204, 0.0035) < 10.0
