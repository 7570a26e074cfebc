"""The releasing-level width in the written library: the largest of its states at every transition, each state's
placements kept in the record, a missing axis point failing, and a cell with no measurement left out by name"""

import pytest

from lirem import plan
from lirem.liberty import writer
from lirem.measure import releasing

AXIS = releasing.halved([0.01, 0.5, 1.5])
PASSFAIL = plan.criterion("passfail")


def measurement(widths, drop=None):
    """A releasing measurement of two states, {state: function of the transition}, under pass-fail."""
    rows, states = [], []
    for name, (variant, clock, width) in widths.items():
        for y in AXIS:
            if (name, y) == drop:
                continue
            rows.append({"state": name, "pin": "RESET_B", "high": "1", "criterion": "passfail", "index_1": f"{y:.9g}",
                         "width_ps": repr(width(y)), "lead_ps": repr(-80.0), "lag_ps": repr(width(y) + 80.0),
                         "method": "knee", "independent_ps": "-80", "reference_ps": "-1", "round": "round0", "grid": "1"})
        states.append({"state": name, "variant": variant, "clock_ns": clock, "kit_axis": [0.01, 0.5, 1.5], "axis": AXIS,
                       "status": "agrees", "rounds": [{"axis": AXIS, "checks": 4, "missing": 0}]})
    return {"releasing": {"rows": rows, "summary": {"tables": [{"pin": "RESET_B", "high": True, "states": states}]}}}


WIDTHS = {"RESET_B high clock 0.01": ("dc", 0.01, lambda y: 70.0 + 60.0 * y),
          "RESET_B high clock 0.01 conditioned": ("conditioned", 0.01, lambda y: 94.0 + 40.0 * y)}


def test_the_written_width_is_the_largest_state_at_every_transition_and_keeps_the_placements():
    role = plan.role(plan.read_json(plan.kit_cell_path("hd", "tt", "sky130_fd_sc_hd__dfrtp_1")))
    table, record = writer.releasing_table("hd", "tt", measurement(WIDTHS), PASSFAIL, role)
    index, values = table
    unit = 1e-9 / 1e-12
    assert index[0] == 0.01 and index[-1] == 1.5
    # the conditioned state binds at small transitions and the DC state at 1.5 ns: 94 + 60 against 70 + 90
    assert values[0] * unit == pytest.approx(94.0 + 0.4, abs=1e-6)
    assert values[-1] * unit == pytest.approx(70.0 + 90.0, abs=1e-6)
    state = record["states"]["RESET_B high clock 0.01 conditioned"]
    assert state["variant"] == "conditioned" and state["clock_ns"] == 0.01
    assert state["placements"][0] == [0.01, -80.0, 94.4 + 80.0, "knee"]
    # the same states in the other order give the same table
    swapped = dict(reversed(list(WIDTHS.items())))
    assert writer.releasing_table("hd", "tt", measurement(swapped), PASSFAIL, role)[0] == table


def test_a_state_without_a_width_at_a_point_of_its_axis_fails():
    role = plan.role(plan.read_json(plan.kit_cell_path("hd", "tt", "sky130_fd_sc_hd__dfrtp_1")))
    with pytest.raises(plan.PlanError, match="no passfail releasing-level width at"):
        writer.releasing_table("hd", "tt", measurement(WIDTHS, drop=("RESET_B high clock 0.01", 0.5)), PASSFAIL, role)


def test_a_cell_with_no_measurement_is_left_out_and_says_so():
    role = plan.role(plan.read_json(plan.kit_cell_path("hd", "tt", "sky130_fd_sc_hd__dfrtp_1")))
    table, record = writer.releasing_table("hd", "tt", {}, PASSFAIL, role)
    assert table is None and record["left_out"].startswith("not measured yet")


def judged(data, passes, fingerprint=None):
    key = writer.pulse_key("RESET_B", True)
    return {key: {"fingerprint": fingerprint or writer.fingerprint(data["releasing"]), "pass": passes,
                  "points": [{"point": [0.7], "error_ps": -0.4}, {"point": [1.2], "error_ps": 2.1}]}}


def test_a_table_that_its_own_replay_missed_is_left_out_and_one_replayed_from_another_measurement_is_kept():
    role = plan.role(plan.read_json(plan.kit_cell_path("hd", "tt", "sky130_fd_sc_hd__dfrtp_1")))
    data = measurement(WIDTHS)
    table, record = writer.releasing_table("hd", "tt", data, PASSFAIL, role, judged(data, False))
    print(record["left_out"])
    assert table is None and record["left_out"] == "the replay misses by 2.1 ps at 1.2 ns"
    for replayed in (judged(data, True), judged(data, False, fingerprint="0" * 16)):
        table, record = writer.releasing_table("hd", "tt", data, PASSFAIL, role, replayed)
        assert table is not None and "left_out" not in record
