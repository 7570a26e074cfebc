"""The scan flop: constraints measured with SCE low and high, and the larger of the two written and replayed"""

import numpy as np
import pytest

from lirem import plan
from lirem.liberty import writer
from lirem.liberty.table import bilinear
from lirem.measure import grid
from lirem.prove import replay

SCAN = plan.Role("CLK", "rise", "RESET_B", "clear", "ff", {"D": 1, "SCD": 1, "SCE": 0})
PLAIN = plan.Role("CLK", "rise", "RESET_B", "clear", "ff", {"D": 1})
PRESET = plan.Role("CLK", "rise", "SET_B", "preset", "ff", {"D": 0, "SCD": 0, "SCE": 0})

XS = [0.01, 0.1, 0.5, 1.5]
YS = [0.01, 0.2, 0.6, 1.5]


def test_each_sce_level_selects_its_input_holding_the_stored_value_and_the_other_the_opposite():
    assert plan.variants(SCAN) == ["sce0-dc", "sce0-conditioned", "sce1-dc", "sce1-conditioned"]
    assert plan.variants(PLAIN) == ["dc", "conditioned"]
    assert plan.constraint_data(SCAN, "sce0-dc") == {"SCE": 0, "D": 1, "SCD": 0}
    assert plan.constraint_data(SCAN, "sce1-conditioned") == {"SCE": 1, "SCD": 1, "D": 0}
    assert plan.constraint_data(PRESET, "sce1-dc") == {"SCE": 1, "SCD": 0, "D": 1}
    assert plan.constraint_data(PLAIN, "conditioned") == plan.constraint_data(PLAIN, None) == {"D": 1}
    assert [plan.start_of(variant) for variant in plan.variants(SCAN)] == ["dc", "conditioned"] * 2


@pytest.mark.parametrize("role, variant", [(SCAN, None), (SCAN, "dc"), (PLAIN, "sce0-dc"), (SCAN, "sce2-dc"), (SCAN, "sce0"),
                                           (PLAIN, "warm"), (SCAN, "sce0-dc-conditioned")])
def test_a_scan_flop_without_its_level_or_a_level_where_none_applies_fails(role, variant):
    with pytest.raises(plan.PlanError):
        plan.constraint_data(role, variant)
        plan.start_of(variant)


def planar(base, along_x, along_y):
    """Values in ps whose four corners all differ."""
    return [[base + along_x * i + along_y * j + 0.5 * i * j for j in range(len(YS))] for i in range(len(XS))]


# SCE = 0 is larger at small clock slews and SCE = 1 at large ones, so each wins somewhere
LOW = planar(100.0, 2.0, 5.0)
HIGH = planar(96.0, 6.0, 5.0)


def surfaces():
    return [grid.Surface(XS, YS, table, grid.OFFSET_NS) for table in (LOW, HIGH)]


def test_largest_takes_the_larger_fit_in_either_order():
    low, high = surfaces()
    for order in ([low, high], [high, low]):
        largest = grid.Largest(order)
        assert largest(0.01, 0.01) == pytest.approx(100.0)      # SCE = 0: 100 against 96
        assert largest(1.5, 1.5) == pytest.approx(96 + 18 + 15 + 4.5)   # SCE = 1: 133.5 against 121.5
        assert largest(0.3, 0.9) == pytest.approx(max(low(0.3, 0.9), high(0.3, 0.9)))
    with pytest.raises(grid.GridError):
        grid.Largest([])


def measured(table, status="agrees", miss=0.2):
    rows = [{"index_1": str(x), "index_2": str(y), "value": str(table[i][j] / 1000.0), "grid": "1"}
            for i, x in enumerate(XS) for j, y in enumerate(YS)]
    summary = {"status": status, "axes": [XS, YS], "kit_axes": [[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]],
               "worst_miss_ps": miss, "rounds": [{}]}
    return {"rows": rows, "summary": summary}


@pytest.mark.parametrize("order", [("sce0", "sce1"), ("sce1", "sce0")])
def test_the_written_table_is_the_larger_of_the_two_levels_in_either_order(order):
    tables = dict(zip(order, (LOW, HIGH)))
    data = {"variants": {variant: measured(tables[variant]) for variant in order}}
    table, record = writer.constraint_model(data, 1e-9)
    assert table is not None and set(record["variants"]) == set(order)
    xs, ys, values = table
    for x, y in ((0.01, 0.01), (1.5, 1.5), (0.03, 1.2), (1.0, 0.02)):
        expected = max(surface(x, y) for surface in surfaces())
        assert bilinear(xs, ys, values, x, y) * 1000.0 == pytest.approx(expected, abs=grid.AGREE_PS)


def test_a_level_that_misses_leaves_the_arc_out_and_names_the_level():
    data = {"variants": {"sce0": measured(LOW), "sce1": measured(HIGH, "misses", 1.7)}}
    table, record = writer.constraint_model(data, 1e-9)
    assert table is None and "1.7 ps" in record["left_out"] and "sce1" in record["left_out"]


def test_the_direct_value_is_the_larger_level_at_each_point_in_either_order():
    first, second = [10.0, -4.0, 3.0], [9.0, -2.0, 3.5]
    assert replay.largest({"sce0": first, "sce1": second}) == [10.0, -2.0, 3.5]
    assert replay.largest({"sce1": second, "sce0": first}) == [10.0, -2.0, 3.5]
    assert replay.largest({None: first}) == first
    for broken in ({}, {"sce0": first, "sce1": second[:2]}):
        with pytest.raises(replay.ReplayError):
            replay.largest(broken)


def test_the_written_grid_holds_the_kink_where_the_levels_cross():
    table, record = writer.constraint_model({"variants": {"sce0": measured(LOW), "sce1": measured(HIGH)}}, 1e-9)
    xs, ys, values = table
    largest = grid.Largest(surfaces())
    fine_x, fine_y = np.geomspace(0.01, 1.5, 41), np.geomspace(0.01, 1.5, 41)
    worst = max(abs(bilinear(xs, ys, values, x, y) * 1000.0 - largest(x, y)) for x in fine_x for y in fine_y)
    assert worst <= grid.AGREE_PS and record["written_error_ps"] <= grid.AGREE_PS
