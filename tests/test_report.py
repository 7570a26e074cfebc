"""Figures of the cell report against their sources"""

import re
from pathlib import Path

import pytest

from lirem import kit, plan
from lirem.liberty import merge
from lirem.prove import replay

CELL = "sky130_fd_sc_hd__dfrtp_1"
REPORT = Path("reports/dfrtp_1_tt.md")


def test_one_offset_by_hand():
    library = merge.committed_path("hd", "tt", plan.criterion("passfail"))
    if not REPORT.exists() or not library.exists():
        pytest.fail("the report or the committed library is missing: run make report")
    text = REPORT.read_text()
    section = text[text.index("## hd"):text.index("## hdll")]
    section = section[section.index("### pass-fail"):section.index("### clock-to-Q pushout")]
    row = re.search(r"^\| 0\.01 \| 0\.01 \| ([-+.\d]+) \| ([-+.\d]+) \| ([-+.\d]+) \|$", section, re.M)
    reported = [float(value) for value in row.groups()]

    # recovery at the kit's first grid point, own minus kit, read straight from the two Liberty files
    own = replay.library_tables(library, CELL)[("RESET_B", "CLK", "recovery_rising", "rise_constraint")]
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), CELL)
    theirs = kit.find_arc(cell, "RESET_B", "CLK", "recovery_rising")[0]["tables"]["rise_constraint"]
    assert own[0][0] == 0.01 and own[1][0] == 0.01
    by_hand = (own[2][0][0] - theirs["values"][0][0]) * 1000
    print(f"recovery offset at (0.01, 0.01): reported {reported[0]:+.1f} ps, by hand {by_hand:+.2f} ps")
    assert reported[0] == pytest.approx(by_hand, abs=0.051)

    # clock-to-Q at the smallest transition and load, own minus kit
    own_clock = replay.library_tables(library, CELL)[("Q", "CLK", "rising_edge", "cell_rise")]
    kit_clock = [arc for arc in kit.find_arc(cell, "Q", "CLK", "rising_edge") if "cell_rise" in arc["tables"]][0]["tables"]["cell_rise"]
    by_hand = (own_clock[2][0][0] - kit_clock["values"][0][0]) * 1000
    assert reported[2] == pytest.approx(by_hand, abs=0.051)
