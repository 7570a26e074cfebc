"""Figures of the cell report against their sources"""

import json
import re
import shutil
import types
from pathlib import Path

import pytest

from lirem import kit, plan
from lirem.prove import replay, report

CELL = "sky130_fd_sc_hd__dfrtp_1"
REPORT = Path("reports/dfrtp_1_tt.md")


def test_one_offset_by_hand():
    library = plan.committed_path("hd", "tt", plan.criterion("passfail"))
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


def committed_copy(tmp_path, name="lirem_hdll__tt__passfail"):
    folder = tmp_path / "lib" / "tt"
    folder.mkdir(parents=True)
    for suffix in (".lib", ".grids.json", ".measured.json", ".replay.json"):
        source = Path("lib/tt") / (name + suffix)
        if not source.exists():
            pytest.fail(f"{source} is missing: run make lib and make publish first")
        shutil.copy(source, folder / source.name)
    return folder


def arguments():
    return types.SimpleNamespace(kits=["hdll"], corners=["tt"], cells=["dfrtp_1"], criteria=["passfail"], fraction=0.10)


def test_missing_replay_fails_with_its_name(tmp_path, monkeypatch):
    folder = committed_copy(tmp_path)
    (folder / "lirem_hdll__tt__passfail.replay.json").unlink()
    monkeypatch.setattr(plan, "COMMITTED", tmp_path / "lib")
    monkeypatch.setattr(report, "REPORTS", tmp_path / "reports")
    with pytest.raises(plan.PlanError, match=r"lirem_hdll__tt__passfail\.replay\.json is missing"):
        report.write(arguments())


def test_left_out_arc_reads_left_out(tmp_path, monkeypatch):
    folder = committed_copy(tmp_path)
    library = folder / "lirem_hdll__tt__passfail.lib"
    text = library.read_text()
    end = text.index('timing_type : "removal_rising";')
    start = text.rindex("timing () {", 0, end)
    library.write_text(text[:start] + text[start + len(kit.group_text(text, start)):])
    grids = folder / "lirem_hdll__tt__passfail.grids.json"
    records = json.loads(grids.read_text())
    records["sky130_fd_sc_hdll__dfrtp_1"]["removal_rising"]["left_out"] = "the replay misses by 3.4 ps at (0.03, 1.2) ns"
    grids.write_text(json.dumps(records))
    monkeypatch.setattr(plan, "COMMITTED", tmp_path / "lib")
    monkeypatch.setattr(report, "REPORTS", tmp_path / "reports")
    report.write(arguments())
    written = (tmp_path / "reports" / "dfrtp_1_tt.md").read_text()
    offsets = written[written.index("Each constraint offset"):].split("\n\n")[1]
    rows = offsets.splitlines()[2:]
    print("\n".join(rows[:3]))
    assert "Left out of the library: the replay misses by 3.4 ps" in written
    assert rows and all(" | left out | " in line for line in rows)
    assert "nan" not in written
