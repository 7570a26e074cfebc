"""Table lookup as OpenSTA reads a two-axis Liberty table"""

import bisect


class TableError(Exception):
    pass


def bracket(index, value):
    """(k, fraction) with index[k] <= value <= index[k + 1]; a value outside the index fails."""
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise TableError(f"an index must hold two or more increasing values: {index}")
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    k = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return k, (value - index[k]) / (index[k + 1] - index[k])


def bilinear(index_1, index_2, values, first, second):
    """values[i][j] at (first, second), linear in each axis between the four neighbours."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError("values do not match the index sizes")
    i, u = bracket(index_1, first)
    j, v = bracket(index_2, second)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
