"""Reset tree slack in OpenSTA"""

import re
from decimal import Decimal
from pathlib import Path

import pytest

from lirem import kit
from lirem.paths import sta

CASES = Path(__file__).parent / "cases" / "paths"
FIXTURES = Path(__file__).parent / "fixtures" / "paths"
CAPTURED = FIXTURES / "tree_kit_sta.rpt"
CAPTURES = ("capture_1", "capture_2", "capture_3", "capture_4")

# Figures of the captured report in ps, the same at every capture flop: slack, arrival, required, constraint
CAPTURED_FIGURES = {"recovery": (3671.282, 579.366, 4250.648, 250.648), "removal": (247.823, 579.366, 331.543, 331.543)}

# Three figures rounded to the printed 1e-6 ns can be 1.5 units apart
PRINTED_PS = 0.001
ROUNDING_PS = 1.5 * PRINTED_PS
PERIOD_PS = 4000.0


def consistent(checks):
    for capture in CAPTURES:
        recovery, removal = checks[capture]["recovery"], checks[capture]["removal"]
        assert abs(recovery.required_ps - recovery.arrival_ps - recovery.slack_ps) <= ROUNDING_PS
        assert abs(removal.arrival_ps - removal.required_ps - removal.slack_ps) <= ROUNDING_PS

        # Check the capture edges: the next one for recovery, the launching one for removal
        assert recovery.arrival_ps == removal.arrival_ps
        assert abs(recovery.required_ps - PERIOD_PS - recovery.constraint_ps) <= ROUNDING_PS
        assert abs(removal.required_ps - removal.constraint_ps) <= ROUNDING_PS


def show(label, checks):
    for capture, found in checks.items():
        for name, check in found.items():
            print(f"{label} {capture} {name}: slack {check.slack_ps:.3f} ps, arrival {check.arrival_ps:.3f} ps, "
                  f"required {check.required_ps:.3f} ps, library {name} time {check.constraint_ps:.3f} ps")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """(checks, folder) of each library set, each run once in a folder of its own."""
    found = {}

    def run_of(which):
        if which not in found:
            folder = tmp_path_factory.mktemp(f"sta_tree_{which}")
            libraries = sta.tree_libraries_of(which)
            print(f"running sta on the reset tree with {', '.join(Path(path).name for path in libraries)} in {folder}")
            found[which] = sta.run_tree(libraries, sta.TREE_VERILOG, sta.TREE_SDC, folder), folder
        return found[which]
    return run_of


# Parse reports

def test_captured_report():
    """The report that sta printed with the kit pair (see fixtures/paths/README.md)."""
    checks = sta.parse_tree(CAPTURED.read_text())
    show("captured", checks)
    assert list(checks) == list(CAPTURES)
    for capture in CAPTURES:
        assert set(checks[capture]) == {"recovery", "removal"}
        for name, figures in CAPTURED_FIGURES.items():
            check = checks[capture][name]
            assert (check.slack_ps, check.arrival_ps, check.required_ps, check.constraint_ps) == pytest.approx(figures, abs=1e-9)
    consistent(checks)


def test_missing_check_fails():
    with pytest.raises(sta.PathError, match=r"^no removal check at capture_3/RESET_B in the report$") as error:
        sta.parse_tree((CASES / "tree_removal_deleted.rpt").read_text())
    print(error.value)


def test_second_check_fails():
    text = CAPTURED.read_text()
    first = text[:text.index("Startpoint:", 1)]
    with pytest.raises(sta.PathError, match="a second recovery check at capture_1/RESET_B") as error:
        sta.parse_tree(text + first)
    print(error.value)


def test_garbled_report_fails():
    with pytest.raises(sta.PathError, match="not understood") as error:
        sta.parse_tree((CASES / "tree_garbled.rpt").read_text())
    print(error.value)


def test_synchroniser_report_fails():
    """The synchroniser's report reaches none of the tree's capture flops."""
    with pytest.raises(sta.PathError, match="path from second to capture, not from second to capture_1/RESET_B") as error:
        sta.parse_tree((FIXTURES / "hd_passfail_sta.rpt").read_text())
    print(error.value)


# One fault each, made in the captured report where the text first occurs
FAULTS = {
    "other_branch": ("^ branch_b/", "^ branch_a/", 2, "data path through .*branch_a/X, capture_3/RESET_B, not .*branch_b/X"),
    "no_input_pin": ("   0.000000    0.326619 ^ trunk/A (sky130_fd_sc_hdll__buf_2)\n", "", 1,
                     "data path through second/CLK, second/Q, trunk/X"),
    "other_capture": ("Endpoint: capture_4 (removal", "Endpoint: capture_5 (removal", 1, "path from second to capture_5"),
    "other_clock_pin": ("^ capture_2/CLK", "^ capture_1/CLK", 1, "checked against capture_1/CLK, not capture_2/CLK"),
    "no_paths": ("Startpoint: second", "No paths found.\nStartpoint: second", 1, "found no path to capture_1/RESET_B or"),
    "wrong_slack": ("0.247823   slack (MET)", "0.247825   slack (MET)", 1, "to the printed digits"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_single_fault_fails(name):
    old, new, count, message = FAULTS[name]
    text = CAPTURED.read_text()
    assert text.count(old) >= count
    with pytest.raises(sta.PathError, match=message) as error:
        sta.parse_tree(text.replace(old, new, count))
    print(f"{name}: {error.value}")


# Inputs

def commands(path):
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def test_tree_sdc():
    """The synchroniser's clock and reset lines, and one load on each output."""
    tree, synchroniser = commands(sta.TREE_SDC), commands(sta.SDC)
    print("\n".join(tree))
    assert [line for line in tree if not line.startswith("set_load")] == \
        [line for line in synchroniser if not line.startswith("set_load")]
    assert [line for line in tree if line.startswith("set_load")] == [
        "set_load 0.0005 [get_ports q1]", "set_load 0.002 [get_ports q2]", "set_load 0.005 [get_ports q3]",
        "set_load 0.010 [get_ports q4]"]


def test_tree_libraries_of():
    expected = {"kit": [kit.liberty_path("hd", "tt"), kit.liberty_path("hdll", "tt")]}
    for which in ("passfail", "pushout10"):
        expected[which] = [sta.LIBRARIES / f"lirem_hd__tt__{which}.lib", sta.LIBRARIES / f"lirem_hdll__tt__{which}.lib"]
    for which, paths in expected.items():
        found = sta.tree_libraries_of(which)
        print(f"{which}: {', '.join(str(path) for path in found)}")
        assert found == paths
        assert all(Path(path).is_file() for path in found)
    with pytest.raises(sta.PathError, match="unknown library set 'pushout20'"):
        sta.tree_libraries_of("pushout20")


# Live runs

def test_kit_pair(runs):
    checks, folder = runs("kit")
    show("kit", checks)
    assert list(checks) == list(CAPTURES)
    consistent(checks)
    assert sta.parse_tree((folder / "sta.log").read_text()) == checks


@pytest.mark.parametrize("which", sta.CRITERIA)
def test_lirem_pair(which, runs):
    """Lirem's hd and hdll libraries together; the hdll one must hold buf_2 and buf_8."""
    checks, _ = runs(which)
    show(which, checks)
    assert list(checks) == list(CAPTURES)
    consistent(checks)


# Hand check of the arrival

def test_arrival_by_hand(runs):
    """Sum the delay column of capture_4's recovery path, the stages and the wires between them."""
    checks, folder = runs("kit")
    reports = [lines for lines in sta.split_reports((folder / "sta.log").read_text(), ["capture_4/RESET_B"])
               if lines[1].startswith("Endpoint: capture_4 (recovery check")]
    assert len(reports) == 1
    rows = [sta.read_line(line) for line in reports[0]]
    stages = [(fields[1], numbers[0]) for kind, fields, numbers in rows if kind == "pin2"]
    for pin, delay in stages:
        print(f"capture_4 recovery: {delay} ns at {pin}")
    assert [pin for pin, _ in stages] == list(sta.TREE_ROUTES["capture_4"])

    # Allow half a printed unit for each rounded delay and for the rounded arrival
    by_hand = sum(delay for _, delay in stages)
    arrival = Decimal(f"{checks['capture_4']['recovery'].arrival_ps:.3f}") / 1000
    allowed = (len(stages) + 1) * Decimal("0.0000005")
    print(f"capture_4: summed stage delays {by_hand} ns, OpenSTA's arrival {arrival} ns, "
          f"apart by {abs(by_hand - arrival)} ns of {allowed} ns allowed")
    assert abs(by_hand - arrival) <= allowed


# Failing runs

@pytest.mark.parametrize("position", [0, 1])
def test_missing_library_fails(position, tmp_path):
    libraries = sta.tree_libraries_of("kit")
    absent = libraries[position] = tmp_path / Path(libraries[position]).name
    with pytest.raises(sta.PathError, match=re.escape(f"Liberty file {absent} is missing")) as error:
        sta.run_tree(libraries, sta.TREE_VERILOG, sta.TREE_SDC, tmp_path / "run")
    print(error.value)


def test_absent_buffers_fail_on_link(tmp_path):
    libraries = sta.tree_libraries_of("kit")[:1]
    print(f"linking the reset tree against {libraries[0]} alone")
    with pytest.raises(sta.PathError) as error:
        sta.run_tree(libraries, sta.TREE_VERILOG, sta.TREE_SDC, tmp_path)
    print(error.value)
    assert "link_design tree failed" in str(error.value)
    assert "module sky130_fd_sc_hdll__buf_2 not found for instance trunk" in str(error.value)
    assert "module sky130_fd_sc_hdll__buf_8 not found for instance branch_b" in str(error.value)
