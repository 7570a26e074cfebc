"""Synchroniser slack in OpenSTA"""

import bisect
import re
import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from lirem import kit
from lirem.paths import sta

CASES = Path(__file__).parent / "cases" / "paths"
FIXTURES = Path(__file__).parent / "fixtures" / "paths"
CAPTURED = FIXTURES / "hd_passfail_sta.rpt"

# Figures of the captured report in ps: slack, arrival, required, constraint
CAPTURED_FIGURES = {"recovery": (3943.396, 206.296, 4149.692, 149.691), "removal": (4.542, 206.296, 201.753, 201.753)}

# Three figures rounded to the printed 1e-6 ns can be 1.5 units apart
PRINTED_PS = 0.001
ROUNDING_PS = 1.5 * PRINTED_PS

PERIOD_PS = 4000.0
CLOCK_TRANSITION_NS = 0.1
RAISE_NS = "0.020"


def consistent(checks):
    recovery, removal = checks["recovery"], checks["removal"]
    assert abs(recovery.required_ps - recovery.arrival_ps - recovery.slack_ps) <= ROUNDING_PS
    assert abs(removal.arrival_ps - removal.required_ps - removal.slack_ps) <= ROUNDING_PS


def show(label, checks):
    for name, check in checks.items():
        print(f"{label} {name}: slack {check.slack_ps:.3f} ps, arrival {check.arrival_ps:.3f} ps, "
              f"required {check.required_ps:.3f} ps, library {name} time {check.constraint_ps:.3f} ps")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The checks of each (kit, library set), each run once in a folder of its own."""
    found = {}

    def checks_of(kit_name, which):
        if (kit_name, which) not in found:
            folder = tmp_path_factory.mktemp(f"sta_{kit_name}_{which}")
            print(f"running sta on the {kit_name} synchroniser with the {which} library in {folder}")
            found[kit_name, which] = sta.run(sta.libraries_of(kit_name, which), sta.verilog_of(kit_name), sta.SDC, folder)
        return found[kit_name, which]
    return checks_of


# Parse reports

def test_captured_report():
    """The report that sta printed for hd with Lirem's passfail library (see fixtures/paths/README.md)."""
    checks = sta.parse(CAPTURED.read_text())
    show("captured", checks)
    assert set(checks) == {"recovery", "removal"}
    for name, figures in CAPTURED_FIGURES.items():
        check = checks[name]
        assert (check.slack_ps, check.arrival_ps, check.required_ps, check.constraint_ps) == pytest.approx(figures, abs=1e-9)
    consistent(checks)


def test_missing_removal_fails():
    with pytest.raises(sta.PathError, match="no removal check") as error:
        sta.parse((CASES / "removal_deleted.rpt").read_text())
    print(error.value)


def test_second_recovery_fails():
    text = (CASES / "removal_deleted.rpt").read_text()
    with pytest.raises(sta.PathError, match="a second recovery check") as error:
        sta.parse(text + text)
    print(error.value)


def test_garbled_report_fails():
    with pytest.raises(sta.PathError, match="not understood") as error:
        sta.parse((CASES / "garbled.rpt").read_text())
    print(error.value)


# One fault each, made in the captured report
FAULTS = {
    "stray_line": ("               0.206296   data arrival time\n",
                   "               0.206296   data arrival time\n   timing of the next check\n", "not understood"),
    "number_as_text": ("   0.201753    0.201753   library removal time", "   0.201753    n.a.   library removal time",
                       "not understood"),
    "other_endpoint": ("Endpoint: capture (removal", "Endpoint: second (removal", "not from second to capture/RESET_B"),
    "swapped_type": ("Endpoint: capture (recovery", "Endpoint: capture (removal", "holds a removal check, not recovery"),
    "other_pin": ("^ capture/RESET_B (sky130", "^ capture/D (sky130", "data path through"),
    "no_paths": ("Startpoint: second", "No paths found.\nStartpoint: second", "found no path"),
    "wrong_slack": ("3.943396   slack (MET)", "3.943398   slack (MET)", "to the printed digits"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_single_fault_fails(name):
    old, new, message = FAULTS[name]
    text = CAPTURED.read_text()
    assert old in text
    with pytest.raises(sta.PathError, match=message) as error:
        sta.parse(text.replace(old, new, 1))
    print(f"{name}: {error.value}")


# Libraries

def test_libraries_of():
    for kit_name in kit.KITS:
        for which in ("kit", "passfail", "pushout10"):
            paths = sta.libraries_of(kit_name, which)
            print(f"{kit_name} {which}: {', '.join(str(path) for path in paths)}")
            assert paths and all(Path(path).is_file() for path in paths)
    with pytest.raises(sta.PathError, match="unknown kit 'nokit'"):
        sta.libraries_of("nokit", "kit")
    with pytest.raises(sta.PathError, match="unknown library set"):
        sta.libraries_of("hd", "pushout20")


# Live runs

@pytest.mark.parametrize("kit_name", kit.KITS)
def test_live_runs(kit_name, runs):
    for which in ("passfail", "pushout10", "kit"):
        checks = runs(kit_name, which)
        show(f"{kit_name} {which}", checks)
        consistent(checks)

        # Check the capture edges: the next one for recovery, the launching one for removal
        assert checks["recovery"].arrival_ps == checks["removal"].arrival_ps
        assert abs(checks["recovery"].required_ps - PERIOD_PS - checks["recovery"].constraint_ps) <= ROUNDING_PS
        assert abs(checks["removal"].required_ps - checks["removal"].constraint_ps) <= ROUNDING_PS


# Hand check of the arrival

def bracket(index, value):
    assert index[0] <= value <= index[-1], f"{value} lies outside {index[0]} to {index[-1]}"
    k = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
    return k, (value - index[k]) / (index[k + 1] - index[k])


def bilinear(index_1, index_2, values, first, second):
    i, u = bracket(index_1, first)
    j, v = bracket(index_2, second)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


@pytest.mark.parametrize("kit_name", kit.KITS)
def test_arrival_by_hand(kit_name, runs):
    """The liberty-parser package reads the table (through lirem.kit), because lirem/liberty/ holds no reader."""
    library = sta.libraries_of(kit_name, "passfail")[0]
    name = f"{kit.LIBRARY[kit_name]}__dfrtp_1"
    text = kit.read_text(library)
    cell = kit.parse("library (slice) {\n" + kit.cell_text(text, name) + "\n}\n", name).get_group("cell", name)
    templates = kit.read_header(library)["templates"]
    sdc = sta.SDC.read_text()
    assert f"set_clock_transition {CLOCK_TRANSITION_NS} [get_clocks clk]" in sdc

    # Take the load as RESET_B's rise capacitance, which OpenSTA uses for the rising Q
    reset = cell.get_group("pin", "RESET_B")
    load = float(reset["rise_capacitance"])

    # Find the CLK to Q rise table
    tables = [timing.get_groups("cell_rise")[0] for timing in cell.get_group("pin", "Q").get_groups("timing")
              if kit.unquote(timing["related_pin"]) == "CLK" and kit.unquote(timing["timing_type"]) == "rising_edge"]
    assert len(tables) == 1
    table = tables[0]
    template = templates[kit.unquote(table.args[0])]
    index_1, index_2 = kit.floats(table["index_1"][0]), kit.floats(table["index_2"][0])
    values = [kit.floats(row) for row in table["values"]]

    # Order the axes as the template names them
    axes = {template["variable_1"]: index_1, template["variable_2"]: index_2}
    assert set(axes) == {"input_net_transition", "total_output_net_capacitance"}
    if template["variable_1"] == "input_net_transition":
        by_hand = bilinear(index_1, index_2, values, CLOCK_TRANSITION_NS, load)
    else:
        by_hand = bilinear(index_1, index_2, values, load, CLOCK_TRANSITION_NS)
    arrival = runs(kit_name, "passfail")["recovery"].arrival_ps
    print(f"{kit_name}: CLK to Q rise at {CLOCK_TRANSITION_NS} ns and {load} pF by hand {by_hand * 1e3:.4f} ps, "
          f"OpenSTA's arrival at capture/RESET_B {arrival:.3f} ps")
    assert abs(by_hand * 1e3 - arrival) <= 0.5


# Raised recovery

TIMING = re.compile(r"\btiming\s*\(\s*\)\s*\{")
RECOVERY_RISING = re.compile(r'\btiming_type\s*:\s*"?recovery_rising"?\s*;')
RISE_CONSTRAINT = re.compile(r'\brise_constraint\s*\(\s*"?\w*"?\s*\)\s*\{')
VALUES = re.compile(r"\bvalues\s*\((.*?)\)\s*;", re.S)
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def raise_recovery(text, cell, step=RAISE_NS):
    """text with each value of cell's recovery_rising rise_constraint raised by step (ns); no such table fails."""
    starts = [found.start() for found in kit.CELL_START.finditer(text) if found[1] == cell]
    if len(starts) != 1:
        raise ValueError(f"cell {cell} found {len(starts)} times")
    cell_start = starts[0]
    cell_text = kit.group_text(text, cell_start)
    groups = [(found.start(), kit.group_text(cell_text, found.start())) for found in TIMING.finditer(cell_text)]
    chosen = [(start, group) for start, group in groups if RECOVERY_RISING.search(group)]
    if len(chosen) != 1:
        raise ValueError(f"{cell}: {len(chosen)} recovery_rising timing groups, not one")
    timing_start, timing = chosen[0]
    constraints = list(RISE_CONSTRAINT.finditer(timing))
    if len(constraints) != 1:
        raise ValueError(f"{cell}: {len(constraints)} rise_constraint tables under recovery_rising, not one")
    constraint_start = constraints[0].start()
    values = VALUES.search(kit.group_text(timing, constraint_start))
    if values is None:
        raise ValueError(f"{cell}: the recovery_rising rise_constraint has no values")
    raised = NUMBER.sub(lambda found: str(Decimal(found[0]) + Decimal(step)), values[1])
    start = cell_start + timing_start + constraint_start + values.start(1)
    end = cell_start + timing_start + constraint_start + values.end(1)
    return text[:start] + raised + text[end:], (start, end)


def test_raise_changes_exactly_that_table():
    library = sta.libraries_of("hd", "passfail")[0]
    name = "sky130_fd_sc_hd__dfrtp_1"
    original = kit.read_text(library)
    raised, (start, end) = raise_recovery(original, name)

    # Check that only the lines of the one values group differ
    before, after = original.splitlines(), raised.splitlines()
    assert len(before) == len(after)
    changed = [number for number, (old, new) in enumerate(zip(before, after)) if old != new]
    first, last = original.count("\n", 0, start), original.count("\n", 0, end)
    print(f"changed lines {changed[0] + 1} to {changed[-1] + 1}, the values run over lines {first + 1} to {last + 1}")
    assert changed == list(range(first, last + 1))

    # Check every arc of the cell
    old_arcs, new_arcs = kit.read_cell(original, name)["arcs"], kit.read_cell(raised, name)["arcs"]
    assert len(old_arcs) == len(new_arcs)
    edited = 0
    for old, new in zip(old_arcs, new_arcs):
        if old["timing_type"] != "recovery_rising":
            assert old == new
            continue
        edited += 1
        old_table, new_table = old["tables"]["rise_constraint"], new["tables"]["rise_constraint"]
        assert (old_table["index_1"], old_table["index_2"]) == (new_table["index_1"], new_table["index_2"])
        for old_row, new_row in zip(old_table["values"], new_table["values"], strict=True):
            assert [b - a for a, b in zip(old_row, new_row, strict=True)] == pytest.approx([0.020] * len(old_row), abs=1e-12)
        assert set(old["tables"]) == set(new["tables"]) == {"rise_constraint"}
    assert edited == 1


def test_raise_without_table_fails():
    text = (CASES / "one_cell.lib").read_text()
    with pytest.raises(ValueError, match="0 recovery_rising") as error:
        raise_recovery(text, "case_inverter")
    print(error.value)
    with pytest.raises(ValueError, match="found 0 times"):
        raise_recovery(text, "sky130_fd_sc_hd__dfrtp_1")


def test_raised_recovery_moves_slack(runs, tmp_path):
    library = sta.libraries_of("hd", "passfail")[0]
    raised, _ = raise_recovery(kit.read_text(library), "sky130_fd_sc_hd__dfrtp_1")
    copy = tmp_path / library.name
    copy.write_text(raised)
    print(f"running sta with hd dfrtp_1's recovery raised by {RAISE_NS} ns in {copy}")
    checks = sta.run([copy], sta.verilog_of("hd"), sta.SDC, tmp_path / "run")
    base = runs("hd", "passfail")
    show("raised", checks)
    moved = checks["recovery"].slack_ps - base["recovery"].slack_ps
    print(f"recovery slack moved by {moved:.3f} ps, removal slack by {checks['removal'].slack_ps - base['removal'].slack_ps:.3f} ps")
    assert abs(moved + 20.0) <= 0.01
    assert checks["removal"] == base["removal"]


# Failing runs

def test_missing_library_fails(tmp_path):
    absent = tmp_path / "absent_library.lib"
    libraries = sta.libraries_of("hd", "passfail") + [absent]
    with pytest.raises(sta.PathError, match="absent_library.lib is missing") as error:
        sta.run(libraries, sta.verilog_of("hd"), sta.SDC, tmp_path / "run")
    print(error.value)


@pytest.mark.parametrize("libraries", ["one_cell", "other_kit"])
def test_absent_cell_fails_on_link(libraries, tmp_path):
    chosen = [CASES / "one_cell.lib"] if libraries == "one_cell" else sta.libraries_of("hdll", "kit")
    print(f"linking the hd synchroniser against {', '.join(str(path) for path in chosen)}")
    with pytest.raises(sta.PathError) as error:
        sta.run(chosen, sta.verilog_of("hd"), sta.SDC, tmp_path)
    print(error.value)
    assert "link_design synchroniser failed" in str(error.value)
    assert "module sky130_fd_sc_hd__dfrtp_1 not found" in str(error.value)


def test_warning_fails(tmp_path):
    libraries = sta.libraries_of("hd", "passfail") + [CASES / "absent_pin.lib"]
    with pytest.raises(sta.PathError, match="sta reported problems") as error:
        sta.run(libraries, sta.verilog_of("hd"), sta.SDC, tmp_path)
    print(error.value)
    assert "port B not found" in str(error.value)


def test_sta_off_path_fails(tmp_path, monkeypatch):
    assert shutil.which("sta") is not None
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.PathError, match="not on PATH") as error:
        sta.run(sta.libraries_of("hd", "passfail"), sta.verilog_of("hd"), sta.SDC, tmp_path / "run")
    print(error.value)
