"""The choices of the releasing-level width's proof: CI's check point and its binding state, read from a table's
record, and the records of the full replay"""

import json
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


# The 2 ps bound, just inside and just past it

class Session:
    """Stores where the release pulse (lead + lag) is at least 100 ps wide, whatever the ramps."""

    least = 100.0

    def __init__(self, *arguments):
        self.runs = []

    def simulate(self, ramps, lead, lag):
        self.runs.append((lead, lag))
        return lead + lag >= self.least

    def close(self):
        pass

    def kill(self):
        pass


def checked_table(library_ps):
    placement = [[1.12, -40.0, 140.0, "knee"]]
    states = {"dc": state("dc", 0.01, [[0.01, -60.0, 150.0, "knee"]] + placement + [[1.5, -30.0, 150.0, "knee"]])}
    return SimpleNamespace(kit="hd", corner="tt", cell_name="nocell", label="hd tt passfail nocell", states=lambda: states,
                           role=SimpleNamespace(async_pin="RESET_B"), chosen=SimpleNamespace(kind="passfail"),
                           reading=lambda y: library_ps)


@pytest.mark.parametrize("library_ps, verdict", [(101.9, "holds"), (102.1, "miss"), (98.1, "holds"), (97.9, "miss")])
def test_ci_check_holds_a_width_within_2_ps_of_the_least_and_misses_one_just_past(monkeypatch, tmp_path, library_ps,
                                                                                    verdict):
    monkeypatch.setattr(releasing, "Cell", lambda *names: SimpleNamespace(text="* no cell\n", bench=None))
    monkeypatch.setattr(releasing.releasing, "Session", Session)
    monkeypatch.setattr(releasing, "judge_of", lambda chosen, reference: lambda stored: stored)
    monkeypatch.setattr(releasing.releasing, "State", lambda *fields: None)
    fake = SimpleNamespace(point_ramps=lambda clock, y: (clock, y))
    monkeypatch.setattr(Session, "bench", fake, raising=False)
    (row,) = releasing.check_cell([checked_table(library_ps)], tmp_path, say=print)
    assert (row["wider_stores"], row["narrower_stores"]) == (library_ps + 2.0 >= 100.0, library_ps - 2.0 >= 100.0)
    assert row["verdict"] == verdict


@pytest.mark.parametrize("errors, passes", [((1.9, -1.9), True), ((-2.1, 0.5), False), ((0.5, 2.1), False)])
def test_the_full_replay_record_passes_a_table_within_2_ps_at_every_point(monkeypatch, tmp_path, errors, passes):
    monkeypatch.setattr(releasing.plan, "releasing_replayed_path", lambda library: tmp_path / "lib.releasing.json")
    monkeypatch.setattr(releasing.report, "git_commit", lambda: "0000000")
    table = SimpleNamespace(library=tmp_path / "lib.lib", cell_name="nocell", key="min_pulse_width:RESET_B:rise_constraint",
                            measured={"rows": [1.0]})
    entries = [{"table": table, "point": [y], "direct_ps": 100.0, "library_ps": 100.0 + error, "error_ps": error,
                "binding": "dc", "placement": [-40.0, 140.0], "states_ps": {"dc": 100.0}}
               for y, error in zip((0.7, 1.2), errors)]
    (path,) = releasing.write_records(entries)
    found = json.loads(path.read_text())["cells"]["nocell"]["tables"][table.key]
    print(found["worst_error_ps"], found["pass"])
    assert found["worst_error_ps"] == max(abs(error) for error in errors)
    assert found["pass"] is passes
