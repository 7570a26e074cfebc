"""The choices of the releasing-level width's proof: CI's check point and its binding state, read from a table's
record, and the records of the full replay"""

from types import SimpleNamespace

import pytest

from lirem.prove import releasing


def table(states):
    return SimpleNamespace(label="hd tt passfail nocell", states=lambda: states)


def state(variant, clock, placements):
    return {"variant": variant, "clock_ns": clock, "kit_axis": [0.01, 0.5, 1.5], "axis": [p[0] for p in placements],
            "placements": placements}


def test_the_check_point_is_the_greatest_transition_of_the_last_interval_that_every_state_searched_and_its_widest_state():
    # 1.3 ns was searched by one state only, so the check takes 1.12 ns, which both searched
    narrow = state("dc", 0.01, [[0.01, -90.0, 160.0, "knee"], [0.866, -60.0, 200.0, "search"], [1.5, -50.0, 300.0, "knee"],
                                [1.12, -55.0, 230.0, "search"]])
    wide = state("conditioned", 0.01, [[0.01, -70.0, 165.0, "knee"], [0.866, -40.0, 210.0, "knee"],
                                       [1.12, -45.0, 240.0, "knee"], [1.3, -40.0, 270.0, "knee"], [1.5, -30.0, 310.0, "knee"]])
    for order in ({"a dc": narrow, "b conditioned": wide}, {"a conditioned": wide, "b dc": narrow}):
        y, name, placement, width = releasing.check_point(table(order))
        assert y == 1.12
        assert order[name] is wide
        assert placement == (-45.0, 240.0) and width == 195.0


def test_a_record_with_no_transition_inside_the_last_interval_fails():
    bare = state("dc", 0.01, [[0.01, -90.0, 160.0, "knee"], [0.5, -60.0, 200.0, "knee"], [1.5, -50.0, 300.0, "knee"]])
    with pytest.raises(releasing.ReleasingProofError, match="inside the last interval"):
        releasing.check_point(table({"dc": bare}))


def test_a_reading_outside_the_written_index_fails():
    found = SimpleNamespace(label="hd tt passfail nocell", index=[0.01, 0.5, 1.5], values=[70.0, 100.0, 160.0])
    assert releasing.Table.reading(found, 1.0) == pytest.approx(130.0)
    with pytest.raises(releasing.ReleasingProofError, match="outside the written index"):
        releasing.Table.reading(found, 1.6)
