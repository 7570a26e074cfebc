"""Timing arcs of the written cells against the kit's cells"""

import shutil
from pathlib import Path

import pytest

from lirem import kit
from lirem.prove import kitarcs
from lirem.prove.omitted import OmittedError

LIBRARIES = ("lirem_hd__tt__passfail", "lirem_hd__tt__pushout10")


def arc(pin, related, timing_type, sense="", tables=("cell_rise",), when=""):
    return {"pin": pin, "related_pin": related, "timing_type": timing_type, "timing_sense": sense, "when": when,
            "tables": {table: {} for table in tables}}


def cell(*arcs):
    return {"name": "sky130_fd_sc_hd__nocell", "arcs": list(arcs)}


KIT = cell(arc("Q", "CLK", "rising_edge", "positive_unate", ("cell_rise", "rise_transition"), "(D&RESET_B)"),
           arc("Q", "CLK", "rising_edge", "negative_unate", ("cell_fall", "fall_transition"), "(!D&RESET_B)"),
           arc("Q", "RESET_B", "clear", "positive_unate", ("cell_fall", "fall_transition")),
           arc("RESET_B", "CLK", "recovery_rising", tables=("rise_constraint",)),
           arc("D", "CLK", "setup_rising", tables=("rise_constraint", "fall_constraint")))
WRITTEN = [arc("Q", "CLK", "rising_edge", "non_unate", ("cell_rise", "rise_transition", "cell_fall", "fall_transition")),
           arc("Q", "RESET_B", "clear", "positive_unate", ("cell_fall", "fall_transition")),
           arc("RESET_B", "CLK", "recovery_rising", tables=("rise_constraint",)),
           arc("D", "CLK", "setup_rising", tables=("rise_constraint", "fall_constraint"))]


def found(written, left_out=()):
    return [(difference.arc, difference.kind, difference.table) for difference in kitarcs.compare(KIT, cell(*written), left_out)]


def test_arcs_split_by_when_into_both_senses_equal_one_non_unate_arc():
    assert found(WRITTEN) == []
    assert kitarcs.one_sense(["positive_unate", "negative_unate"]) == "non_unate"
    assert kitarcs.one_sense(["negative_unate", "positive_unate"]) == "non_unate"
    assert kitarcs.one_sense(["", "positive_unate"]) == "positive_unate" and kitarcs.one_sense([""]) == ""


def test_an_arc_missing_an_arc_extra_and_a_sense_that_differs_are_each_reported():
    written = [WRITTEN[0], arc("Q", "RESET_B", "clear", "negative_unate", ("cell_fall", "fall_transition")), WRITTEN[2],
               arc("RESET_B", "CLK", "removal_rising", tables=("rise_constraint",))]
    differences = found(written)
    print(differences)
    assert differences == [(("D", "CLK", "setup_rising"), "missing", ""),
                           (("Q", "RESET_B", "clear"), "sense", ""),
                           (("RESET_B", "CLK", "removal_rising"), "extra", "")]


def test_a_table_on_either_side_alone_is_reported():
    written = [arc("Q", "CLK", "rising_edge", "non_unate", ("cell_rise", "rise_transition", "cell_fall")),
               arc("Q", "RESET_B", "clear", "positive_unate", ("cell_fall", "fall_transition", "cell_rise")), *WRITTEN[2:]]
    assert found(written) == [(("Q", "CLK", "rising_edge"), "tables", "fall_transition"),
                              (("Q", "RESET_B", "clear"), "tables", "cell_rise")]


def test_what_the_record_leaves_out_is_not_a_difference():
    assert found(WRITTEN[:2] + WRITTEN[3:], {("recovery_rising", None, None)}) == []
    assert found(WRITTEN[:2] + WRITTEN[3:], {("removal_rising", None, None)}) == [(("RESET_B", "CLK", "recovery_rising"), "missing", "")]
    pulse = cell(arc("RESET_B", "RESET_B", "min_pulse_width", tables=("fall_constraint",)))
    assert kitarcs.compare(pulse, cell(), {("min_pulse_width", "RESET_B", "fall_constraint")}) == []
    assert kitarcs.compare(pulse, cell(), {("min_pulse_width", "CLK", "fall_constraint")})[0].kind == "missing"
    assert kitarcs.left_out_arcs({"recovery_rising": {"left_out": "a midpoint misses"}, "removal_rising": {},
                                  "min_pulse_width:RESET_B:fall_constraint": {"left_out": "steps"}}) == {
        ("recovery_rising", None, None), ("min_pulse_width", "RESET_B", "fall_constraint")}


def test_the_planned_releasing_level_pulse_width_is_not_a_difference_and_another_extra_table_is():
    pulse = cell(arc("RESET_B", "RESET_B", "min_pulse_width", tables=("fall_constraint",)))
    both = cell(arc("RESET_B", "RESET_B", "min_pulse_width", tables=("fall_constraint", "rise_constraint")))
    planned = {("min_pulse_width", "RESET_B", "rise_constraint")}
    assert kitarcs.compare(pulse, both, planned=planned) == []
    extra = kitarcs.compare(pulse, both, planned={("min_pulse_width", "CLK", "rise_constraint")})
    assert [(difference.kind, difference.table) for difference in extra] == [("tables", "rise_constraint")]


def test_an_arc_without_a_table_fails():
    with pytest.raises(OmittedError, match="holds no table"):
        kitarcs.compare(cell(arc("Q", "CLK", "rising_edge", tables=())), cell(*WRITTEN))


@pytest.fixture
def libraries(tmp_path):
    folder = tmp_path / "lib" / "tt"
    folder.mkdir(parents=True)
    for name in LIBRARIES:
        for suffix in (".lib", ".grids.json"):
            source = Path("lib/tt") / (name + suffix)
            if not source.exists():
                pytest.fail(f"{source} is missing: run make lib and make publish first")
            shutil.copy(source, folder / source.name)
    return tmp_path / "lib"


def pending(tmp_path, drop="", add=""):
    rows = [line for line in Path("signoff/pending").read_text().splitlines()
            if line.startswith("kit-arc:tt:hd/") and not (drop and line.startswith(drop))]
    path = tmp_path / "pending"
    path.write_text("\n".join(rows + [add]) + "\n")
    return path


def test_committed_libraries_pass_with_the_committed_rows(libraries, tmp_path):
    kitarcs.check(libraries, pending(tmp_path))


def test_a_difference_without_its_row_fails(libraries, tmp_path):
    key = "kit-arc:tt:hd/sky130_fd_sc_hd__dfrtp_1/D:CLK:setup_rising"
    with pytest.raises(OmittedError, match=f"{key}: missing.*no row"):
        kitarcs.check(libraries, pending(tmp_path, drop=key))


def test_a_row_without_its_difference_fails(libraries, tmp_path):
    key = "kit-arc:tt:hd/sky130_fd_sc_hd__dfrtp_1/Q:CLK:rising_edge:cell_rise"
    with pytest.raises(OmittedError, match="no written library differs"):
        kitarcs.check(libraries, pending(tmp_path, add=f"{key}   not built yet"))


def test_a_garbled_kit_cell_fails(libraries, tmp_path, monkeypatch):
    text = kit.read_text(kit.liberty_path("hd", "tt"))
    start = text.index('cell ("sky130_fd_sc_hd__dfrtp_1")')
    cut = text[:start] + text[start:].replace("ff (", "gg (", 1)
    monkeypatch.setattr(kit, "read_text", lambda path: cut if "sky130_fd_sc_hd__tt" in str(path) else Path(path).read_text())
    with pytest.raises(OmittedError, match="the kit's sky130_fd_sc_hd__dfrtp_1 cannot be read"):
        kitarcs.differences(libraries)


def test_no_library_fails(tmp_path):
    with pytest.raises(OmittedError, match="no library"):
        kitarcs.differences(tmp_path)
