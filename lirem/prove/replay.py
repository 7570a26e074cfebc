"""Replay of unseen slew points against direct runs"""

import json
import math
import random
from pathlib import Path

import numpy as np

from .. import kit, netlist, plan
from ..liberty.table import bilinear
from ..measure import constraint, grid

POINTS_PER_TABLE = 4
CONSTRAINT_BOUND_PS = 2.0
SCOPES = ("full", "one")    # POINTS_PER_TABLE points a table and the step check, or one point in the last interval
AWAY = 0.03                 # least distance in log slew from any grid line or midpoint

REPLAY = Path("build/replay")


class ReplayError(Exception):
    pass


# Reading the written library

def library_tables(path, cell_name):
    """{(pin, related_pin, timing_type, table name): (index_1, index_2, values)} of one cell of a written library."""
    path = Path(path)
    if not path.exists():
        raise ReplayError(f"{path} is missing")
    try:
        cell = kit.read_cell(path.read_text(), cell_name)
    except kit.KitError as error:
        raise ReplayError(f"{path}: {error}") from None
    return {(arc["pin"], arc["related_pin"], arc["timing_type"], name): (table["index_1"], table["index_2"], table["values"])
            for arc in cell["arcs"] for name, table in arc["tables"].items()}


# Drawing the points

def away_from(value, lines):
    return all(abs(math.log(value) - math.log(line)) >= AWAY for line in lines)


def forbidden(axis):
    """Grid lines and the midpoints of their intervals."""
    return list(axis) + [grid.midpoint(low, high) for low, high in zip(axis, axis[1:])]


def draw(seed, first, second, avoid_first, avoid_second, count=POINTS_PER_TABLE):
    """count slew pairs inside the table, on no line of either avoid list: the first in the last interval of the
    first axis, the second in the last interval of the second axis, the rest anywhere, all from a fixed seed."""
    generator = random.Random(seed)
    blocked_first, blocked_second = forbidden(avoid_first), forbidden(avoid_second)

    def pick(low, high, blocked):
        for _ in range(10000):
            value = math.exp(generator.uniform(math.log(low), math.log(high)))
            if away_from(value, blocked):
                return value
        raise ReplayError(f"no slew between {low:g} and {high:g} lies clear of the grid")

    points = [(pick(first[-2], first[-1], blocked_first), pick(second[0], second[-1], blocked_second)),
              (pick(first[0], first[-1], blocked_first), pick(second[-2], second[-1], blocked_second))]
    while len(points) < count:
        points.append((pick(first[0], first[-1], blocked_first), pick(second[0], second[-1], blocked_second)))
    return points


def draw_last(seed, first, second, avoid_first, avoid_second):
    """One slew pair in the last interval of both axes, on no line of either avoid list."""
    return [draw(seed, first[-2:], second[-2:], avoid_first, avoid_second, count=2)[0]]


# Direct runs

def direct_netlist(kit_name, cell_name, folder):
    """The kit's own netlist file: hd's SPICE as it ships, hdll's CDL through the converter."""
    if kit_name == "hd":
        path = kit.netlist_source("hd")
        text = kit.read_text(path)
    else:
        text = netlist.cell_netlist("hdll", cell_name)
        path = Path(folder) / "cell.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return Path(path).resolve(), netlist.ports(netlist.subckt_lines(text, cell_name))


def library_grids(library):
    path = plan.grids_path(library)
    if not path.exists():
        raise ReplayError(f"{path} is missing: make merge writes it beside the library")
    return json.loads(path.read_text())


def line(verdict, label, point, direct, library, bound, unit="ps"):
    return (f"replay {verdict}: {label} at ({point[0]:.5g}, {point[1]:.5g}): direct {direct:.3f} {unit}, "
            f"library {library:.3f} {unit}, error {library - direct:+.3f} {unit} (bound {bound:.3g} {unit})")


def replay_constraint(kit_name, corner, chosen, cell_name, arc, folder, gate=None, step_ps=None, count=POINTS_PER_TABLE,
                      scope="full", measure_points=None):
    """Direct runs of one constraint arc at points that no grid holds, against the committed library. An arc that
    the library lacks is passed over only where its record says why it was left out."""
    header = kit.load_header(plan.header_path(kit_name, corner))
    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    role = plan.role(cell)
    library_path = plan.committed_path(kit_name, corner, chosen)
    tables = library_tables(library_path, cell_name)
    grids = library_grids(library_path).get(cell_name, {})
    timing_type = f"{arc}_{role.timing_suffix}"
    label = f"{kit_name} {corner} {chosen.name} {cell_name} {timing_type}"
    key = (role.async_pin, role.clock, timing_type, "rise_constraint")
    if timing_type not in grids:
        raise ReplayError(f"{label}: the library's grids do not list this arc")
    if key not in tables:
        if "left_out" not in grids[timing_type]:
            raise ReplayError(f"{label} is missing from the written library, and its record gives no reason")
        print(f"replay passed over: {label} is left out of the written library ({grids[timing_type]['left_out']})")
        return [{"label": label, "kit": kit_name, "corner": corner, "criterion": chosen.name, "cell": cell_name,
                 "class": "constraint", "table": timing_type, "omitted": True}]

    # points clear of the kit's, the measured and the written grid, with the library's reading
    index_1, index_2, values = tables[key]
    measured = grids[timing_type]["measured_axes"]
    if scope == "one":
        points = draw_last(label, index_1, index_2, index_1 + measured[0], index_2 + measured[1])
    else:
        points = draw(label, index_1, index_2, index_1 + measured[0], index_2 + measured[1])[:count]
    unit = header.time_unit / 1e-12
    stated = [bilinear(index_1, index_2, values, x, y) * unit for x, y in points]

    # direct search, seeded at the library's value; a scan flop is searched at each SCE level, seeded at that
    # level's own fit, and the larger value is the direct one
    path, ports = direct_netlist(kit_name, cell_name, folder)
    kinds = plan.variants(role)
    if kinds != [None]:
        from ..liberty import writer
        measured = json.loads(plan.measured_path(library_path).read_text())[cell_name]["constraints"][arc]
        fitted = writer.fits(measured, header.time_unit)
    values = {}
    for variant in kinds:
        job = plan.Job(kit_name, corner, cell_name, arc, chosen, variant)
        seeded = stated if variant is None else [fitted[variant](x, y) for x, y in points]
        seeds = {k: (-value if arc == "recovery" else value, constraint.SEED_HALF_PS) for k, value in enumerate(seeded)}
        requests = (measure_points or constraint.search_points)(
            job, header, cell, str(path), ports, points,
            Path(folder) / (arc + (f"_step{step_ps:g}" if step_ps else "") + (f"_{variant}" if variant else "")), seeds=seeds,
            limits={"step_ps": step_ps} if step_ps else None, gate=gate)
        if len(requests) != len(points) or any(request.outcome is None for request in requests):
            raise ReplayError(f"{label}: the direct search returned {len(requests)} results for {len(points)} points")
        values[variant] = [constraint.value_of(job, header, request) * unit for request in requests]
        if variant:
            for point, value in zip(points, values[variant]):
                print(f"replay {label} {variant} at ({point[0]:.5g}, {point[1]:.5g}): direct {value:.3f} ps", flush=True)

    found = []
    for number, (direct, point, library) in enumerate(zip(largest(values), points, stated)):
        verdict = "ok" if abs(library - direct) <= CONSTRAINT_BOUND_PS else "miss"
        print(line(verdict, label, point, direct, library, CONSTRAINT_BOUND_PS), flush=True)
        found.append({"label": label, "kit": kit_name, "corner": corner, "criterion": chosen.name, "cell": cell_name,
                      "class": "constraint", "table": timing_type, "point": point, "direct_ps": direct,
                      "library_ps": library, "error_ps": library - direct, "bound_ps": CONSTRAINT_BOUND_PS, "pass": verdict == "ok",
                      "step_ps": step_ps or constraint.STEP_PS})
        if kinds != [None]:
            found[-1]["levels_ps"] = {variant: values[variant][number] for variant in kinds}
    return found


def largest(values):
    """The largest value at each point over a scan flop's SCE levels or a pulse's states ({name: [value a point]}),
    or the one level's values."""
    if not values or len({len(found) for found in values.values()}) != 1:
        raise ReplayError("the states were replayed at different numbers of points")
    return [max(found) for found in zip(*values.values())]


# Pulse widths

PULSE_POINTS = 3
PULSE_BOUND_PS = 2.0


def draw_axis(seed, axis, avoid, count=PULSE_POINTS):
    """count transitions inside the axis, on no line of avoid nor midpoint: the first in the last interval, the rest
    anywhere, from a fixed seed."""
    generator = random.Random(seed)
    blocked = forbidden(sorted(avoid))

    def pick(low, high):
        for _ in range(10000):
            value = math.exp(generator.uniform(math.log(low), math.log(high)))
            if away_from(value, blocked):
                return value
        raise ReplayError(f"no transition between {low:g} and {high:g} lies clear of the grid")

    return [pick(axis[-2], axis[-1])] + [pick(axis[0], axis[-1]) for _ in range(count - 1)]


def replay_pulse(kit_name, corner, criteria, cell_name, pin, high, folder, gate=None, count=PULSE_POINTS, scope="full",
                 make_bench=None):
    """Direct runs of one pulse-width table under every criterion, in every state, at transitions that no grid holds,
    against the committed libraries: the largest of the states must lie within PULSE_BOUND_PS of each library's
    linear reading. The criteria share the runs of a state at a point, pass-fail first."""
    from ..liberty import axis, writer
    from ..measure import pulse
    from ..measure.search import SearchError

    header = kit.load_header(plan.header_path(kit_name, corner))
    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    role = plan.role(cell)
    record_key = writer.pulse_key(pin, high)
    name = "rise_constraint" if high else "fall_constraint"
    unit = header.time_unit / 1e-12
    entries, judged, avoid = [], [], set()
    for chosen in criteria:
        library_path = plan.committed_path(kit_name, corner, chosen)
        record = library_grids(library_path).get(cell_name, {}).get(record_key)
        label = f"{kit_name} {corner} {chosen.name} {cell_name} {record_key}"
        if record is None:
            raise ReplayError(f"{label}: the library's grids do not list this table")
        tables = library_tables(library_path, cell_name)
        if (pin, pin, "min_pulse_width", name) not in tables:
            if "left_out" not in record:
                raise ReplayError(f"{label} is missing from the written library, and its record gives no reason")
            print(f"replay passed over: {label} is left out of the written library ({record['left_out']})")
            entries.append({"label": label, "kit": kit_name, "corner": corner, "criterion": chosen.name, "cell": cell_name,
                            "class": "pulse", "table": record_key, "omitted": True})
            continue
        index, _, values = tables[(pin, pin, "min_pulse_width", name)]
        measured = json.loads(plan.measured_path(library_path).read_text())[cell_name]["pulses"]
        curves = {entry[0]: entry for entry in writer.state_curves(measured["rows"], measured["summary"], chosen)[(pin, high)]}
        judged.append((chosen, label, index, values[0], curves))
        avoid |= set(index) | {x for state in record["states"].values() for x in state["axis"]}
    if not judged:
        return entries
    index = judged[0][2]
    points = draw_axis(f"{kit_name} {corner} {cell_name} {record_key}", index, avoid, 1 if scope == "one" else count)

    path, ports = direct_netlist(kit_name, cell_name, folder)
    if scope == "one":
        return entries + check_pulse(header, cell, role, pin, high, judged, points[0], path, ports, folder, record_key, gate,
                                     make_bench)

    # each state searched directly from the kit's own netlist, each criterion seeded at its own fit
    direct = {chosen.name: {} for chosen, *_ in judged}
    for number, state in enumerate(pulse.states(role)[(pin, high)]):
        fitted = {}
        for chosen, label, _, _, curves in judged:
            if state.name not in curves:
                raise ReplayError(f"{label}: the committed measurements hold no state {state.name}")
            fitted[chosen.name] = axis.curve(curves[state.name][1], curves[state.name][2])
        bench = (make_bench or pulse.Bench)(header, cell, str(path), ports, state)
        simulator = bench.start(Path(folder) / f"{record_key.replace(':', '_')}_state{number}", gate)
        try:
            for x in points:
                runs, reference = [], None
                for chosen, *_ in sorted(judged, key=lambda found: found[0].kind != "passfail"):
                    if chosen.kind == "pushout" and reference is None:
                        reference = bench.reference(simulator, x, gate)

                    def judge(run, chosen=chosen, reference=reference):
                        if chosen.kind == "passfail":
                            return pulse.passes(state, run)
                        return pulse.passes(state, run, chosen.fraction, reference)

                    passing, _ = pulse.settle(judge, runs, lambda width: bench.run(simulator, x, width, gate),
                                              float(fitted[chosen.name]([x])[0]), pulse.SEED_HALF_PS, bench.limits)
                    direct[chosen.name].setdefault(state.name, []).append(passing)
            simulator.close()
        except SearchError as error:
            simulator.kill()
            raise ReplayError(f"{kit_name} {corner} {cell_name} {record_key} {state.name}: {error}") from None

    for chosen, label, index, row, _ in judged:
        widest = largest(direct[chosen.name])
        for number, (point, value) in enumerate(zip(points, widest)):
            library = float(np.interp(point, index, row)) * unit
            verdict = "ok" if abs(library - value) <= PULSE_BOUND_PS else "miss"
            print(f"replay {verdict}: {label} at {point:.5g} ns: direct {value:.3f} ps, library {library:.3f} ps, "
                  f"error {library - value:+.3f} ps (bound {PULSE_BOUND_PS:.3g} ps)", flush=True)
            entries.append({"label": label, "kit": kit_name, "corner": corner, "criterion": chosen.name, "cell": cell_name,
                            "class": "pulse", "table": record_key, "point": [point], "direct_ps": value, "library_ps": library,
                            "error_ps": library - value, "bound_ps": PULSE_BOUND_PS, "pass": verdict == "ok",
                            "states_ps": {state: found[number] for state, found in direct[chosen.name].items()}})
    return entries


def check_pulse(header, cell, role, pin, high, judged, point, path, ports, folder, record_key, gate=None, make_bench=None):
    """CI's one-point replay of a pulse-width table: the library's width holds within PULSE_BOUND_PS when every state
    passes a pulse that much wider and some state fails one that much narrower, which is the search's verdict on the
    largest of the states without its figure. Two runs a state and criterion, and a reference under pushout."""
    from ..measure import pulse
    from ..measure.search import SearchError

    unit = header.time_unit / 1e-12
    widths = {chosen.name: float(np.interp(point, index, row)) * unit for chosen, _, index, row, _ in judged}
    wider = {name: {} for name in widths}
    narrower = {name: {} for name in widths}
    for number, state in enumerate(pulse.states(role)[(pin, high)]):
        bench = (make_bench or pulse.Bench)(header, cell, str(path), ports, state)
        simulator = bench.start(Path(folder) / f"{record_key.replace(':', '_')}_check{number}", gate)
        try:
            reference = None
            for chosen, label, *_ in judged:
                if chosen.kind == "pushout" and reference is None:
                    reference = bench.reference(simulator, point, gate)
                fraction = chosen.fraction if chosen.kind == "pushout" else None
                for found, width in ((wider, widths[chosen.name] + PULSE_BOUND_PS), (narrower, widths[chosen.name] - PULSE_BOUND_PS)):
                    run = bench.run(simulator, point, width, gate)
                    found[chosen.name][state.name] = pulse.passes(state, run, fraction, reference) if fraction else pulse.passes(state, run)
            simulator.close()
        except SearchError as error:
            simulator.kill()
            raise ReplayError(f"{record_key} {state.name}: {error}") from None
    entries = []
    for chosen, label, *_ in judged:
        holds = all(wider[chosen.name].values()) and not all(narrower[chosen.name].values())
        verdict = "ok" if holds else "miss"
        print(f"replay {verdict}: {label} at {point:.5g} ns: library {widths[chosen.name]:.3f} ps; +{PULSE_BOUND_PS:g} ps passes in "
              + ", ".join(f"{state} {'yes' if passed else 'no'}" for state, passed in wider[chosen.name].items())
              + f"; -{PULSE_BOUND_PS:g} ps passes in "
              + ", ".join(f"{state} {'yes' if passed else 'no'}" for state, passed in narrower[chosen.name].items()), flush=True)
        entries.append({"label": label, "kit": label.split()[0], "corner": label.split()[1], "criterion": chosen.name,
                        "cell": label.split()[3], "class": "pulse check", "table": record_key, "point": [point],
                        "library_ps": widths[chosen.name], "bound_ps": PULSE_BOUND_PS, "pass": holds,
                        "wider": wider[chosen.name], "narrower": narrower[chosen.name]})
    return entries


STEP_CHECK_PS = 0.7


def replay_step(kit_name, corner, chosen, cell_name, folder, gate=None):
    """The first replay point of recovery at 0.7 ps as well as 1 ps: the time step's share of the error budget."""
    found = []
    for step in (constraint.STEP_PS, STEP_CHECK_PS):
        for entry in replay_constraint(kit_name, corner, chosen, cell_name, "recovery", Path(folder) / "step", gate,
                                       step_ps=step, count=1):
            found.append(dict(entry, **{"class": "step"}))
    if len(found) == 2 and not any(entry.get("omitted") for entry in found):
        difference = abs(found[0]["direct_ps"] - found[1]["direct_ps"])
        print(f"replay step: {found[0]['label']} moves by {difference:.3f} ps from 1 to 0.7 ps")
        return [{"label": found[0]["label"], "class": "step", "difference_ps": difference, "points": found}]
    return []


def worst(results):
    """{class: worst |error| in ps} over the replayed points."""
    found = {}
    for result in results:
        if result.get("omitted") or "error_ps" not in result:
            continue
        found[result["class"]] = max(found.get(result["class"], 0.0), abs(result["error_ps"]))
    return found


def run(kits, corners, cells, criteria, only=None, workers=None, scope="full", record=False):
    """Replay the committed libraries of the selection: scope full draws POINTS_PER_TABLE points a table and runs
    the step check, scope one a single point in the last interval of both axes; only picks recovery, removal or
    step. With record, each library's figures are written beside it and the misses returned, not raised."""
    from concurrent.futures import ThreadPoolExecutor

    from .. import measure

    if scope not in SCOPES:
        raise ReplayError(f"unknown replay scope {scope!r}: {' or '.join(SCOPES)}")
    if record and scope != "full":
        raise ReplayError("only the full replay records its figures beside the libraries")
    only = set(only or ("recovery", "removal", "step", "pulse"))
    unknown = only - {"recovery", "removal", "step", "pulse"}
    if unknown:
        raise ReplayError(f"unknown arcs to replay: {', '.join(sorted(unknown))}")
    tasks = []
    for kit_name in kits:
        for corner in corners:
            for short in plan.cells_in(kit_name, cells):
                cell_name = plan.full_name(kit_name, short)
                if "pulse" in only:
                    from ..measure import pulse
                    role = plan.role(plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name)))
                    for pin, high in pulse.states(role):
                        tasks.append((replay_pulse, (kit_name, corner, criteria, cell_name, pin, high,
                                                     REPLAY / scope / kit_name / corner / "pulse" / cell_name, measure.Gate()),
                                      {"scope": scope}))
                for number, chosen in enumerate(criteria):
                    folder = REPLAY / scope / kit_name / corner / chosen.name / cell_name
                    for arc in plan.CONSTRAINT_ARCS:
                        if arc in only:
                            tasks.append((replay_constraint, (kit_name, corner, chosen, cell_name, arc, folder, measure.Gate()),
                                          {"scope": scope}))
                    if "step" in only and scope == "full" and number == 0:
                        tasks.append((replay_step, (kit_name, corner, chosen, cell_name, folder, measure.Gate()), {}))
    if not tasks:
        raise ReplayError("nothing was selected to replay")
    measure.SESSIONS = measure.threading.BoundedSemaphore(workers or measure.cores())
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        done = list(pool.map(lambda task: task[0](*task[1], **task[2]), tasks))
    results = [entry for found in done for entry in found if entry["class"] != "step"]
    steps = [entry for found in done for entry in found if entry["class"] == "step"]
    REPLAY.mkdir(parents=True, exist_ok=True)
    (REPLAY / f"{scope}.json").write_text(json.dumps({"entries": results, "steps": steps}, indent=1) + "\n")
    misses = [result for result in results if not result.get("omitted") and not result["pass"]]
    for kind, error in sorted(worst(results).items()):
        print(f"replay worst {kind}: {error:.3f} ps")
    if not results or all(result.get("omitted") for result in results):
        raise ReplayError("nothing was replayed: every selected arc is left out of its library")
    for result in misses:
        print(f"replay miss: {result['label']}")
    if record:
        for path in write_records(results, steps, scope):
            print(f"replay figures: {path}")
        print(f"replay recorded: {len(results)} entries, {len(misses)} beyond their bound")
        return misses
    if misses:
        raise ReplayError(f"{len(misses)} of {len(results)} replayed entries miss their bound")
    print(f"replay passed: {len(results)} entries within their bounds")
    return results


def write_records(results, steps, scope):
    """Each committed library's replay figures, beside it, with the fingerprint of the measurement of each table."""
    from ..liberty import writer

    libraries = {}
    for entry in results:
        path = plan.committed_path(entry["kit"], entry["corner"], plan.criterion(entry["criterion"]))
        measured = json.loads(plan.measured_path(path).read_text())[entry["cell"]]
        cell = libraries.setdefault(path, {}).setdefault(entry["cell"], {"tables": {}})
        table = cell["tables"].setdefault(entry["table"], {"points": []})
        if entry.get("omitted"):
            table["omitted"] = True
            continue
        if entry["class"] == "pulse":
            table["fingerprint"] = writer.fingerprint(measured["pulses"])
        else:
            table["fingerprint"] = writer.fingerprint(measured["constraints"][entry["table"].split("_")[0]])
        table["points"].append({key: entry[key] for key in ("point", "direct_ps", "library_ps", "error_ps", "levels_ps", "states_ps") if key in entry})
        table["worst_error_ps"] = max(abs(point["error_ps"]) for point in table["points"])
        table["pass"] = table["worst_error_ps"] <= entry["bound_ps"]
    for step in steps:
        kit_name, corner, criterion, cell_name = step["label"].split()[:4]
        path = plan.committed_path(kit_name, corner, plan.criterion(criterion))
        if path in libraries and cell_name in libraries[path]:
            libraries[path][cell_name]["step"] = {"difference_ps": step["difference_ps"], "point": step["points"][0]["point"]}
    written = []
    for path, cells in sorted(libraries.items()):
        target = plan.replayed_path(path)
        # the cells and tables that this run did not replay keep their figures, each tied to its measurement by
        # fingerprint
        if target.exists():
            earlier = json.loads(target.read_text())
            if earlier.get("scope") == scope:
                kept = earlier["cells"]
                for name, cell in cells.items():
                    kept[name] = {**kept.get(name, {}), **{key: value for key, value in cell.items() if key != "tables"},
                                  "tables": {**kept.get(name, {}).get("tables", {}), **cell["tables"]}}
                cells = kept
        target.write_text(json.dumps({"scope": scope, "bound_ps": CONSTRAINT_BOUND_PS, "points_per_table": POINTS_PER_TABLE,
                                      "cells": cells}, indent=1, sort_keys=True) + "\n")
        written.append(target)
    return written
