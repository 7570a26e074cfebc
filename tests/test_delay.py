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
    measured = {event.measured: event for event in events if event.measured}
    assert data["D"] == 1 and role.forced == 0
    assert measured["clock_stored"].output == 1 and measured["clock_forced"].output == 0
    assert sorted(name for name in measured if name.startswith("async")) == ["async_00", "async_01", "async_10", "async_11"]
    assert all(measured[name].output == 0 for name in measured if name.startswith("async"))


def test_step_rule():
    assert delay.step_ps(16.7, 0.0005) == 1.0
    assert delay.step_ps(2500, 0.175) == 10.0
    assert 1.0 < delay.step_ps(204, 0.0035) < 10.0
