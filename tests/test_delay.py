"""Delay tables: side states and a second deck"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lirem import kit, plan
from lirem.liberty import table
from lirem.measure import delay

CASES = Path(__file__).parent / "cases"
LIBRARY = Path("lib/tt/lirem_hd__tt__pushout10.lib")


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


def test_clock_to_q_entry_matches_a_second_deck(tmp_path):
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY} is missing: run make lib and make publish first")
    from liberty.parser import parse_liberty
    library = parse_liberty(LIBRARY.read_text())
    cell = library.get_group("cell", "sky130_fd_sc_hd__dfrtp_1")
    timing = [group for group in cell.get_group("pin", "Q").get_groups("timing") if str(group["related_pin"]).strip('"') == "CLK"][0]
    found = timing.get_group("cell_rise")
    index_1 = [float(x) for x in str(found["index_1"][0]).strip('"').split(",")]
    index_2 = [float(x) for x in str(found["index_2"][0]).strip('"').split(",")]
    values = [[float(x) for x in str(row).strip('"').split(",")] for row in found["values"]]
    stated = table.bilinear(index_1, index_2, values, 0.0531329, 0.00352281) * 1e-9

    shutil.copy(CASES / "clock_to_q.sp", tmp_path / "deck.sp")
    (tmp_path / "dfrtp_1.spice").write_text(kit.read_text(kit.netlist_source("hd")))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    simulated = float(re.search(r"^delay = (\S+)", done.stdout, re.M)[1])
    print(f"library {stated * 1e12:.2f} ps, second deck {simulated * 1e12:.2f} ps")
    assert abs(stated / simulated - 1) <= 0.01
