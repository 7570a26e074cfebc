"""Bilinear table lookup"""

import pytest

from lirem.liberty import table

# A plane plus a twist, so that every corner differs and bilinear reading is exact: 2 + 3x + 5y + 7xy
INDEX_1 = [0.01, 0.5, 1.5]
INDEX_2 = [0.0005, 0.02, 0.175]


def surface(x, y):
    return 2 + 3 * x + 5 * y + 7 * x * y


VALUES = [[surface(x, y) for y in INDEX_2] for x in INDEX_1]


def test_corners_all_differ():
    corners = [VALUES[i][j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4


@pytest.mark.parametrize("x, y", [(0.2, 0.01), (1.2, 0.1), (1.49, 0.17), (0.01, 0.1), (1.0, 0.0005), (1.5, 0.175)])
def test_off_grid_and_last_interval(x, y):
    found = table.bilinear(INDEX_1, INDEX_2, VALUES, x, y)
    print(f"({x}, {y}): {found:.9f} against {surface(x, y):.9f}")
    assert found == pytest.approx(surface(x, y), rel=1e-12)


def test_hand_reading_in_the_last_interval():
    # (1.0, 0.1): u = 0.5 between 0.5 and 1.5, v = 0.08/0.155 between 0.02 and 0.175
    v = (0.1 - 0.02) / (0.175 - 0.02)
    low = VALUES[1][1] + v * (VALUES[1][2] - VALUES[1][1])
    high = VALUES[2][1] + v * (VALUES[2][2] - VALUES[2][1])
    assert table.bilinear(INDEX_1, INDEX_2, VALUES, 1.0, 0.1) == pytest.approx(0.5 * (low + high), rel=1e-12)


@pytest.mark.parametrize("x, y", [(0.0099, 0.01), (1.5001, 0.01), (0.2, 0.00049), (0.2, 0.1751)])
def test_point_just_outside_fails(x, y):
    with pytest.raises(table.TableError, match="outside"):
        table.bilinear(INDEX_1, INDEX_2, VALUES, x, y)


def test_garbled_tables_fail():
    with pytest.raises(table.TableError):
        table.bilinear([0.01, 0.01, 1.5], INDEX_2, VALUES, 0.2, 0.01)
    with pytest.raises(table.TableError):
        table.bilinear(INDEX_1, INDEX_2, VALUES[:2], 0.2, 0.01)
    with pytest.raises(table.TableError):
        table.bilinear([0.01], [0.1], [[1.0]], 0.01, 0.1)
