"""Arcs left out of a library stand on the pending list"""

import json

import pytest

from lirem.prove import omitted

KEY = "left-out:tt:hd/pushout10/sky130_fd_sc_hd__dfrtp_1/recovery_rising"


@pytest.fixture
def libraries(tmp_path):
    folder = tmp_path / "lib" / "tt"
    folder.mkdir(parents=True)
    grids = {"sky130_fd_sc_hd__dfrtp_1": {
        "recovery_rising": {"status": "misses", "left_out": "a midpoint misses its prediction by 3.4 ps with the measured grid full"},
        "removal_rising": {"status": "agrees", "written_error_ps": 0.5}}}
    (folder / "lirem_hd__tt__pushout10.grids.json").write_text(json.dumps(grids))
    return tmp_path / "lib"


def test_listed_with_its_figure_passes(libraries, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"{KEY}   left out: a midpoint misses by 3.4 ps after the grid filled\n")
    omitted.check(libraries, pending)


def test_unlisted_arc_fails(libraries, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("release2:mpw:clock   not built yet\n")
    with pytest.raises(omitted.OmittedError, match="has no row"):
        omitted.check(libraries, pending)


def test_row_without_the_figure_fails(libraries, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"{KEY}   left out: a midpoint misses by 3.5 ps\n")
    with pytest.raises(omitted.OmittedError, match="3.4 ps"):
        omitted.check(libraries, pending)


def test_missing_grids_fail(tmp_path):
    with pytest.raises(omitted.OmittedError, match="no grids file"):
        omitted.check(tmp_path / "lib", tmp_path / "pending")


def test_garbled_library_name_fails(libraries, tmp_path):
    (libraries / "tt" / "other.grids.json").write_text("{}")
    with pytest.raises(omitted.OmittedError, match="does not read"):
        omitted.left_out(libraries)
