"""Comparison with the kit's tables"""

import csv
import math
import re
from pathlib import Path

import pytest

from lirem import plan
from lirem.prove import compare

REPORT = Path("reports/kit_comparison.md")


def test_bins_hold_their_start_and_not_their_end():
    width = compare.BIN_PS
    assert compare.bins([0.0, width - 1e-9, width, -1e-9, -width]) == {-width: 2, 0.0: 2, width: 1}


def test_median_of_unequal_values_in_either_order():
    assert compare.median([3.0, -1.0, 2.0]) == 2.0 and compare.median([2.0, -1.0, 3.0]) == 2.0
    assert compare.median([4.0, 1.0, 3.0, 2.0]) == 2.5
    with pytest.raises(plan.PlanError):
        compare.median([])


def test_offsets_follow_only_with_one_sign_throughout():
    assert compare.follows([(-20.0, -80.0), (-5.0, -60.0)])
    assert not compare.follows([(-20.0, -80.0), (5.0, -60.0)])
    assert not compare.follows([(-20.0, -80.0), (0.0, -60.0)])
    assert not compare.follows([])


def test_one_bin_count_by_hand_from_the_csv():
    if not REPORT.exists():
        pytest.fail(f"{REPORT} is missing: make publish writes it")
    with open(compare.CSV) as stream:
        rows = list(csv.DictReader(stream))
    kit_name, name, chosen = "hd", "recovery", "passfail"
    offsets = [float(row["offset_ps"]) for row in rows if (row["kit"], row["arc"], row["criterion"]) == (kit_name, name, chosen)]
    start = math.floor(min(offsets) / compare.BIN_PS) * compare.BIN_PS
    by_hand = sum(1 for offset in offsets if start <= offset < start + compare.BIN_PS)
    section = REPORT.read_text().split(f"## {kit_name}\n", 1)[1]
    line = next(line for line in section.splitlines() if line.startswith(f"| {name} | {chosen} |"))
    written = dict((float(found[0]), int(found[1])) for found in re.findall(r"([-+]\d+(?:\.\d+)?): (\d+)", line.split("|")[6]))
    print(f"{kit_name} {name} {chosen}: {len(offsets)} offsets, {by_hand} in [{start:g}, {start + compare.BIN_PS:g}) ps; report {line}")
    assert by_hand >= 1 and written[start] == by_hand
    assert sum(written.values()) == len(offsets)


def test_the_window_and_the_move_of_one_cell_by_hand():
    """hd dfrtp_1 under pass-fail at the kit's first grid point: the window is the written recovery plus the written
    removal, and the move is the written value less the DC start's own fit, read apart from start_moves."""
    import json

    from lirem import kit
    from lirem.liberty.table import bilinear
    from lirem.measure import grid
    from lirem.prove import replay

    cell_name, chosen = "sky130_fd_sc_hd__dfrtp_1", plan.criterion("passfail")
    library = plan.committed_path("hd", "tt", chosen)
    if not plan.measured_path(library).exists():
        pytest.fail(f"{plan.measured_path(library)} is missing: make publish writes it")
    unit = kit.load_header(plan.header_path("hd", "tt")).time_unit / 1e-12
    tables = replay.library_tables(library, cell_name)
    measured = json.loads(plan.measured_path(library).read_text())[cell_name]["constraints"]
    written, dc = {}, {}
    for arc in plan.CONSTRAINT_ARCS:
        written[arc] = bilinear(*tables[("RESET_B", "CLK", f"{arc}_rising", "rise_constraint")], 0.01, 0.01) * unit
        part = measured[arc]["variants"]["dc"]
        row = next(row for row in part["rows"] if float(row["index_1"]) == 0.01 and float(row["index_2"]) == 0.01)
        dc[arc] = float(row["value"]) * unit
    moves, window = compare.start_moves("hd", "tt", cell_name, chosen)
    print(f"written {written}, DC start {dc}, window {written['recovery'] + written['removal']:.3f} ps")
    # the kit's first grid point comes first in start_moves; the DC fit passes through its measured points
    assert window[0] == pytest.approx(written["recovery"] + written["removal"], abs=1e-9)
    assert moves["recovery"][0] == pytest.approx(written["recovery"] - dc["recovery"], abs=1e-3)
    assert moves["removal"][0] == pytest.approx(written["removal"] - dc["removal"], abs=1e-3)
    # the conditioned start moves the reset flop's recovery by tens of ps and opens a window of as much
    assert moves["recovery"][0] > 20.0 and abs(moves["removal"][0]) < grid.AGREE_PS and window[0] > 20.0
