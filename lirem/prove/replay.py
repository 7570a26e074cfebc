"""Replay of unseen slew points against direct runs"""

import contextlib
import json
import math
import os
import random
import re
import threading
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

def away_from(value, lines, clearance=AWAY):
    return all(abs(math.log(value) - math.log(line)) >= clearance for line in lines)


def clearance(low, high):
    """The least distance in log slew that a point between low and high keeps from the grid: AWAY, or a third of the
    interval where the written axis holds a narrower one (a kink placed 0.7% below the last index value), so that its
    middle third stays open."""
    return min(AWAY, math.log(high / low) / 3)


def forbidden(axes, lines=()):
    """What a replay point keeps clear of: lines (a written index) and the lines of every measured axis, with the
    midpoints of each measured axis's own intervals, which its refinement checked. A single axis may stand for axes."""
    if axes and not isinstance(axes[0], (list, tuple)):
        axes = [axes]
    found = set(lines) | {line for axis in axes for line in axis}
    for axis in axes:
        ordered = sorted(set(axis))
        found |= {grid.midpoint(low, high) for low, high in zip(ordered, ordered[1:])}
    return sorted(found)


def draw(seed, first, second, blocked_first, blocked_second, count=POINTS_PER_TABLE):
    """count slew pairs inside the table, clear of every value of either blocked list (forbidden): the first in the
    last interval of the first axis, the second in the last interval of the second axis, the rest anywhere, all from
    a fixed seed."""
    generator = random.Random(seed)

    def pick(low, high, blocked):
        for _ in range(10000):
            value = math.exp(generator.uniform(math.log(low), math.log(high)))
            if away_from(value, blocked, clearance(low, high)):
                return value
        raise ReplayError(f"no slew between {low:g} and {high:g} lies clear of the grid")

    points = [(pick(first[-2], first[-1], blocked_first), pick(second[0], second[-1], blocked_second)),
              (pick(first[0], first[-1], blocked_first), pick(second[-2], second[-1], blocked_second))]
    while len(points) < count:
        points.append((pick(first[0], first[-1], blocked_first), pick(second[0], second[-1], blocked_second)))
    return points


def draw_last(seed, first, second, blocked_first, blocked_second):
    """One slew pair in the last interval of both axes, clear of either blocked list."""
    return [draw(seed, first[-2:], second[-2:], blocked_first, blocked_second, count=2)[0]]


# Direct runs

def kit_lines(text, cell_name, source):
    """The lines of one subcircuit of the kit's SPICE file as they stand, from its .subckt line to its .ends, read
    here and not by lirem/netlist.py, whose extraction the replay is there to judge."""
    lines = text.splitlines()
    heads = [number for number, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell_name)}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise ReplayError(f"{source}: {len(heads)} subcircuits named {cell_name}, where one was expected")
    for number in range(heads[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[number], re.I):
            return "\n".join(lines[heads[0]:number + 1]) + "\n"
        if re.match(r"\.subckt\b", lines[number], re.I):
            break
    raise ReplayError(f"{source}: the subcircuit {cell_name} has no .ends of its own")


def direct_netlist(kit_name, cell_name, folder):
    """(path, ports, text) of the kit's own netlist: the cell's lines of hd's SPICE as it ships, which load in a
    fraction of the whole file's 2 s, and hdll's CDL through the converter. The replays of a cell's tables run at once
    and share the file, so it is written under a name of the thread's own and renamed, and a reader never meets it
    half written."""
    if kit_name == "hd":
        source = kit.netlist_source("hd")
        text = f"* {cell_name}: its lines of {source} as the kit ships them, copied by the replay\n" + kit_lines(
            kit.read_text(source), cell_name, source)
    else:
        text = netlist.cell_netlist("hdll", cell_name)
    path = Path(folder) / "cell.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"cell.spice.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)
    return Path(path).resolve(), netlist.ports(netlist.subckt_lines(text, cell_name)), text


def library_grids(library):
    path = plan.grids_path(library)
    if not path.exists():
        raise ReplayError(f"{path} is missing: make merge writes it beside the library")
    return json.loads(path.read_text())


def line(verdict, label, point, direct, library, bound, unit="ps"):
    return (f"replay {verdict}: {label} at ({point[0]:.5g}, {point[1]:.5g}): direct {direct:.3f} {unit}, "
            f"library {library:.3f} {unit}, error {library - direct:+.3f} {unit} (bound {bound:.3g} {unit})")


def replay_constraint(kit_name, corner, chosen, cell_name, arc, folder, gate=None, step_ps=None, count=POINTS_PER_TABLE,
                      scope="full", measure_points=None, make_start=None, starts=plan.STARTS, binding=False):
    """Direct runs of one constraint arc at points that no grid holds, against the committed library. An arc that
    the library lacks is passed over only where its record says why it was left out. With binding, or in the
    one-point scope, each point runs only the variant whose fit binds there."""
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
    record = grids[timing_type]
    measured = [part["measured_axes"] for part in record.get("variants", {"": record}).values()]
    avoid_1 = forbidden([axes[0] for axes in measured], lines=index_1)
    avoid_2 = forbidden([axes[1] for axes in measured], lines=index_2)
    if scope == "one":
        points = draw_last(label, index_1, index_2, avoid_1, avoid_2)
    else:
        points = draw(label, index_1, index_2, avoid_1, avoid_2)[:count]
    unit = header.time_unit / 1e-12
    stated = [bilinear(index_1, index_2, values, x, y) * unit for x, y in points]

    # direct search of every variant (both starts, a scan flop's at each SCE level), each seeded at its own fit and
    # conditioned on the direct netlist as its measurement states; the largest is the direct value. With binding,
    # and in the one-point scope, a point runs only the variant whose fit binds there. The one-point scope checks
    # instead of searching: the binding variant must pass CONSTRAINT_BOUND_PS more relaxed than the library and fail
    # as much tighter, which is the search's verdict without its figure.
    path, ports, text = direct_netlist(kit_name, cell_name, folder)
    from ..liberty import writer
    measured = json.loads(plan.measured_path(library_path).read_text())[cell_name]["constraints"][arc]
    parts = writer.variant_parts(measured)
    if None in parts:
        raise ReplayError(f"{label}: the committed measurement gives no start of its own, so it must be measured again")
    fitted = writer.fits(measured, header.time_unit)
    kinds = sorted(variant for variant in parts if plan.start_of(variant) in starts)
    runs = {variant: list(range(len(points))) for variant in kinds}
    if binding or scope == "one":
        chosen_at = [max(kinds, key=lambda variant: fitted[variant](x, y)) for x, y in points]
        runs = {variant: [number for number, found in enumerate(chosen_at) if found == variant] for variant in kinds}
    # each variant's seed lies below the library's reading by as much as its fit lies below the binding one
    best = [max(fitted[variant](x, y) for variant in parts) for x, y in points]
    values = {}
    for variant, numbers in runs.items():
        if not numbers:
            continue
        job = plan.Job(kit_name, corner, cell_name, arc, chosen, variant)
        searched = [points[number] for number in numbers]
        seeded = [stated[number] + fitted[variant](*points[number]) - best[number] for number in numbers]
        half = CONSTRAINT_BOUND_PS if scope == "one" else constraint.SEED_HALF_PS
        seeds = {k: (-value if arc == "recovery" else value, half) for k, value in enumerate(seeded)}
        checks = range(len(searched)) if scope == "one" else ()
        name = arc + (f"_step{step_ps:g}" if step_ps else "") + f"_{variant}"
        initial = (make_start or start_of)(header, cell, path, text, ports, variant, parts[variant]["summary"],
                                           conditioning_folder(folder, cell_name, f"constraint-{variant}"), gate)
        requests = (measure_points or constraint.search_points)(
            job, header, cell, str(path), ports, searched, Path(folder) / name, seeds=seeds, checks=checks,
            limits={"step_ps": step_ps} if step_ps else None, gate=gate, initial=initial)
        if len(requests) != len(searched) or any(request.outcome is None for request in requests):
            raise ReplayError(f"{label}: the direct search returned {len(requests)} results for {len(searched)} points")
        if scope == "one":
            if any(request.mode != "check" or len(request.outcome) != 1 for request in requests):
                raise ReplayError(f"{label}: the direct check returned a search where a check was asked for")
            values[variant] = {number: request.outcome[0] for number, request in zip(numbers, requests)}
            continue
        values[variant] = {number: constraint.value_of(job, header, request) * unit for number, request in zip(numbers, requests)}
        for number in numbers:
            point = points[number]
            print(f"replay {label} {variant} at ({point[0]:.5g}, {point[1]:.5g}): direct {values[variant][number]:.3f} ps", flush=True)

    found = []
    if scope == "one":
        for number, (point, library) in enumerate(zip(points, stated)):
            (variant, holds), = [(variant, value[number]) for variant, value in values.items() if number in value]
            verdict = "ok" if holds else "miss"
            print(f"replay {verdict}: {label} at ({point[0]:.5g}, {point[1]:.5g}): library {library:.3f} ps, {variant} "
                  f"binding; {'' if holds else 'not both: '}passes {CONSTRAINT_BOUND_PS:g} ps more relaxed and fails "
                  f"{CONSTRAINT_BOUND_PS:g} ps tighter", flush=True)
            found.append({"label": label, "kit": kit_name, "corner": corner, "criterion": chosen.name, "cell": cell_name,
                          "class": "constraint check", "table": timing_type, "point": point, "library_ps": library,
                          "bound_ps": CONSTRAINT_BOUND_PS, "pass": holds, "variant": variant})
        return found
    for number, (point, library) in enumerate(zip(points, stated)):
        levels = {variant: value[number] for variant, value in values.items() if number in value}
        if not levels:
            raise ReplayError(f"{label}: no variant was searched at ({point[0]:.5g}, {point[1]:.5g})")
        direct = max(levels.values())
        verdict = "ok" if abs(library - direct) <= CONSTRAINT_BOUND_PS else "miss"
        print(line(verdict, label, point, direct, library, CONSTRAINT_BOUND_PS), flush=True)
        found.append({"label": label, "kit": kit_name, "corner": corner, "criterion": chosen.name, "cell": cell_name,
                      "class": "constraint", "table": timing_type, "point": point, "direct_ps": direct,
                      "library_ps": library, "error_ps": library - direct, "bound_ps": CONSTRAINT_BOUND_PS, "pass": verdict == "ok",
                      "step_ps": step_ps or constraint.STEP_PS, "levels_ps": levels})
    return found


def conditioning_folder(folder, cell_name, name):
    """The folder of one conditioning on the direct netlist, beside the replay's criteria, so that the tables and
    criteria of a cell share it under its digest."""
    found = Path(folder)
    while found.name != cell_name and found.parent != found:
        found = found.parent
    if found.name != cell_name:
        return Path(folder) / f"conditioning-{name}"
    return found.parent.parent / "conditioning" / f"{cell_name}-{name}"


CONDITIONING_LOCKS = {}
LOCK = threading.Lock()


def conditioned(folder, make):
    """The voltages of one conditioning, simulated by make() once however many replays of the cell ask for it."""
    with LOCK:
        guard = CONDITIONING_LOCKS.setdefault(str(folder), threading.Lock())
    with guard:
        Path(folder).mkdir(parents=True, exist_ok=True)
        return make()


def start_of(header, cell, path, text, ports, variant, summary, folder, gate=None):
    """The node voltages of a variant's start on the direct netlist (path, and text its content), conditioned with
    the phases that its committed measurement states; None for the DC start."""
    if plan.start_of(variant) == "dc":
        return None
    stated = summary.get("start") or {}
    if stated.get("name") != "conditioned" or "high_phase_ns" not in stated:
        raise ReplayError(f"{cell['name']} {variant}: the committed measurement does not state its conditioning")
    limits = {"high_phase_ns": stated["high_phase_ns"], "idle_phase_ns": stated["idle_phase_ns"]}
    return conditioned(folder, lambda: constraint.start_state(header, cell, str(path), text, ports, variant, folder, gate, limits))


class Pool:
    """The ngspice sessions of one cell's replay, one a deck, which its tables and criteria take in turn: a table's
    search closes its handle and leaves the session for the next."""

    def __init__(self):
        self.sessions = {}

    def bench(self, *arguments, **options):
        return Pooled(self, constraint.Bench(*arguments, **options))

    def session(self, bench, folder, gate):
        if bench.deck not in self.sessions:
            self.sessions[bench.deck] = bench.start(folder, gate)
        return Handle(self, bench.deck)

    def close(self):
        sessions, self.sessions = list(self.sessions.values()), {}
        for simulator in sessions:
            simulator.close()

    def kill(self):
        sessions, self.sessions = list(self.sessions.values()), {}
        for simulator in sessions:
            simulator.kill()


class Pooled:
    """A constraint bench whose sessions come from a pool."""

    def __init__(self, pool, bench):
        self.pool, self.bench = pool, bench

    def __getattr__(self, name):
        return getattr(self.bench, name)

    def start(self, folder, gate=None):
        return self.pool.session(self.bench, folder, gate)

    def reference_bench(self):
        twin = self.bench.reference_bench()
        return self if twin is self.bench else Pooled(self.pool, twin)


class Handle:
    """A pooled session as a search sees it."""

    def __init__(self, pool, key):
        self.pool, self.key = pool, key

    def command(self, lines, gate=None, measures="$^"):
        return self.pool.sessions[self.key].command(lines, gate, measures)

    def close(self):
        pass

    def kill(self):
        simulator = self.pool.sessions.pop(self.key, None)
        if simulator:
            simulator.kill()


def replay_cell(kit_name, corner, cell_name, tables, gate=None, starts=plan.STARTS):
    """CI's one-point replay of every (criterion, arc) table of one cell, in turn, in sessions shared by deck, so that
    a cell loads the models once for each start that binds instead of once a table."""
    pool, found = Pool(), []
    try:
        for chosen, arc in tables:
            folder = REPLAY / "one" / kit_name / corner / chosen.name / cell_name
            found += replay_constraint(kit_name, corner, chosen, cell_name, arc, folder, gate, scope="one", starts=starts,
                                       measure_points=lambda *arguments, **options: constraint.search_points(
                                           *arguments, **options, make_bench=pool.bench))
    except Exception:
        pool.kill()
        raise
    pool.close()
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


def draw_axis(seed, axis, blocked, count=PULSE_POINTS):
    """count transitions inside the axis, clear of every value of blocked (forbidden): the first in the last
    interval, the rest anywhere, from a fixed seed."""
    generator = random.Random(seed)

    def pick(low, high):
        for _ in range(10000):
            value = math.exp(generator.uniform(math.log(low), math.log(high)))
            if away_from(value, blocked, clearance(low, high)):
                return value
        raise ReplayError(f"no transition between {low:g} and {high:g} lies clear of the grid")

    return [pick(axis[-2], axis[-1])] + [pick(axis[0], axis[-1]) for _ in range(count - 1)]


def pulse_tables(kit_name, corner, criteria, cell_name, pin, high, count=PULSE_POINTS, scope="full"):
    """What the replay of one pulse-width table reads from the committed libraries: {header, cell, role, key, unit,
    entries (tables left out), judged [(criterion, label, index, values, curves)], points, stated ({state: its start
    records as JSON})}, with judged empty where every criterion leaves the table out."""
    from ..liberty import writer

    header = kit.load_header(plan.header_path(kit_name, corner))
    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    role = plan.role(cell)
    record_key = writer.pulse_key(pin, high)
    name = "rise_constraint" if high else "fall_constraint"
    entries, judged, lines, measured_axes, stated = [], [], set(), [], {}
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
        for table in measured["summary"]["tables"]:
            for state in table["states"]:
                if "start" not in state:
                    raise ReplayError(f"{label}: the committed state {state['state']} does not state its start")
                stated.setdefault(state["state"], set()).add(json.dumps(state["start"], sort_keys=True))
        judged.append((chosen, label, index, values[0], curves))
        lines |= set(index)
        measured_axes += [state["axis"] for state in record["states"].values()]
    points = []
    if judged:
        points = draw_axis(f"{kit_name} {corner} {cell_name} {record_key}", judged[0][2],
                           forbidden(measured_axes, lines=sorted(lines)), 1 if scope == "one" else count)
    return {"header": header, "cell": cell, "role": role, "key": record_key, "unit": header.time_unit / 1e-12,
            "entries": entries, "judged": judged, "points": points, "stated": stated}


def replay_pulse(kit_name, corner, criteria, cell_name, pin, high, folder, gate=None, count=PULSE_POINTS, scope="full",
                 make_bench=None, make_start=None, binding=False):
    """Direct runs of one pulse-width table under every criterion, in every state, at transitions that no grid holds,
    against the committed libraries: the largest of the states must lie within PULSE_BOUND_PS of each library's
    linear reading. The criteria share the runs of a state at a point, pass-fail first. With binding, a state runs
    at a point only under the criteria whose fit of it binds there against its other start."""
    from ..liberty import axis
    from ..measure import pulse
    from ..measure.search import SearchError

    found = pulse_tables(kit_name, corner, criteria, cell_name, pin, high, count, scope)
    header, cell, role, record_key, unit = found["header"], found["cell"], found["role"], found["key"], found["unit"]
    entries, judged, points, stated = found["entries"], found["judged"], found["points"], found["stated"]
    if not judged:
        return entries

    path, ports, text = direct_netlist(kit_name, cell_name, folder)
    if scope == "one":
        return entries + check_pulse(header, cell, role, pin, high, judged, points[0], path, text, ports, folder, record_key,
                                     gate, make_bench, stated, make_start)

    # each state searched directly from the kit's own netlist, each criterion seeded at its own fit; a conditioned
    # state takes the pushout reference of its DC twin, which runs first, or from a session of the twin where the
    # twin did not run at that point
    every = pulse.states(role)[(pin, high)]
    fits = {}
    for chosen, label, _, _, curves in judged:
        for state in every:
            if state.name not in curves:
                raise ReplayError(f"{label}: the committed measurements hold no state {state.name}")
            fits[chosen.name, state.name] = axis.curve(curves[state.name][1], curves[state.name][2])

    def binds(chosen, state, x):
        own = float(fits[chosen.name, state.name]([x])[0])
        other = float(fits[chosen.name, state.twin("conditioned" if state.start == "dc" else "dc").name]([x])[0])
        return own >= other if state.start == "dc" else own > other

    direct = {chosen.name: {} for chosen, *_ in judged}
    references = {}
    for number, state in enumerate(every):
        wanted = {x: [chosen.name for chosen, *_ in judged if not binding or binds(chosen, state, x)] for x in points}
        if not any(wanted.values()):
            continue
        prefix = Path(folder) / f"{record_key.replace(':', '_')}_state{number}"
        initial = (make_start or pulse_start)(header, cell, path, text, ports, state, stated, Path(f"{prefix}_condition"), gate)
        bench = (make_bench or pulse.Bench)(header, cell, str(path), ports, state, initial=initial)
        sessions = [bench.start(prefix, gate)]
        simulator = sessions[0]
        try:
            for x in points:
                runs, reference = [], None
                for chosen, *_ in sorted(judged, key=lambda found: found[0].kind != "passfail"):
                    if chosen.name not in wanted[x]:
                        continue
                    if chosen.kind == "pushout" and reference is None:
                        if state.start == "dc":
                            references[state.name, x] = bench.reference(simulator, x, gate)
                        elif (state.twin("dc").name, x) not in references:
                            twin = bench.reference_bench()
                            if twin is not bench and len(sessions) == 1:
                                sessions.append(twin.start(Path(f"{prefix}_reference"), gate))
                            references[state.twin("dc").name, x] = twin.reference(sessions[-1], x, gate)
                        reference = references[state.twin("dc").name, x]

                    def judge(run, chosen=chosen, reference=reference):
                        if chosen.kind == "passfail":
                            return pulse.passes(state, run)
                        return pulse.passes(state, run, chosen.fraction, reference)

                    passing, _ = pulse.settle(judge, runs, lambda width: bench.run(simulator, x, width, gate),
                                              float(fits[chosen.name, state.name]([x])[0]), pulse.SEED_HALF_PS, bench.limits)
                    direct[chosen.name].setdefault(state.name, {})[x] = passing
            for started in sessions:
                started.close()
        except SearchError as error:
            for started in sessions:
                started.kill()
            raise ReplayError(f"{kit_name} {corner} {cell_name} {record_key} {state.name}: {error}") from None

    for chosen, label, index, row, _ in judged:
        searched = direct[chosen.name]
        for number, point in enumerate(points):
            found = [widths[point] for widths in searched.values() if point in widths]
            if not found:
                raise ReplayError(f"{label}: no state was searched at {point:.5g} ns")
            value = max(found)
            library = float(np.interp(point, index, row)) * unit
            verdict = "ok" if abs(library - value) <= PULSE_BOUND_PS else "miss"
            print(f"replay {verdict}: {label} at {point:.5g} ns: direct {value:.3f} ps, library {library:.3f} ps, "
                  f"error {library - value:+.3f} ps (bound {PULSE_BOUND_PS:.3g} ps)", flush=True)
            entries.append({"label": label, "kit": kit_name, "corner": corner, "criterion": chosen.name, "cell": cell_name,
                            "class": "pulse", "table": record_key, "point": [point], "direct_ps": value, "library_ps": library,
                            "error_ps": library - value, "bound_ps": PULSE_BOUND_PS, "pass": verdict == "ok",
                            "states_ps": {state: widths[point] for state, widths in searched.items() if point in widths}})
    return entries


def pulse_start(header, cell, path, text, ports, state, stated, folder, gate=None):
    """The node voltages of a pulse state's start on the direct netlist (path, and text its content), conditioned with
    the phases that its committed measurements state ({state name: {start record as JSON}}); None for the DC start."""
    from ..measure import pulse

    if state.start == "dc":
        return None
    phases = stated_phases(cell, state, stated)
    return conditioned(folder, lambda: pulse.start_state(header, cell, str(path), text, ports, state, folder, gate, phases))


def stated_phases(cell, state, stated):
    """The conditioning phases that the committed measurements state for a conditioned pulse state."""
    found = [json.loads(record) for record in stated.get(state.name, ())]
    if len(found) != 1 or found[0].get("name") != "conditioned" or "high_phase_ns" not in found[0]:
        raise ReplayError(f"{cell['name']} {state.name}: the committed measurements do not state one conditioning")
    return {name: value for name, value in found[0].items() if name != "name"}


def binding_states(judged, every, point):
    """The states of a pulse that CI's one-point check runs: of each state's two starts the one whose fit, the
    largest over the criteria, binds at the point; the DC start where the two are equal."""
    from ..liberty import axis

    def fitted(state):
        return max(float(axis.curve(curves[state.name][1], curves[state.name][2])([point])[0]) for *_, curves in judged)

    found = [state for state in every if state.start == "dc" and fitted(state) >= fitted(state.twin("conditioned"))]
    found += [state for state in every if state.start == "conditioned" and fitted(state) > fitted(state.twin("dc"))]
    return found


def check_prefix(folder, record_key, number):
    return Path(folder) / f"{record_key.replace(':', '_')}_check{number}"


def condition_cell_pulses(kit_name, corner, criteria, cell_name, pins, folder, gate=None):
    """The conditionings that CI's one-point checks of a cell's pulse-width tables will start from, simulated
    together in one deck where their folders do not hold them yet, so that the cell loads the models once for them
    instead of once a state."""
    from ..measure import condition, pulse

    items = []
    path, ports, text = direct_netlist(kit_name, cell_name, folder)
    for pin, high in pins:
        found = pulse_tables(kit_name, corner, criteria, cell_name, pin, high, scope="one")
        if not found["judged"]:
            continue
        every = pulse.states(found["role"])[(pin, high)]
        chosen = binding_states(found["judged"], every, found["points"][0])
        for number, state in enumerate(every):
            if state in chosen and state.start == "conditioned":
                phases = stated_phases(found["cell"], state, found["stated"])
                conditioning = pulse.conditioning(found["header"], found["cell"], str(path), text, ports, state, phases)
                items.append((conditioning, Path(f"{check_prefix(folder, found['key'], number)}_condition")))
    with contextlib.ExitStack() as held:
        for _, where in sorted(items, key=lambda item: str(item[1])):
            with LOCK:
                guard = CONDITIONING_LOCKS.setdefault(str(where), threading.Lock())
            held.enter_context(guard)
        condition.run_together(items, Path(folder) / "conditionings", gate)
    return len(items)


def replay_cell_pulses(kit_name, corner, criteria, cell_name, pins, folder, gate=None):
    """CI's one-point checks of every pulse-width table of one cell, their conditionings simulated together first."""
    count = condition_cell_pulses(kit_name, corner, criteria, cell_name, pins, folder, gate)
    print(f"replay {kit_name} {corner} {cell_name}: {count} pulse conditionings, those not held yet in one deck", flush=True)
    found = []
    for pin, high in pins:
        found += replay_pulse(kit_name, corner, criteria, cell_name, pin, high, folder, gate, scope="one")
    return found


def check_pulse(header, cell, role, pin, high, judged, point, path, text, ports, folder, record_key, gate=None, make_bench=None,
                stated=None, make_start=None):
    """CI's one-point replay of a pulse-width table: the library's width holds within PULSE_BOUND_PS when every state
    passes a pulse that much wider and some state fails one that much narrower, which is the search's verdict on the
    largest of the states without its figure. Each pulse is run from the start whose fit binds at the point: the
    wider pulse in every state and criterion, the narrower one in the states of widest fit first until one fails it,
    and a reference under pushout from the DC start."""
    from ..liberty import axis
    from ..measure import pulse
    from ..measure.search import SearchError

    unit = header.time_unit / 1e-12
    widths = {chosen.name: float(np.interp(point, index, row)) * unit for chosen, _, index, row, _ in judged}
    wider = {name: {} for name in widths}
    narrower = {name: {} for name in widths}
    every = pulse.states(role)[(pin, high)]
    binding = binding_states(judged, every, point)

    # the widest fit first, so that the narrower pulse of a criterion runs only until one state fails it
    def fitted(state, curves):
        return float(axis.curve(curves[state.name][1], curves[state.name][2])([point])[0])

    order = sorted(range(len(every)), key=lambda number: -max(fitted(every[number], curves) for *_, curves in judged))
    for number in order:
        state = every[number]
        if state not in binding:
            continue
        prefix = check_prefix(folder, record_key, number)
        initial = (make_start or pulse_start)(header, cell, path, text, ports, state, stated or {}, Path(f"{prefix}_condition"),
                                              gate)
        bench = (make_bench or pulse.Bench)(header, cell, str(path), ports, state, initial=initial)
        sessions = [bench.start(prefix, gate)]
        try:
            reference = None
            for chosen, label, *_ in judged:
                if chosen.kind == "pushout" and reference is None:
                    twin = bench.reference_bench()
                    if twin is not bench:
                        sessions.append(twin.start(Path(f"{prefix}_reference"), gate))
                    reference = twin.reference(sessions[-1], point, gate)
                fraction = chosen.fraction if chosen.kind == "pushout" else None
                for found, width in ((wider, widths[chosen.name] + PULSE_BOUND_PS), (narrower, widths[chosen.name] - PULSE_BOUND_PS)):
                    if found is narrower and not all(narrower[chosen.name].values()):
                        continue
                    run = bench.run(sessions[0], point, width, gate)
                    found[chosen.name][state.name] = pulse.passes(state, run, fraction, reference) if fraction else pulse.passes(state, run)
            for started in sessions:
                started.close()
        except SearchError as error:
            for started in sessions:
                started.kill()
            raise ReplayError(f"{record_key} {state.name}: {error}") from None
    entries = []
    for chosen, label, *_ in judged:
        holds = all(wider[chosen.name].values()) and not all(narrower[chosen.name].values())
        verdict = "ok" if holds else "miss"
        print(f"replay {verdict}: {label} at {point:.5g} ns: library {widths[chosen.name]:.3f} ps, each state from its binding "
              f"start; +{PULSE_BOUND_PS:g} ps passes in "
              + ", ".join(f"{state} {'yes' if passed else 'no'}" for state, passed in wider[chosen.name].items())
              + f"; -{PULSE_BOUND_PS:g} ps passes in "
              + ", ".join(f"{state} {'yes' if passed else 'no'}" for state, passed in narrower[chosen.name].items())
              + "".join(f", {state.name} not run" for state in binding if state.name not in narrower[chosen.name]), flush=True)
        entries.append({"label": label, "kit": label.split()[0], "corner": label.split()[1], "criterion": chosen.name,
                        "cell": label.split()[3], "class": "pulse check", "table": record_key, "point": [point],
                        "library_ps": widths[chosen.name], "bound_ps": PULSE_BOUND_PS, "pass": holds,
                        "wider": wider[chosen.name], "narrower": narrower[chosen.name]})
    return entries


STEP_CHECK_PS = 0.7


def replay_step(kit_name, corner, chosen, cell_name, folder, gate=None, binding=False):
    """The first replay point of recovery at 0.7 ps as well as 1 ps: the time step's share of the error budget."""
    found = []
    for step in (constraint.STEP_PS, STEP_CHECK_PS):
        for entry in replay_constraint(kit_name, corner, chosen, cell_name, "recovery", Path(folder) / "step", gate,
                                       step_ps=step, count=1, binding=binding):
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


def run(kits, corners, cells, criteria, only=None, workers=None, scope="full", record=False, starts=plan.STARTS,
        binding=False, passed=()):
    """Replay the committed libraries of the selection: scope full draws POINTS_PER_TABLE points a table and runs
    the step check, scope one a single point in the last interval of both axes; only picks recovery, removal or
    step, and starts the constraint variants searched (of those, scope one runs the one that binds). binding runs
    the full scope's points from the start that binds at each, as CI does; make publish searches both. With record,
    each library's figures are written beside it and the misses returned, not raised. passed names the cells
    (KIT/CELL) that another replay of the same run covers in full, which this one leaves out and says so."""
    from concurrent.futures import ThreadPoolExecutor

    from .. import measure

    if scope not in SCOPES:
        raise ReplayError(f"unknown replay scope {scope!r}: {' or '.join(SCOPES)}")
    if record and scope != "full":
        raise ReplayError("only the full replay records its figures beside the libraries")
    if not starts or set(starts) - set(plan.STARTS):
        raise ReplayError(f"unknown starts {list(starts)}: choose from {', '.join(plan.STARTS)}")
    if record and (set(starts) != set(plan.STARTS) or binding):
        raise ReplayError("a replay that records its figures must search both starts at every point")
    only = set(only or ("recovery", "removal", "step", "pulse"))
    unknown = only - {"recovery", "removal", "step", "pulse"}
    if unknown:
        raise ReplayError(f"unknown arcs to replay: {', '.join(sorted(unknown))}")
    skipped = set()
    for name in passed:
        kit_name, _, short = name.partition("/")
        if kit_name not in kits or short not in plan.cells_in(kit_name, cells):
            raise ReplayError(f"{name} is not a cell of this replay's selection, so it cannot be passed over")
        skipped.add((kit_name, short))
    tasks = []
    for kit_name in kits:
        for corner in corners:
            for short in plan.cells_in(kit_name, cells):
                cell_name = plan.full_name(kit_name, short)
                if (kit_name, short) in skipped:
                    print(f"replay passed over: {kit_name} {corner} {cell_name}, which another replay of this run covers in full")
                    continue
                if plan.passed_over(kit_name, corner, cell_name, "replay"):
                    continue
                if "pulse" in only:
                    from ..measure import pulse
                    role = plan.role(plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name)))
                    folder = REPLAY / scope / kit_name / corner / "pulse" / cell_name
                    if scope == "one":
                        tasks.append((replay_cell_pulses, (kit_name, corner, criteria, cell_name, list(pulse.states(role)),
                                                           folder, measure.Gate()), {}))
                    else:
                        for pin, high in pulse.states(role):
                            tasks.append((replay_pulse, (kit_name, corner, criteria, cell_name, pin, high, folder, measure.Gate()),
                                          {"scope": scope, "binding": binding}))
                tables = [(chosen, arc) for chosen in criteria for arc in plan.CONSTRAINT_ARCS if arc in only]
                if scope == "one" and tables:
                    tasks.append((replay_cell, (kit_name, corner, cell_name, tables, measure.Gate()), {"starts": starts}))
                for number, chosen in enumerate(criteria):
                    folder = REPLAY / scope / kit_name / corner / chosen.name / cell_name
                    if scope == "full":
                        for arc in plan.CONSTRAINT_ARCS:
                            if arc in only:
                                tasks.append((replay_constraint, (kit_name, corner, chosen, cell_name, arc, folder, measure.Gate()),
                                              {"scope": scope, "starts": starts, "binding": binding}))
                    if "step" in only and scope == "full" and number == 0:
                        tasks.append((replay_step, (kit_name, corner, chosen, cell_name, folder, measure.Gate()),
                                      {"binding": binding}))
    if not tasks:
        raise ReplayError("nothing was selected to replay")
    measure.SESSIONS = measure.threading.BoundedSemaphore(workers or measure.cores())
    done, failures = [], []
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = [(task, pool.submit(task[0], *task[1], **task[2])) for task in tasks]
        for task, future in futures:
            try:
                done.append(future.result())
            except Exception as error:
                failures.append(f"{task[0].__name__} {' '.join(str(part) for part in task[1][:6])}: {error}")
                print(f"replay FAILED: {failures[-1]}", flush=True)
    results = [entry for found in done for entry in found if entry["class"] != "step"]
    steps = [entry for found in done for entry in found if entry["class"] == "step"]
    REPLAY.mkdir(parents=True, exist_ok=True)
    (REPLAY / f"{scope}.json").write_text(json.dumps({"entries": results, "steps": steps}, indent=1) + "\n")
    misses = [result for result in results if not result.get("omitted") and not result["pass"]]
    for kind, error in sorted(worst(results).items()):
        print(f"replay worst {kind}: {error:.3f} ps")
    if not results or all(result.get("omitted") for result in results):
        raise ReplayError(f"{len(failures)} of {len(tasks)} replays could not run: {failures[0]}" if failures
                          else "nothing was replayed: every selected arc is left out of its library")
    for result in misses:
        print(f"replay miss: {result['label']}")
    if record:
        for path in write_records(results, steps, scope):
            print(f"replay figures: {path}")
        print(f"replay recorded: {len(results)} entries, {len(misses)} beyond their bound")
    # the tables that did replay keep their figures, and the run still fails
    if failures:
        raise ReplayError(f"{len(failures)} of {len(tasks)} replays could not run: {failures[0]}")
    if record:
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
