"""A separately written testbench of one written releasing-level min_pulse_width of hd dfrtp_1 (design review TR-5):
the pass-fail library's width at the kit's smallest pin transition, 0.01 ns, in the state that binds there (its start
and clock transition, read from the library's record). In one plain deck with .meas and no search loop, one instance
for each lag sweeps the re-assertion across the contour's range (from the least lag of the binding start's pass-fail
contour in reports/dependent/ to its largest lag, each of which must lie 50 ps or more from the recorded lag, since
that contour is measured at the smallest clock transition) in fixed 2 ps steps, with the release placed so that the
pulse is the written width - 2 ps, and none may store; one more instance at the recorded placement, with the pulse
the written width + 2 ps, must store. A conditioned state's instances make the clock's conditioning cycle in the
deck, with the phases that the library's header states. A run stores where Q crosses half after the measured clock
edge, reaches 90% of the supply after it, and does not fall back through half before that, as the dependent verdict
reads."""

import json
import math
import string
from functools import partial
from pathlib import Path


import bench_common as common
from bench_common import BenchError, KitCell, Role, model_lines, port_nodes, pwl
from lirem.prove import contour
from test_bench import read_phases

CASES = Path(__file__).parent / "cases"
BENCH = CASES / "releasing_bench.sp"
KIT, SHORT, CRITERION = "hd", "dfrtp_1", "passfail"
TRANSITION_NS = 0.01
MARGIN_PS = 2.0
STEP_PS = 2.0
CLEARANCE_PS = 50.0
LEAD_NS = 0.3               # the first edge after the start
TAIL_NS = 1.5
RELTOL = 1e-6
MAX_STEP_NS = 10.0
PRINT_STEP_NS = 0.01

load_kit = partial(common.load_kit, kind=KitCell, role=Role)


def written(kit_name, short, criterion):
    """(width ps, state name, its record entry, (lead, lag) ps) of the written table at TRANSITION_NS: the state
    with the largest measured width there."""
    library = common.committed(kit_name, criterion)
    cell = common.cell_name(kit_name, short)
    grids = json.loads(Path(library).with_suffix(".grids.json").read_text())[cell]
    record = grids["min_pulse_width:RESET_B:rise_constraint"]
    if "left_out" in record:
        raise BenchError(f"{library}: {cell}'s releasing-level width is left out: {record['left_out']}")
    found = {}
    for name, state in record["states"].items():
        for y, lead, lag, _ in state["placements"]:
            if math.isclose(y, TRANSITION_NS, rel_tol=1e-9):
                found[name] = (lead + lag, (lead, lag))
    if not found:
        raise BenchError(f"{library}: no state of {cell} was searched at {TRANSITION_NS:g} ns")
    name = max(sorted(found), key=lambda name: found[name][0])
    return found[name][0], name, record["states"][name], found[name][1]


def contour_range(kit_name, short, start):
    """(least lag, largest lag) in ps of the start's pass-fail contour in reports/dependent/."""
    rows = contour.read_csv(contour.csv_path(kit_name, common.cell_name(kit_name, short)))
    least = [row["lag_ps"] for row in rows if (row["point"], row["start"], row["criterion"]) == ("least-lag", start, "passfail")]
    lags = [row["lag_ps"] for row in rows if (row["point"], row["start"], row["criterion"]) == ("contour", start, "passfail")]
    if len(least) != 1 or not lags:
        raise BenchError(f"{kit_name} {short}: the contour CSV holds {len(least)} least lags and {len(lags)} {start} lags")
    return least[0], max(lags)


def run(text, folder, count):
    """[{measure: value}] of instances 1 to count; the crossing measures of a run that never crosses are absent."""
    optional = [f"{name}_{number}" for number in range(1, count + 1) for name in ("tq", "tr", "tf", "back")]
    found = common.simulate(text, folder, optional, [f"peak_{number}" for number in range(1, count + 1)])
    return [{name: found.get(f"{name}_{number}") for name in ("tq", "tr", "tf", "back", "peak")}
            for number in range(1, count + 1)]


def stores(measured, vdd):
    """Q crossed half after the edge, reached 90% of the supply, and fell back through half only after that."""
    if measured["tq"] is None or measured["tr"] is None or measured["peak"] < 0.9 * vdd:
        return False
    return measured["tf"] is None or (measured["back"] is not None and measured["back"] > 0)


def test_no_lag_stores_a_pulse_2_ps_narrower_than_the_written_width_and_the_placement_stores_2_ps_wider(tmp_path):
    width, name, state, (lead, lag) = written(KIT, SHORT, CRITERION)
    start = "conditioned" if state["variant"].endswith("conditioned") else "dc"
    least, largest = contour_range(KIT, SHORT, start)
    # the contour is measured at the kit's smallest transitions, and the binding state may have a slower clock, so
    # the sweep must still reach well past the recorded lag on either side
    if not least + CLEARANCE_PS <= lag <= largest - CLEARANCE_PS:
        raise BenchError(f"the recorded lag {lag:.1f} ps lies within {CLEARANCE_PS:g} ps of the sweep's ends, "
                         f"{least:.1f} and {largest:.1f} ps")
    kit_cell = load_kit(KIT, SHORT, tmp_path)
    vdd = kit_cell.vdd
    release, reassert = kit_cell.ramp(TRANSITION_NS, "rise"), kit_cell.ramp(TRANSITION_NS, "fall")
    up, down = kit_cell.crossing("rise"), kit_cell.crossing("fall")
    clock_ramp = kit_cell.ramp(state["clock_ns"], "rise")
    fast = min(min(table["index_1"]) for arc in kit_cell.cell["arcs"] for table in arc["tables"].values() if table["index_1"])
    clock = [(0.0, 0.0)]
    begin = LEAD_NS * 1e-9
    if start == "conditioned":
        phases = read_phases(Path(common.committed(KIT, CRITERION)).read_text(), "the pass-fail library")
        rise, fall = kit_cell.ramp(fast, "rise"), kit_cell.ramp(fast, "fall")
        clock += [(begin, 0.0), (begin + rise, vdd), (begin + rise + phases.active_ns * 1e-9, vdd),
                  (begin + rise + phases.active_ns * 1e-9 + fall, 0.0)]
        begin = clock[-1][0] + phases.rest_ns * 1e-9
    # the measured edge crosses its threshold where every release ramp starts after the cycle
    placements = [(width + MARGIN_PS - lag, lag)]
    lags = [least + STEP_PS * number for number in range(int(math.floor((largest - least) / STEP_PS)) + 1)]
    placements += [(width - MARGIN_PS - sweep, sweep) for sweep in lags]
    edge = begin + max(max(lead_ps * 1e-12 for lead_ps, _ in placements) + up * release, up * clock_ramp) + LEAD_NS * 1e-9
    clock += [(edge - up * clock_ramp, 0.0), (edge - up * clock_ramp + clock_ramp, vdd)]
    instances, measures = [], []
    for number, (lead_ps, lag_ps) in enumerate(placements, 1):
        on, off = edge - lead_ps * 1e-12, edge + lag_ps * 1e-12
        if off - on < up * release + down * reassert:
            raise BenchError("a pulse is narrower than its two ramps' halves; this bench draws trapezoids only")
        pin = [(0.0, 0.0), (on - up * release, 0.0), (on - up * release + release, vdd), (off - down * reassert, vdd),
               (off - down * reassert + reassert, 0.0)]
        nodes = {"CLK": "clk", "D": "d", "RESET_B": f"rst{number}", "Q": f"q{number}"}
        instances.append(f"vrst{number} rst{number} 0 pwl({pwl(pin)})\nx{number} {port_nodes(kit_cell, nodes)} "
                         f"{kit_cell.cell['name']}\nc{number} q{number} 0 {kit_cell.load():.9g}")
        measures += [f".meas tran tq_{number} when v(q{number})={vdd / 2:g} rise=1 td={edge:.12e}",
                     f".meas tran tr_{number} when v(q{number})={0.9 * vdd:g} rise=1 td={edge:.12e}",
                     f".meas tran tf_{number} when v(q{number})={vdd / 2:g} fall=1 td={edge:.12e}",
                     f".meas tran back_{number} param='tf_{number}-tr_{number}'",
                     f".meas tran peak_{number} max v(q{number}) from={edge:.12e} to={edge + TAIL_NS * 1e-9:.12e}"]
    stop = edge + max(lag_ps for _, lag_ps in placements) * 1e-12 + reassert + TAIL_NS * 1e-9
    header = kit_cell.header
    text = string.Template(BENCH.read_text()).substitute(
        title=f"releasing-level pulse width testbench of {KIT} {SHORT} ({CRITERION}, {name})",
        models=model_lines(header["model_section"]), netlist=str(kit_cell.netlist),
        temperature=f"{header['operating_conditions']['temperature']:g}", reltol=f"{RELTOL:g}", vdd=f"{vdd:g}",
        edge=f"{edge:.12e}", clock=pwl(clock), instances="\n".join(instances), measures="\n".join(measures),
        print_step=f"{PRINT_STEP_NS * 1e-9:g}", stop=f"{stop:.12e}", max_step=f"{MAX_STEP_NS * 1e-9:g}")
    found = run(text, tmp_path / "bench", len(placements))
    verdicts = [stores(measured, vdd) for measured in found]
    stored = [lag_ps for (_, lag_ps), verdict in zip(placements[1:], verdicts[1:]) if verdict]
    print(f"bench {KIT} {SHORT} {CRITERION}: written width {width:.2f} ps at {TRANSITION_NS:g} ns ({name}), placement "
          f"lead {lead:.2f} ps, lag {lag:.2f} ps: +{MARGIN_PS:g} ps {'stores' if verdicts[0] else 'fails'}; "
          f"-{MARGIN_PS:g} ps at {len(lags)} lags from {lags[0]:.1f} to {lags[-1]:.1f} ps: "
          + (f"stores at {', '.join(f'{value:.1f}' for value in stored)} ps" if stored else "none stores"))
    assert verdicts[0], "the recorded placement does not store a pulse 2 ps wider than the written width"
    assert not stored, f"a pulse 2 ps narrower than the written width stores at lags {stored} ps"
