"""Constraint arcs and pulse-width tables of the committed libraries: written, or left out and listed"""

import json
import shutil
from pathlib import Path

import pytest

from lirem import kit
from lirem.prove import omitted

LIBRARY = Path("lib/tt/lirem_hdll__tt__passfail")
CELL = "sky130_fd_sc_hdll__dfrtp_1"
KEY = f"left-out:tt:hdll/passfail/{CELL}/removal_rising"


@pytest.fixture
def libraries(tmp_path):
    """A copy of a committed library and its grids."""
    folder = tmp_path / "lib" / "tt"
    folder.mkdir(parents=True)
    for suffix in (".lib", ".grids.json"):
        source = LIBRARY.with_name(LIBRARY.name + suffix)
        if not source.exists():
            pytest.fail(f"{source} is missing: run make lib and make publish first")
        shutil.copy(source, folder / source.name)
    return tmp_path / "lib"


def delete_removal(libraries):
    path = libraries / "tt" / (LIBRARY.name + ".lib")
    text = path.read_text()
    end = text.index('timing_type : "removal_rising";')
    start = text.rindex("timing () {", 0, end)
    group = kit.group_text(text, start)
    assert group.count("timing_type") == 1
    path.write_text(text[:start] + text[start + len(group):])


def leave_out(libraries, reason):
    path = libraries / "tt" / (LIBRARY.name + ".grids.json")
    grids = json.loads(path.read_text())
    grids[CELL]["removal_rising"]["left_out"] = reason
    path.write_text(json.dumps(grids))


def pending(tmp_path, text):
    """A pending list with the given rows and the committed list's rows of the arcs that this library leaves out."""
    committed = [line for line in Path("signoff/pending").read_text().splitlines() if line.startswith("left-out:tt:hdll/passfail/")]
    path = tmp_path / "pending"
    path.write_text("\n".join(committed + [text]))
    return path


def test_committed_copy_passes(libraries, tmp_path):
    omitted.check(libraries, pending(tmp_path, "release2:mpw:clock   not built yet\n"))


def test_deleted_arc_whose_record_agrees_fails(libraries, tmp_path):
    delete_removal(libraries)
    with pytest.raises(omitted.OmittedError, match="lacks .* removal_rising, and its record gives no reason"):
        omitted.check(libraries, pending(tmp_path, ""))


def test_deleted_arc_left_out_and_listed_with_its_figure_passes(libraries, tmp_path):
    delete_removal(libraries)
    leave_out(libraries, "the replay misses by 3.4 ps at (0.03, 1.2) ns")
    omitted.check(libraries, pending(tmp_path, f"{KEY}   left out: the replay misses by 3.4 ps\n"))


def test_left_out_arc_without_its_row_fails(libraries, tmp_path):
    delete_removal(libraries)
    leave_out(libraries, "the replay misses by 3.4 ps at (0.03, 1.2) ns")
    with pytest.raises(omitted.OmittedError, match="has no row"):
        omitted.check(libraries, pending(tmp_path, "release2:mpw:clock   not built yet\n"))


def test_row_without_the_figure_fails(libraries, tmp_path):
    delete_removal(libraries)
    leave_out(libraries, "the replay misses by 3.4 ps at (0.03, 1.2) ns")
    with pytest.raises(omitted.OmittedError, match="3.4 ps"):
        omitted.check(libraries, pending(tmp_path, f"{KEY}   left out: the replay misses by 3.5 ps\n"))


def test_written_arc_said_to_be_left_out_fails(libraries, tmp_path):
    leave_out(libraries, "the replay misses by 3.4 ps at (0.03, 1.2) ns")
    with pytest.raises(omitted.OmittedError, match="says was left out"):
        omitted.check(libraries, pending(tmp_path, f"{KEY}   left out: 3.4 ps\n"))


def test_row_of_a_written_arc_fails(libraries, tmp_path):
    with pytest.raises(omitted.OmittedError, match="but the arc is written"):
        omitted.check(libraries, pending(tmp_path, f"{KEY}   left out: 3.4 ps\n"))


def test_missing_grids_fail(tmp_path):
    with pytest.raises(omitted.OmittedError, match="no grids file"):
        omitted.check(tmp_path / "lib", pending(tmp_path, ""))


def test_missing_pending_list_fails(libraries, tmp_path):
    with pytest.raises(omitted.OmittedError, match="is missing"):
        omitted.check(libraries, tmp_path / "no_pending")


def test_garbled_library_name_fails(libraries):
    (libraries / "tt" / "other.grids.json").write_text("{}")
    with pytest.raises(omitted.OmittedError, match="does not read"):
        omitted.left_out(libraries)
