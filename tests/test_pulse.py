"""Pulse widths: the pulse's shape and time order, the states, the verdicts either side of each limit and the largest
of the states"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from lirem import decks, kit, plan, session
from lirem.liberty import axis, writer
from lirem.measure import pulse, search

CASES = Path(__file__).parent / "cases"
PORTS = "CLK D RESET_B VGND VNB VPB VPWR Q".split()

FLOP = plan.Role("CLK", "rise", "RESET_B", "clear", "ff", {"D": 1})
FALLING = plan.Role("CLK_N", "fall", "RESET_B", "clear", "ff", {"D": 1})
PRESET = plan.Role("CLK", "rise", "SET_B", "preset", "ff", {"D": 0})
LATCH = plan.Role("GATE", "fall", "RESET_B", "clear", "latch", {"D": 1})
SCAN = plan.Role("CLK", "rise", "RESET_B", "clear", "ff", {"D": 1, "SCD": 1, "SCE": 0})


# The pulse's shape

def crossings(start, first, second, width, a, b):
    """The times at which the pulse of shape() crosses its two thresholds, read off its own points."""
    p1, f1, p2, f2, p3 = pulse.shape(start, first, second, width, a, b)
    rising = start + a * first
    falling = p2 + (f2 - b) / f2 * (p3 - p2) if f2 < 1 else p2 + (1 - b) * second
    return (p1, f1, p2, f2, p3), rising, falling


def test_a_pulse_shorter_than_its_ramps_is_two_ramps_meeting_where_they_cross():
    # 2500 ps ramps (1.5 ns at 20-80%) and an 800 ps pulse: the second ramp starts before the first ends
    (p1, f1, p2, f2, p3), rising, falling = crossings(1000.0, 2500.0, 2500.0, 800.0, 0.5, 0.5)
    assert 1000.0 < p1 < p2 < p3
    assert falling - rising == pytest.approx(800.0, abs=1e-9)
    # the ramps meet at (W + T) / 2T of the swing, cut 0.01 ps either side
    assert f1 == pytest.approx(f2) and f1 == pytest.approx((800 + 2500) / 5000 - 0.01 / 2500)
    assert p3 == pytest.approx(1000.0 + 800.0 + 2500.0)


def test_a_wide_pulse_is_a_trapezoid_and_unequal_ramps_and_thresholds_keep_the_width():
    (p1, f1, p2, f2, p3), rising, falling = crossings(200.0, 100.0, 300.0, 500.0, 0.5, 0.5)
    assert (p1, f1, f2) == (300.0, 1.0, 1.0) and falling - rising == pytest.approx(500.0)
    (p1, f1, p2, f2, p3), rising, falling = crossings(200.0, 100.0, 300.0, 60.0, 0.4, 0.6)
    assert p1 < p2 and f1 < 1 and falling - rising == pytest.approx(60.0, abs=1e-9)


@pytest.mark.parametrize("width", [0.0, -5.0])
def test_a_pulse_that_does_not_reach_its_thresholds_fails(width):
    with pytest.raises(decks.DeckError, match="does not reach"):
        pulse.shape(1000.0, 2500.0, 2500.0, width, 0.5, 0.5)


@pytest.mark.parametrize("times", [[0.0, 10.0, 10.0], [0.0, 20.0, 10.0]])
def test_a_step_that_would_reverse_or_repeat_a_source_time_fails(times):
    with pytest.raises(decks.DeckError, match="must increase"):
        pulse.increasing(times, "test")


def test_ngspice_warning_about_a_source_fails_the_session(tmp_path):
    deck = "* reversed source\nv1 a 0 pwl(0 0 1n 1 0.5n 0)\nr1 a 0 1k\n.end\n"
    with pytest.raises(session.SessionError, match="PWL"):
        simulator = session.Simulator(deck, tmp_path)
        simulator.command(["tran 10p 2n", "echo lirem end 0"])


# States

def dc(found):
    return [state for state in found if state.start == "dc"]


def test_flop_states_store_each_value_at_each_clock_level():
    found = pulse.states(FLOP)
    assert set(found) == {("CLK", True), ("CLK", False), ("RESET_B", False)}
    assert [state.value for state in dc(found[("CLK", True)])] == [1, 0]
    assert [(state.value, state.clock, state.holds) for state in dc(found[("RESET_B", False)])] == [(0, 0, True), (0, 1, True)]
    assert [state.value for state in dc(pulse.states(PRESET)[("SET_B", False)])] == [1, 1]


def test_every_state_is_measured_from_both_starts():
    for role in (FLOP, FALLING, PRESET, LATCH, SCAN):
        for key, found in pulse.states(role).items():
            starts = [state.start for state in found]
            assert starts == ["dc"] * (len(found) // 2) + ["conditioned"] * (len(found) // 2)
            assert [state.twin("dc") for state in found[len(found) // 2:]] == dc(found)
            assert len({state.name for state in found}) == len(found), "state names must differ, since they key the results"


def test_latch_takes_its_open_pulse_and_an_open_latch_need_not_hold():
    found = pulse.states(LATCH)
    assert set(found) == {("GATE", True), ("RESET_B", False)}
    assert [(state.clock, state.holds) for state in dc(found[("RESET_B", False)])] == [(0, True), (1, False)]


def test_scan_flop_stores_through_d_and_through_scd():
    found = dc(pulse.states(SCAN)[("CLK", False)])
    assert [(state.select, state.value) for state in found] == [("D", 1), ("D", 0), ("SCD", 1), ("SCD", 0)]
    start, edges, _, _ = pulse.schedule(SCAN, found[2])
    assert start["SCE"] == 1 and start["SCD"] == 0 and start["D"] == 0 and edges[-1] == ("SCD", 1)


@pytest.mark.parametrize("role, high", [(FLOP, True), (FLOP, False), (FALLING, True), (LATCH, True)])
def test_the_conditioned_start_puts_a_cycle_of_the_stated_phases_after_the_release(role, high):
    state = pulse.states(role)[(role.clock, high)][-1]
    limits = dict(pulse.LIMITS, high_phase_ns=1000.0, idle_phase_ns=5.0)
    start, edges = pulse.timed(role, state, limits)
    idle, busy = pulse.clock_levels(role)
    plain, _ = pulse.timed(role, state.twin("dc"), limits)
    dc_start, dc_edges = pulse.timed(role, state.twin("dc"), limits)
    assert start == dc_start and edges[0] == dc_edges[0] and edges[3:] == dc_edges[1:]
    assert edges[1:3] == [(role.clock, busy, 1000000.0), (role.clock, idle, 5000.0)]
    # the cycle's first edge stores the old value, the DC sequence's storing edge follows it
    assert edges[3][:2] == (role.clock, busy)


def test_an_unknown_start_fails():
    state = pulse.states(FLOP)[("CLK", True)][0]
    with pytest.raises(plan.PlanError, match="unknown start"):
        pulse.timed(FLOP, pulse.State(state.pin, state.high, state.kind, state.value, start="warm"), pulse.LIMITS)


@pytest.mark.parametrize("role, high, second", [(FLOP, True, False), (FLOP, False, True), (FALLING, True, True),
                                               (FALLING, False, False), (LATCH, True, False)])
def test_the_delay_runs_from_the_capture_edge(role, high, second):
    state = pulse.states(role)[(role.clock, high)][0]
    start, edges, from_level, from_second = pulse.schedule(role, state)
    assert from_second == second and from_level == (0 if high else 1)
    assert start[role.async_pin] == 0 and edges[0] == (role.async_pin, 1)


# Verdicts, on their figures

HOLDS = pulse.State("CLK", True, "clock", 1)
OPEN = pulse.State("RESET_B", False, "async", 0, clock=1, holds=False)


def run(final=1.0, low=1.0, peak=1.0, delay=160.0):
    return pulse.Run(100.0, final, low, peak, delay)


@pytest.mark.parametrize("figures, expected", [({"final": 0.92}, True), ({"final": 0.88}, False),
                                               ({"low": 0.52}, True), ({"low": 0.48}, False),
                                               ({"delay": -1.0}, False)])
def test_a_held_pulse_ends_at_the_new_value_with_no_fall_back(figures, expected):
    assert pulse.passes(HOLDS, run(**figures)) is expected


@pytest.mark.parametrize("figures, expected", [({"peak": 0.92, "final": 0.0, "low": 0.0}, True),
                                               ({"peak": 0.88, "final": 0.0, "low": 0.0}, False)])
def test_an_open_latch_passes_when_q_comes_within_10_percent_of_the_forced_rail(figures, expected):
    assert pulse.passes(OPEN, run(**figures)) is expected


def test_pushout_holds_the_delay_to_the_fraction_of_its_reference():
    assert pulse.passes(HOLDS, run(delay=109.0), 0.10, 100.0) is True
    assert pulse.passes(HOLDS, run(delay=111.0), 0.10, 100.0) is False
    with pytest.raises(search.SearchError):
        pulse.passes(HOLDS, run(), 0.10, None)


# Verdicts through the deck, on a behavioural stand-in

@pytest.fixture
def stand_in(monkeypatch, kit_inputs, tmp_path):
    monkeypatch.setattr(kit, "MODELS", (CASES / "no_models.lib").resolve())
    header, cell = kit_inputs

    def judge(criterion=None, width=300.0, ratio=None, **shape):
        text = (CASES / "pulse_flop.spice").read_text()
        bench = pulse.Bench(header, dict(cell, name="pulse_flop"), "flop.spice", PORTS, HOLDS)
        ramps = bench.ramps(0.01)
        if ratio is not None:
            # stretch so that the run's delay is ratio times the reference's
            lead = bench.origin(ramps, width) - bench.start_ps
            shape["stretch"] = (ratio * (160.0 - lead) + lead) / 160.0
        for name, value in shape.items():
            text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
            assert count == 1, name
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        folder.mkdir()
        (folder / "flop.spice").write_text(text)
        bench = pulse.Bench(header, dict(cell, name="pulse_flop"), str(folder / "flop.spice"), PORTS, HOLDS)
        simulator = bench.start(folder / "session")
        found = bench.run(simulator, 0.01, width)
        reference = bench.reference(simulator, 0.01) if criterion else None
        simulator.close()
        print(f"{shape} {criterion}: {found}, reference {reference}")
        if criterion is None:
            return pulse.passes(HOLDS, found)
        return pulse.passes(HOLDS, found, criterion, reference)

    return judge


def test_stand_in_end_level_either_side_of_its_limit(stand_in):
    assert stand_in(final=0.92) is True
    assert stand_in(final=0.88) is False


def test_stand_in_fall_back_either_side_of_half(stand_in):
    assert stand_in(dip=0.52) is True
    assert stand_in(dip=0.48) is False


def test_stand_in_pushout_either_side_of_its_fraction(stand_in):
    assert stand_in(0.10, ratio=1.09) is True
    assert stand_in(0.10, ratio=1.11) is False


# The largest of the states

def curves(first, second, order):
    axis = [0.01, 0.1, 0.5, 1.5]
    found = {"one": ("one", axis, first, "agrees", [0.01, 0.5, 1.5], [{}]),
             "two": ("two", axis, second, "agrees", [0.01, 0.5, 1.5], [{}])}
    return [found[name] for name in order]


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_the_written_width_is_the_largest_state_at_every_transition_in_either_order(order):
    # one is wider at slow transitions, two at fast ones
    table, record = writer.pulse_model(curves([100.0, 120.0, 200.0, 400.0], [130.0, 140.0, 190.0, 380.0], order), 1e-9)
    index, values = table
    widths = {x: value * 1000.0 for x, value in zip(index, values)}
    assert widths[0.01] == pytest.approx(130.0) and widths[1.5] == pytest.approx(400.0) and widths[0.5] == pytest.approx(200.0)
    assert record["written_error_ps"] <= 0.6 and set(record["states"]) == {"one", "two"}


AXIS = [0.01, 0.1, 0.5, 1.5]


def missing_state(name, values, miss, shift=0.0):
    """A state whose refinement missed: its fit through AXIS, and its width searched at the midpoint of the first
    interval miss ps above that fit, every width shift ps higher."""
    middle = float(f"{math.sqrt(AXIS[0] * AXIS[1]):.9g}")
    raised = [value + shift for value in values]
    searched = {x: (value, value - 0.05) for x, value in zip(AXIS, raised)}
    on_fit = float(axis.curve(AXIS, raised)([middle])[0])
    searched[middle] = (on_fit + miss, on_fit + miss - 0.05)
    return writer.Curve(name, AXIS, raised, "misses", [0.01, 0.5, 1.5], [{"axis": AXIS}], searched)


def agreeing_state(name, values):
    return writer.Curve(name, AXIS, values, "agrees", [0.01, 0.5, 1.5], [{"axis": AXIS}],
                        {x: (value, value - 0.05) for x, value in zip(AXIS, values)})


WIDE = [100.0, 120.0, 200.0, 400.0]
NARROW = [60.0, 75.0, 150.0, 330.0]


def test_the_worst_miss_is_the_searched_midpoint_against_the_fit_through_its_round():
    assert writer.worst_miss(missing_state("two", NARROW, 7.5)) == pytest.approx(7.5, abs=1e-6)
    assert writer.worst_miss(agreeing_state("one", WIDE)) is None


def two_misses(first, second, order, shift=0.0):
    """missing_state with a second searched midpoint, in the last interval: first and second ps off the fit at the
    first and the last midpoint, their rows in the given order, every width shift ps higher."""
    curve = missing_state("two", NARROW, first, shift)
    last = float(f"{math.sqrt(AXIS[-2] * AXIS[-1]):.9g}")
    on_fit = float(axis.curve(AXIS, curve.values)([last])[0])
    rows = {**curve.searched, last: (on_fit + second, on_fit + second - 0.05)}
    return curve._replace(searched=dict(sorted(rows.items(), reverse=order == "reversed")))


@pytest.mark.parametrize("order", ["sorted", "reversed"])
@pytest.mark.parametrize("first, second", [(7.5, 3.0), (3.0, 7.5)])
def test_the_worst_miss_is_the_largest_of_unequal_misses_in_either_order(first, second, order):
    assert writer.worst_miss(two_misses(first, second, order)) == pytest.approx(max(first, second), abs=1e-6)


@pytest.mark.parametrize("order", ["sorted", "reversed"])
@pytest.mark.parametrize("first, second, closest", [(3.0, 30.0, -1), (30.0, 3.0, 0)])
def test_the_margin_is_the_least_of_unequal_margins_in_either_order(first, second, closest, order):
    # 60 ps lower, so that every margin passes the worst miss; the larger miss makes its midpoint's margin the least
    curve = two_misses(first, second, order, shift=-60.0)
    _, record = writer.pulse_model([agreeing_state("one", WIDE), curve], 1e-9)
    aside = record["set_aside"]["two"]
    middles = [math.sqrt(AXIS[0] * AXIS[1]), math.sqrt(AXIS[-2] * AXIS[-1])]
    assert aside["at_ns"] == pytest.approx(middles[closest], rel=1e-8)
    written = record["written_axis"]
    reading = float(np.interp(aside["at_ns"], written, axis.curve(AXIS, WIDE)(written)))
    assert aside["least_margin_ps"] == pytest.approx(reading - curve.searched[aside["at_ns"]][0], abs=1e-6)


def test_a_round_that_names_a_transition_with_no_row_fails():
    curve = missing_state("two", NARROW, 7.5)._replace(rounds=[{"axis": AXIS + [0.7]}])
    with pytest.raises(plan.PlanError, match="0.7 ns"):
        writer.pulse_model([agreeing_state("one", WIDE), curve], 1e-9)


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_a_missed_state_well_below_the_written_width_is_set_aside_in_either_order(order):
    found = {"one": agreeing_state("one", WIDE), "two": missing_state("two", NARROW, 7.5)}
    table, record = writer.pulse_model([found[name] for name in order], 1e-9)
    alone, _ = writer.pulse_model([found["one"]], 1e-9)
    assert table == alone and "left_out" not in record
    aside = record["set_aside"]["two"]
    assert aside["worst_miss_ps"] == pytest.approx(7.5, abs=1e-6) and aside["transitions"] == 5
    assert aside["least_margin_ps"] > 7.5


@pytest.mark.parametrize("past, kept", [(0.1, False), (-0.1, True)])
def test_a_missed_state_is_set_aside_only_while_its_margin_exceeds_its_worst_miss(past, kept):
    first = missing_state("two", NARROW, 7.5)
    _, record = writer.pulse_model([agreeing_state("one", WIDE), first], 1e-9)
    margin = record["set_aside"]["two"]["least_margin_ps"]
    # raised until the margin is 0.1 ps short of the worst miss, or stays 0.1 ps past it
    shifted = missing_state("two", NARROW, 7.5, shift=margin - 7.5 + past)
    table, record = writer.pulse_model([agreeing_state("one", WIDE), shifted], 1e-9)
    if kept:
        assert table is not None and record["set_aside"]["two"]["least_margin_ps"] == pytest.approx(7.6, abs=1e-6)
    else:
        assert table is None and "set_aside" not in record
        assert record["left_out"].startswith("two: a midpoint misses its prediction by 7.5 ps at worst")
        assert "comes within 7.4 ps of the written width" in record["left_out"]


def test_a_table_whose_states_all_missed_is_left_out_and_names_each():
    table, record = writer.pulse_model([missing_state("one", WIDE, 1.4), missing_state("two", NARROW, 7.5)], 1e-9)
    assert table is None and record["left_out"].startswith("one: a midpoint misses its prediction by 1.4 ps")
    assert "; two: a midpoint misses its prediction by 7.5 ps" in record["left_out"]


def test_a_missed_state_searched_outside_the_written_axis_is_left_out():
    curve = missing_state("two", NARROW, 7.5)
    curve = curve._replace(searched={**curve.searched, 1.6: (340.0, 339.95)})
    table, record = writer.pulse_model([agreeing_state("one", WIDE), curve], 1e-9)
    assert table is None and record["left_out"].endswith("searched at 1.6 ns, outside the written axis")


def test_a_missed_state_with_no_searched_midpoint_is_left_out():
    curve = missing_state("two", NARROW, 7.5)._replace(rounds=[])
    table, record = writer.pulse_model([agreeing_state("one", WIDE), curve], 1e-9)
    assert table is None and record["left_out"] == "two: a midpoint misses its prediction with the measured axis full"


def test_largest_needs_a_state():
    with pytest.raises(Exception):
        axis.largest([])


# The replay of a pulse-width table, on a stand-in bench whose boundary lies a given shift from the library's value

class Boundary:
    """Stands in for pulse.Bench: a pulse passes from the library's width at its transition plus the state's shift."""

    shifts = {}

    def __init__(self, header, cell, netlist_file, ports, state, limits=None, initial=None):
        self.state, self.limits, self.initial = state, pulse.LIMITS, initial

    def reference_bench(self):
        return self

    def start(self, folder, gate=None):
        return self

    def close(self):
        pass

    def kill(self):
        pass

    def run(self, simulator, transition, width, gate=None):
        import numpy as np
        index, values = Boundary.reading
        boundary = float(np.interp(transition, index, values)) * 1000.0 + Boundary.shifts.get(self.state.name, -5.0)
        passed = width >= boundary
        return pulse.Run(width, 1.0 if passed else 0.0, 1.0 if passed else -1.0, 1.0 if passed else 0.0, 100.0 if passed else -1.0)

    def reference(self, simulator, transition, gate=None):
        return 100.0


def replay_of(shifts, chosen="passfail", scope="full", binding=False, high=False):
    from lirem.prove import replay
    library = plan.committed_path("hd", "tt", plan.criterion(chosen))
    if not plan.measured_path(library).exists():
        pytest.fail(f"{library} and its measurements are missing")
    table = "rise_constraint" if high else "fall_constraint"
    index, _, values = replay.library_tables(library, "sky130_fd_sc_hd__dfrtp_1")[("CLK", "CLK", "min_pulse_width", table)]
    Boundary.reading, Boundary.shifts = (index, values[0]), shifts
    return replay.replay_pulse("hd", "tt", [plan.criterion(chosen)], "sky130_fd_sc_hd__dfrtp_1", "CLK", high,
                               Path("build/test_pulse_replay"), make_bench=Boundary, scope=scope, binding=binding,
                               make_start=lambda header, cell, path, text, ports, state, *rest: {"q": 0.0} if state.start != "dc" else None)


LOW_STATES = ["CLK low D=1", "CLK low D=0", "CLK low D=1 conditioned", "CLK low D=0 conditioned"]


def test_replay_of_a_pulse_width_takes_the_widest_state_and_holds_it_to_2_ps():
    # the library is 2.1 ps narrower than the widest state: a miss; 1.9 ps: within the bound, in any state and start
    for shifts, expected in (({"CLK low D=1": 2.1, "CLK low D=0": -3.0}, False), ({"CLK low D=1": -3.0, "CLK low D=0": 2.1}, False),
                             ({"CLK low D=1": 1.9, "CLK low D=0": -3.0}, True), ({"CLK low D=1": -2.1, "CLK low D=0": -2.5}, False),
                             ({"CLK low D=0 conditioned": 2.1, "CLK low D=0": -3.0}, False),
                             ({"CLK low D=0": 2.1, "CLK low D=0 conditioned": -3.0}, False),
                             ({"CLK low D=0 conditioned": 1.9, "CLK low D=1": -3.0}, True)):
        entries = replay_of(shifts)
        print(shifts, [round(entry["error_ps"], 2) for entry in entries])
        assert all(entry["pass"] is expected for entry in entries)
        assert all(sorted(entry["states_ps"]) == sorted(LOW_STATES) for entry in entries)


@pytest.mark.parametrize("chosen, high", [("passfail", False), ("pushout10", False), ("passfail", True)])
def test_the_binding_replay_runs_each_state_from_the_start_whose_fit_binds(chosen, high):
    """CI's full-scope replay: at each point each state runs from one start, the one whose committed fit is the
    larger, and a library 2.1 ps narrower than that start's width misses; a shift of the other start is not seen.
    hd dfrtp_1's CLK low pulse binds on the conditioned start, and its CLK high pulse with D = 1 on the DC start,
    where the two fits are equal."""
    library = plan.committed_path("hd", "tt", plan.criterion(chosen))
    measured = json.loads(plan.measured_path(library).read_text())["sky130_fd_sc_hd__dfrtp_1"]["pulses"]
    curves = writer.state_curves(measured["rows"], measured["summary"], plan.criterion(chosen))[("CLK", high)]
    fits = {name: axis.curve(points, values) for name, points, values, *_ in curves}
    level = "high" if high else "low"
    states = [f"CLK {level} D={data}{start}" for data in (1, 0) for start in ("", " conditioned")]
    entries = replay_of({name: -1.0 for name in states}, chosen, binding=True, high=high)
    bound, starts = {}, set()
    for entry in entries:
        (x,) = entry["point"]
        for base in (f"CLK {level} D=1", f"CLK {level} D=0"):
            ran = [name for name in (base, f"{base} conditioned") if name in entry["states_ps"]]
            dc, conditioned = (float(fits[name]([x])[0]) for name in (base, f"{base} conditioned"))
            print(f"{x:.4g} ns {base}: DC fit {dc:.2f}, conditioned fit {conditioned:.2f} ps, ran {ran}")
            assert ran == [base if dc >= conditioned else f"{base} conditioned"]
            bound.setdefault(base, ran[0])
            starts.add("conditioned" if ran[0].endswith("conditioned") else "dc")
        assert entry["pass"]
    assert starts == ({"dc", "conditioned"} if high else {"conditioned"})
    base = f"CLK {level} D=0"
    ran = bound[base]
    other = base if ran.endswith("conditioned") else f"{base} conditioned"
    quiet = {f"CLK {level} D=1": -9.0, f"CLK {level} D=1 conditioned": -9.0}
    assert not replay_of({ran: 2.1, **quiet}, chosen, binding=True, high=high)[0]["pass"]
    assert replay_of({other: 2.1, ran: -1.0, **quiet}, chosen, binding=True, high=high)[0]["pass"]


def test_a_run_that_ngspice_stops_at_a_ramp_corner_is_taken_again_at_a_smaller_step(tmp_path):
    """hdll dfrtp_4's reference RESET_B pulse at 0.01 ns with CLK high stops at the corner of its second ramp at
    1 ps, and runs through at 0.9 ps."""
    from lirem import netlist
    name = plan.full_name("hdll", "dfrtp_4")
    header = kit.Header(kit.read_header(kit.liberty_path("hdll", "tt")))
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hdll", "tt")), name)
    text = netlist.cell_netlist("hdll", name)
    tmp_path.joinpath("cell.spice").write_text(text)
    state = [state for state in pulse.states(plan.role(cell))[("RESET_B", False)] if state.clock == 1][0]
    bench = pulse.Bench(header, cell, str(tmp_path / "cell.spice"), netlist.ports(netlist.subckt_lines(text, name)), state)
    simulator = bench.start(tmp_path / "session")
    found = bench.run(simulator, 0.01, 1525.0)
    simulator.close()
    stops = (tmp_path / "session" / "ngspice.err").read_text()
    print(found, stops)
    assert "Timestep too small" in stops and pulse.passes(state, found)


def test_the_bracket_lies_above_every_failure_even_where_a_narrower_pulse_passed():
    judge = lambda run: run.final >= 0.9
    runs = [pulse.Run(width, final, 1.0, 1.0, 100.0) for width, final in
            ((190.0, 0.0), (195.85, 1.0), (205.0, 1.0), (212.363, 0.0), (220.0, 1.0), (250.0, 1.0))]
    assert pulse.bracket(judge, runs) == (220.0, 212.363)
    assert pulse.islands(judge, runs) == [195.85, 205.0]
    assert pulse.bracket(judge, list(reversed(runs))) == (220.0, 212.363)
    assert pulse.bracket(judge, runs[:2]) == (195.85, 190.0) and pulse.islands(judge, runs[:2]) == []
    assert pulse.bracket(judge, []) == (None, None)


def test_the_written_axis_holds_the_kink_where_the_states_cross_and_reads_within_0_6_ps_off_its_points():
    import numpy as np
    points = [0.01, 0.03, 0.1, 0.3, 0.6, 1.5]
    rising = axis.curve(points, [60.0, 70.0, 100.0, 180.0, 260.0, 500.0])
    flat = axis.curve(points, [90.0, 95.0, 110.0, 150.0, 240.0, 520.0])
    crossings = axis.kinks([rising, flat], 0.01, 1.5)
    for x in crossings:
        assert abs(rising([x])[0] - flat([x])[0]) < 1e-3
    assert len(crossings) >= 2
    written, error = axis.written_axis([0.01, 0.5, 1.5], 0.01, 1.5, [rising, flat])
    assert {0.01, 0.5, 1.5} <= set(written) and error <= 0.6
    truth = axis.largest([rising, flat])
    for x in (0.017, 0.2, 0.77, 1.31):        # off the written points, the last in the last interval
        assert x not in written
        assert abs(np.interp(x, written, truth(written)) - truth([x])[0]) <= 0.6
    assert written[-2] < 1.31 < written[-1]


def both_starts(shifts):
    return {**shifts, **{f"{name} conditioned": shift for name, shift in shifts.items()}}


def test_one_point_replay_of_a_pulse_width_checks_2_ps_either_side_of_the_library_in_every_state():
    # the widest state 1.9 ps above the library passes at +2 ps; 2.1 ps above fails there; every state more than
    # 2 ps below the library passes at -2 ps, so the library is too wide. Both starts of a state move together,
    # because the check runs the one whose committed fit binds at its point. The state that fails 2 ps narrower
    # lies first or second in the order of the fits.
    for shifts, expected in (({"CLK low D=1": 1.9, "CLK low D=0": -3.0}, True), ({"CLK low D=1": -3.0, "CLK low D=0": 2.1}, False),
                             ({"CLK low D=1": -2.1, "CLK low D=0": -2.5}, False), ({"CLK low D=1": -1.9, "CLK low D=0": -2.5}, True),
                             ({"CLK low D=1": -2.5, "CLK low D=0": -1.9}, True)):
        entries = replay_of(both_starts(shifts), scope="one")
        print(shifts, [(entry["wider"], entry["narrower"]) for entry in entries])
        assert len(entries) == 1 and entries[0]["pass"] is expected
        # one start a state, the one that binds; the narrower pulse only until a state fails it
        run = sorted(name.removesuffix(" conditioned") for name in entries[0]["wider"])
        narrower = list(entries[0]["narrower"].values())
        assert run == sorted(shifts) and set(entries[0]["narrower"]) <= set(entries[0]["wider"]) and narrower
        assert False not in narrower[:-1]
