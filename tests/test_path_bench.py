"""Second testbench for the synchroniser path"""

import json
import math
import time
from functools import partial
from pathlib import Path

import numpy as np
import pytest

import bench_common as common
from bench_common import BenchError, KitCell, Role, deck_text, port_nodes, pwl, simulate, split

BENCH = Path(__file__).parent / "cases" / "path_bench.sp"
RECORD = Path(__file__).resolve().parents[1] / "reports" / "paths_tt.json"
KIT, SHORT, CRITERION, CHECK, START = "hd", "dfrtp_1", "passfail", "recovery", "conditioned"

# clock and reset, in seconds
FIRST_EDGE = 1e-9
PERIOD = 4e-9
HIGH = 2e-9
EDGES = 4
RELEASE = 4e-9
LAUNCH_EDGE = 2
LAUNCH = FIRST_EDGE + LAUNCH_EDGE * PERIOD
TRANSITION_NS = 0.1

# window, load and run
SETTLE = 400e-12
TAIL = 1.5e-9
DROP = 1e-12
LOAD = 0.002e-12
STEP = 1e-12
RELTOL = 1e-6
MARGIN_PS = 1.0
EDGE_TOLERANCE = 0.05e-12

# levels as fractions of the supply
RESET_LEVEL = 0.1
RAIL = 0.9

# the record's field of passing edges, and its settings that this deck must share
EDGE_FIELD = "passing_edge_ps"
SETTINGS = {"period_ps": round(PERIOD * 1e12, 6), "high_ps": round(HIGH * 1e12, 6),
            "clock_transition_ns": TRANSITION_NS, "reset_delay_ps": round((RELEASE - FIRST_EDGE) * 1e12, 6),
            "reset_transition_ns": TRANSITION_NS}
LOADS = {"q": round(LOAD * 1e12, 9)}
PATH = "synchroniser"

MEASURES = ("tedge", "qbefore", "tq", "tr", "tlast", "back", "tlaunch", "delay", "qend")

load_kit = partial(common.load_kit, kind=KitCell, role=Role)


# Record

def recorded_edge(path=RECORD, kit_name=KIT, criterion=CRITERION, check=CHECK, start=START):
    """The capture clock's shift in ps at the passing end of the product's search, as the record holds it."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing: the path simulation writes it, and this testbench checks its "
                         f"{kit_name} {criterion} {check} edge")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("rows"), list):
        raise BenchError(f"{path} holds no list of rows")

    # refuse a record whose path was driven otherwise than this deck's
    settings = data.get("settings")
    settings = settings.get(PATH) if isinstance(settings, dict) else None
    settings = settings if isinstance(settings, dict) else {}
    differing = [name for name, value in SETTINGS.items()
                 if isinstance(settings.get(name), bool) or not isinstance(settings.get(name), (int, float))
                 or not math.isclose(settings[name], value, abs_tol=1e-9)]
    if settings.get("loads_pf") != LOADS:
        differing.append("loads_pf")
    if differing:
        raise BenchError(f"{path}: the {PATH}'s settings {', '.join(differing)} differ from this testbench's "
                         f"{SETTINGS} and loads {LOADS}")

    rows = [row for row in data["rows"] if isinstance(row, dict)
            and (row.get("path"), row.get("kit"), row.get("criterion"), row.get("check")) == (PATH, kit_name, criterion, check)]
    if len(rows) != 1:
        raise BenchError(f"{path} holds {len(rows)} rows of {kit_name} {criterion} {check}, not one")
    edges = rows[0].get(EDGE_FIELD)
    value = edges.get(start) if isinstance(edges, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{path}: the {kit_name} {criterion} {check} row gives no {start} edge in {EDGE_FIELD}: "
                         f"{edges!r}")
    return float(value)


# Waveforms

def ramp(kit_cell, crossing, edge):
    """Two points of a linear ramp ("rise" or "fall") of the kit's 0.1 ns transition that crosses half at crossing."""
    length = kit_cell.ramp(TRANSITION_NS, edge)
    begin = crossing - kit_cell.crossing(edge) * length
    levels = (0.0, kit_cell.vdd) if edge == "rise" else (kit_cell.vdd, 0.0)
    return [(begin, levels[0]), (begin + length, levels[1])]


def clock_points(kit_cell, shift=0.0, single=False):
    """The clock's PWL points, every edge shift s later than the reference clock's; single keeps only the pulse of
    the launching edge, as a capture clock that rests low under reset until its measured edge (the DC start)."""
    points = [(0.0, 0.0)]
    for number in range(EDGES):
        if single and number != LAUNCH_EDGE:
            continue
        rising = FIRST_EDGE + number * PERIOD + shift
        points += ramp(kit_cell, rising, "rise") + ramp(kit_cell, rising + HIGH, "fall")

    # refuse a shift that starts the first edge at or before the start of the run
    if points[1][0] <= 0.0:
        raise BenchError(f"a shift of {shift * 1e12:.1f} ps starts the first clock edge at "
                         f"{points[1][0] * 1e12:.1f} ps, and the clock must be low at t = 0")
    return points


def reset_points(kit_cell):
    return [(0.0, 0.0)] + ramp(kit_cell, RELEASE, "rise")


def threshold_points(level, window, vdd):
    """A threshold at level until the window closes, then below ground."""
    return [(0.0, level), (window, level), (window + DROP, -vdd)]


def window_of(shift):
    return LAUNCH + max(shift, SETTLE) + TAIL


# Deck

def copy_text(kit_cell, number, shift, single=False):
    """(netlist, measures) of one copy of the path, its capture clock shift s late (single: its one edge)."""
    vdd, name = kit_cell.vdd, kit_cell.cell["name"]
    edge, window = LAUNCH + shift, window_of(shift)
    stage1, stage2, clock, q = f"stage1_{number}", f"stage2_{number}", f"clk_capture_{number}", f"q_{number}"
    flops = {
        "first": {"D": "vpwr", "RESET_B": "rst_n", "CLK": "clk", "Q": stage1},
        "second": {"D": stage1, "RESET_B": "rst_n", "CLK": "clk", "Q": stage2},
        "capture": {"D": "vpwr", "RESET_B": stage2, "CLK": clock, "Q": q},
    }
    lines = [f"* copy {number}: capture clock {shift * 1e12:.3f} ps late, window closes at {window:.6e} s",
             f"v{clock} {clock} 0 pwl({pwl(clock_points(kit_cell, shift, single))})",
             f"vhalf_{number} half_{number} 0 pwl({pwl(threshold_points(vdd / 2, window, vdd))})",
             f"vrail_{number} rail_{number} 0 pwl({pwl(threshold_points(RAIL * vdd, window, vdd))})"]
    lines += [f"x{role}_{number} {port_nodes(kit_cell, nodes)} {name}" for role, nodes in flops.items()]
    lines.append(f"cq_{number} {q} 0 {LOAD:g}")

    measures = [
        f".meas tran tedge_{number} when v({clock})={vdd / 2:g} rise={1 if single else LAUNCH_EDGE + 1}",
        f".meas tran qend_{number} find v({q}) at={window:.12e}",
        f".meas tran qbefore_{number} max v({q}) from=0 to={edge:.12e}",
        f".meas tran tq_{number} when v({q})=v(half_{number}) rise=1 from={edge:.12e}",
        f".meas tran tr_{number} when v({q})=v(rail_{number}) rise=1 from={edge:.12e}",
        f".meas tran tlast_{number} when v({q})=v(half_{number}) cross=LAST from={edge:.12e}",
        f".meas tran back_{number} param='tlast_{number}-tq_{number}'",
        f".meas tran tlaunch_{number} when v({stage2})={vdd / 2:g} rise=1",
        f".meas tran delay_{number} param='tlaunch_{number}-{LAUNCH:.12e}'",
    ]
    return "\n".join(lines), "\n".join(measures)


def deck(kit_cell, shifts, single=False):
    copies = [copy_text(kit_cell, number, shift, single) for number, shift in enumerate(shifts, 1)]
    shown = ", ".join(f"{shift * 1e12:.3f}" for shift in shifts)
    return deck_text(BENCH, kit_cell, f"reset synchroniser path of {KIT} {SHORT}, capture clocks {shown} ps late",
                     [f"\n{netlist}" for netlist, _ in copies], max(window_of(shift) for shift in shifts), RELTOL,
                     clock=pwl(clock_points(kit_cell)), reset=pwl(reset_points(kit_cell)), step=f"{STEP:g}",
                     measures="\n".join(measures for _, measures in copies))


# Verdict

def stores(measured, shift, vdd):
    """Pass-fail recovery of one copy: Q crossed half after the measured edge, reached 90% of the supply after that
    and never fell back through half before the window closed. A copy whose Q was not reset is refused."""
    edge, window = LAUNCH + shift, window_of(shift)
    if abs(measured["tedge"] - edge) > EDGE_TOLERANCE:
        raise BenchError(f"the measured edge crosses half at {measured['tedge'] * 1e12:.3f} ps, not at "
                         f"{edge * 1e12:.3f} ps")
    if measured["qbefore"] >= RESET_LEVEL * vdd:
        raise BenchError(f"Q reaches {measured['qbefore']:.3f} V before the measured edge, so the capture flop was "
                         f"not reset and the start is not judged")
    if measured["tlaunch"] <= LAUNCH:
        raise BenchError(f"stage2 rises at {measured['tlaunch'] * 1e12:.1f} ps, before the launch edge")
    return measured["tq"] < window and measured["tq"] <= measured["tr"] < window and measured["back"] <= 0.0


def held(measured, shift, vdd):
    """Pass-fail removal of one copy: Q never crossed half before the window closed and ends within 10% of ground."""
    stores(measured, shift, vdd)
    return measured["tq"] >= window_of(shift) and measured["qend"] < RESET_LEVEL * vdd


def judge(kit_cell, shifts, folder, single=False):
    """[(stores, measures)] of copies of the path, one for each capture clock shift in s."""
    text = deck(kit_cell, shifts, single)
    started = time.monotonic()
    measured = split(simulate(text, folder), len(shifts), folder, MEASURES)
    print(f"ngspice ran {len(shifts)} copies in {time.monotonic() - started:.1f} s ({folder / 'bench.sp'})")
    return [(stores(values, shift, kit_cell.vdd), values) for shift, values in zip(shifts, measured)]


def describe(shift, verdict, values):
    window = window_of(shift)
    if values["tq"] >= window:
        level = "Q stays below half"
    else:
        level = f"Q crosses half {(values['tq'] - LAUNCH - shift) * 1e12:.2f} ps after its edge"
        if values["tr"] >= window:
            level += " and stays short of 90%"
        if values["back"] > 0.0:
            level += " and falls back"
    return (f"capture clock {shift * 1e12:.3f} ps late: {'stores' if verdict else 'fails'}, {level}, path delay "
            f"{values['delay'] * 1e12:.2f} ps, Q at most {values['qbefore']:.4f} V before the edge")


# Helpers

def level_at(points, moment):
    times, levels = zip(*points)
    return float(np.interp(moment, times, levels))


def test_clock_edges_cross_half_at_their_times(tmp_path):
    kit_cell = load_kit(KIT, SHORT, tmp_path)
    vdd, shift = kit_cell.vdd, 50e-12
    points = clock_points(kit_cell, shift)
    times = [moment for moment, _ in points]
    print(f"clock shifted by 50 ps: {len(points)} points from {times[1] * 1e9:.6f} to {times[-1] * 1e9:.6f} ns")
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert pwl(points)

    # check one edge by hand, where 0.1 ns from 20% to 80% is 1/6 ns from rail to rail
    assert kit_cell.ramp(TRANSITION_NS, "rise") == pytest.approx(1e-9 / 6, rel=1e-12)
    assert points[9] == pytest.approx((9.05e-9 - 83.333333e-12, 0.0), abs=1e-17)
    assert points[10] == pytest.approx((9.05e-9 + 83.333333e-12, vdd), abs=1e-17)

    # check that every edge crosses half at its time and the clock is low or high in between
    for number in range(EDGES):
        rising = 1e-9 + number * 4e-9 + shift
        assert level_at(points, rising) == pytest.approx(vdd / 2, abs=1e-9)
        assert level_at(points, rising + 2e-9) == pytest.approx(vdd / 2, abs=1e-9)
        assert level_at(points, rising - 0.5e-9) == 0.0
        assert level_at(points, rising + 1e-9) == vdd
    assert level_at(points, 0.0) == 0.0


def test_reset_releases_at_4_ns(tmp_path):
    kit_cell = load_kit(KIT, SHORT, tmp_path)
    points = reset_points(kit_cell)
    print(f"rst_n: {points}")
    assert level_at(points, 4e-9) == pytest.approx(kit_cell.vdd / 2, abs=1e-9)
    assert level_at(points, 3.9e-9) == 0.0 and level_at(points, 4.1e-9) == kit_cell.vdd


def test_a_shift_before_the_start_is_refused(tmp_path):
    kit_cell = load_kit(KIT, SHORT, tmp_path)
    assert clock_points(kit_cell, -0.9e-9)[1][0] == pytest.approx(0.1e-9 - 1e-9 / 12, abs=1e-18)
    with pytest.raises(BenchError, match="low at t = 0") as error:
        clock_points(kit_cell, -0.95e-9)
    print(error.value)


STORED = {"tedge": LAUNCH + 50e-12, "qbefore": 0.002, "tq": LAUNCH + 400e-12, "tr": LAUNCH + 430e-12,
          "tlast": LAUNCH + 400e-12, "back": 0.0, "tlaunch": LAUNCH + 180e-12, "delay": 180e-12, "qend": 1.8}
VERDICTS = [
    ("stores", {}, True),
    ("never crosses", {"tq": window_of(50e-12) + 0.5e-12, "tr": window_of(50e-12) + 0.5e-12,
                       "tlast": window_of(50e-12) + 0.5e-12}, False),
    ("short of the rail", {"tr": window_of(50e-12) + 0.6e-12}, False),
    ("falls back", {"tlast": LAUNCH + 900e-12, "back": 500e-12}, False),
]


@pytest.mark.parametrize("name, change, expected", VERDICTS, ids=[case[0] for case in VERDICTS])
def test_verdict(name, change, expected):
    found = stores({**STORED, **change}, 50e-12, 1.8)
    print(f"{name}: {'stores' if found else 'fails'}")
    assert found is expected


@pytest.mark.parametrize("change, message", [({"qbefore": 0.5}, "not reset"), ({"tedge": LAUNCH + 51e-12}, "not at"),
                                             ({"tlaunch": LAUNCH - 1e-12}, "before the launch")])
def test_a_start_that_cannot_be_judged_is_refused(change, message):
    with pytest.raises(BenchError, match=message) as error:
        stores({**STORED, **change}, 50e-12, 1.8)
    print(error.value)


def test_the_record_gives_exactly_one_edge(tmp_path):
    path = tmp_path / "paths_tt.json"
    with pytest.raises(BenchError, match="is missing"):
        recorded_edge(path)
    settings = {"synchroniser": {"period_ps": 4000.0, "high_ps": 2000.0, "clock_transition_ns": 0.1,
                                 "reset_delay_ps": 3000.0, "reset_transition_ns": 0.1, "loads_pf": {"q": 0.002}}}
    row = {"path": "synchroniser", "kit": "hd", "criterion": "passfail", "check": "recovery", EDGE_FIELD: {"conditioned": 52.5, "dc": 40.0}}
    other = {**row, "check": "removal", EDGE_FIELD: {"conditioned": 2.0, "dc": 1.0}}
    cases = [
        ({"settings": settings, "rows": [row, other]}, None),
        ({"settings": settings, "rows": [row, row]}, "2 rows"),
        ({"settings": settings, "rows": [{**row, EDGE_FIELD: {"conditioned": None, "dc": 40.0}}]},
         "no conditioned edge"),
        ({"settings": {"synchroniser": {**settings["synchroniser"], "period_ps": 5000.0}}, "rows": [row]}, "period_ps differ"),
        ({"settings": {"synchroniser": {**settings["synchroniser"], "loads_pf": {"q": 0.004}}}, "rows": [row]}, "loads_pf differ"),
        ({"settings": settings, "rows": [{**row, "path": "tree"}]}, "0 rows"),
        ({"settings": settings}, "no list of rows"),
    ]
    for data, message in cases:
        path.write_text(json.dumps(data))
        if message is None:
            assert recorded_edge(path) == 52.5
            continue
        with pytest.raises(BenchError, match=message) as error:
            recorded_edge(path)
        print(error.value)


# The recorded point

def test_the_recorded_conditioned_recovery_edge_fails_1_ps_early_and_stores_1_ps_late(tmp_path):
    edge_ps = recorded_edge()
    print(f"{RECORD}: {KIT} {CRITERION} {CHECK}, {START} passing edge {edge_ps:.4f} ps; running it "
          f"{MARGIN_PS:g} ps early and {MARGIN_PS:g} ps late")
    kit_cell = load_kit(KIT, SHORT, tmp_path)
    shifts = [(edge_ps - MARGIN_PS) * 1e-12, (edge_ps + MARGIN_PS) * 1e-12]
    found = judge(kit_cell, shifts, tmp_path / "bench")
    for number, (shift, (verdict, values)) in enumerate(zip(shifts, found), 1):
        print(f"copy {number}, {describe(shift, verdict, values)}")
    assert [verdict for verdict, _ in found] == [False, True]


def test_the_recorded_dc_removal_edge_holds_1_ps_early_and_stores_1_ps_late(tmp_path):
    edge_ps = recorded_edge(check="removal", start="dc")
    print(f"{RECORD}: {KIT} {CRITERION} removal, dc passing edge {edge_ps:.4f} ps; running a capture clock with that "
          f"one edge {MARGIN_PS:g} ps early and {MARGIN_PS:g} ps late")
    kit_cell = load_kit(KIT, SHORT, tmp_path)
    shifts = [(edge_ps - MARGIN_PS) * 1e-12, (edge_ps + MARGIN_PS) * 1e-12]
    found = judge(kit_cell, shifts, tmp_path / "bench", single=True)
    for number, (shift, (verdict, values)) in enumerate(zip(shifts, found), 1):
        print(f"copy {number}, {describe(shift, verdict, values)}, Q at {values['qend']:.4f} V as the window closes")
    assert [held(values, shift, kit_cell.vdd) for shift, (_, values) in zip(shifts, found)] == [True, False]
    assert found[1][0] is True


@pytest.mark.parametrize("change, expected", [({}, False), ({"tq": window_of(50e-12) + 0.5e-12, "qend": 0.17}, True),
                                              ({"tq": window_of(50e-12) + 0.5e-12, "qend": 0.19}, False)])
def test_removal_holds_only_where_q_never_crosses_half_and_ends_within_10_percent(change, expected):
    assert held({**STORED, **change}, 50e-12, 1.8) is expected


def test_a_single_edge_clock_has_the_launching_pulse_alone(tmp_path):
    kit_cell = load_kit(KIT, SHORT, tmp_path)
    points = clock_points(kit_cell, 5e-12, single=True)
    assert len(points) == 5
    assert level_at(points, LAUNCH + 5e-12) == pytest.approx(kit_cell.vdd / 2, abs=1e-9)
    assert level_at(points, FIRST_EDGE + PERIOD + 1e-9) == 0.0
