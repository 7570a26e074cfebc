"""The proof of the asynchronous pin's releasing-level min_pulse_width: the full replay that make publish runs, which
searches every state at transitions that no measured axis holds and holds the written table within 2 ps; CI's check
of each committed table at one transition in its last interval, by two runs at the recorded placement; and the
report of every state's widths and placements"""

import json
import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import kit, netlist, plan
from ..measure import dependent, releasing
from ..measure.search import SearchError
from . import corner, replay, report

FOLDER = plan.BUILD / "replay" / "releasing"
BOUND_PS = 2.0
FULL_POINTS = 2


class ReleasingProofError(plan.PlanError):
    pass


def record_key(role):
    from ..liberty import writer
    return writer.pulse_key(role.async_pin, True)


class Table:
    """One committed releasing-level table: its library, the kit's cell, the written index and widths (ps), its
    record in the grids file and the measurement it was modelled from."""

    def __init__(self, kit_name, corner_name, chosen, cell_name):
        self.kit, self.corner, self.chosen, self.cell_name = kit_name, corner_name, chosen, cell_name
        self.library = plan.committed_path(kit_name, corner_name, chosen)
        self.header = kit.load_header(plan.header_path(kit_name, corner_name))
        self.cell = plan.read_json(plan.kit_cell_path(kit_name, corner_name, cell_name))
        self.role = plan.role(self.cell)
        self.key = record_key(self.role)
        self.label = f"{kit_name} {corner_name} {chosen.name} {cell_name} {self.key}"
        grids = replay.library_grids(self.library).get(cell_name)
        if grids is None or self.key not in grids:
            raise ReleasingProofError(f"{self.label}: the library's grids do not list this table")
        self.record = grids[self.key]
        tables = replay.library_tables(self.library, cell_name)
        found = tables.get((self.role.async_pin, self.role.async_pin, "min_pulse_width", "rise_constraint"))
        self.written = found is not None
        if self.written == ("left_out" in self.record):
            raise ReleasingProofError(f"{self.label}: the library " + ("holds the table and its record says it was left out"
                                                                       if self.written else "lacks the table and its record gives no reason"))
        if self.written:
            unit = self.header.time_unit / 1e-12
            self.index, self.values = list(found[0]), [value * unit for value in found[2][0]]
            self.measured = json.loads(plan.measured_path(self.library).read_text())[cell_name].get("releasing")
            if self.measured is None:
                raise ReleasingProofError(f"{self.label}: the committed measurements hold no releasing-level widths")

    def reading(self, y):
        if not self.index[0] <= y <= self.index[-1]:
            raise ReleasingProofError(f"{self.label}: {y:g} ns lies outside the written index")
        return float(np.interp(y, self.index, self.values))

    def states(self):
        """{state name: its record entry (axis, values_ps, variant, clock_ns, placements)}."""
        return self.record["states"]


def tables_of(kits, corner_name, criteria, cells):
    found = []
    for kit_name in kits:
        for short in plan.sequential(kit_name, corner_name, cells, "releasing"):
            for chosen in criteria:
                found.append(Table(kit_name, corner_name, chosen, plan.full_name(kit_name, short)))
    return found


def check_point(table):
    """(transition, state name, (lead, lag), measured width) of CI's check: the greatest transition inside the last
    interval of the kit's index that every state searched, and there the state with the largest width, the first
    in sorted order among equals."""
    kit_axis = sorted({x for state in table.states().values() for x in state["kit_axis"]})
    if len(kit_axis) < 2:
        raise ReleasingProofError(f"{table.label}: the record gives no kit index of two points or more")
    placements = {}
    for name, state in sorted(table.states().items()):
        for y, lead, lag, _ in state["placements"]:
            placements.setdefault(y, {})[name] = (lead, lag)
    low, high = kit_axis[-2], kit_axis[-1]
    inside = sorted(y for y in placements if low < y < high and len(placements[y]) == len(table.states()))
    if not inside:
        raise ReleasingProofError(f"{table.label}: no transition inside the last interval ({low:g}, {high:g}) ns was "
                                  "searched in every state")
    y = inside[-1]
    widths = {name: lead + lag for name, (lead, lag) in placements[y].items()}
    name = max(sorted(widths), key=lambda name: widths[name])
    return y, name, placements[y][name], widths[name]


class Cell:
    """The netlist, ports and starts of one cell, and a bench maker for its dependent deck."""

    def __init__(self, kit_name, corner_name, cell_name):
        self.header = kit.load_header(plan.header_path(kit_name, corner_name))
        self.cell = plan.read_json(plan.kit_cell_path(kit_name, corner_name, cell_name))
        self.text = plan.netlist_path(kit_name, cell_name).read_text()
        self.ports = netlist.ports(netlist.subckt_lines(self.text, cell_name))
        self.initial = corner.starts(kit_name, corner_name, cell_name)

    def bench(self, variant):
        if variant not in self.initial:
            raise ReleasingProofError(f"{self.cell['name']}: the committed measurements hold no start {variant}")
        return dependent.Bench(self.header, self.cell, "../../cell.spice", self.ports, variant=variant,
                               initial=self.initial[variant])


def judge_of(chosen, reference):
    if chosen.kind == "pushout":
        return lambda run: dependent.passes(run, chosen.fraction, reference)
    return lambda run: dependent.passes(run)


def check_cell(tables, folder, gate=None, say=print):
    """CI's check of one cell's committed tables (one a criterion): at the check point, the binding state's
    placement (lead, lag) shifted in lead so that the sum is the library's width + 2 ps must store under the
    library's criterion, and at the width - 2 ps must not."""
    cell = Cell(tables[0].kit, tables[0].corner, tables[0].cell_name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(cell.text)
    sessions, rows = {}, []
    try:
        for table in tables:
            y, name, (lead, lag), width = check_point(table)
            state = table.states()[name]
            variant = state["variant"]
            if variant not in sessions:
                sessions[variant] = releasing.Session(cell.bench, releasing.State(table.role.async_pin, variant,
                                                                                  state["clock_ns"]),
                                                      folder / variant, gate)
            session = sessions[variant]
            ramps = session.bench.point_ramps(state["clock_ns"], y)
            reference = session.reference(ramps) if table.chosen.kind == "pushout" else None
            judge = judge_of(table.chosen, reference)
            library = table.reading(y)
            wider = judge(session.simulate(ramps, library + BOUND_PS - lag, lag))
            narrower = judge(session.simulate(ramps, library - BOUND_PS - lag, lag))
            verdict = "holds" if wider and not narrower else "miss"
            rows.append({"label": table.label, "transition_ns": y, "state": name, "lead_ps": lead, "lag_ps": lag,
                         "measured_ps": width, "library_ps": library, "wider_stores": wider, "narrower_stores": narrower,
                         "verdict": verdict})
            say(f"releasing check {verdict}: {table.label} at {y:.4g} ns, {name}, lag {lag:.1f} ps: library {library:.2f} ps, "
                f"+{BOUND_PS:g} ps {'stores' if wider else 'does not store'}, -{BOUND_PS:g} ps "
                f"{'stores' if narrower else 'does not store'}")
        for session in sessions.values():
            session.close()
    except Exception:
        for session in sessions.values():
            session.kill()
        raise
    return rows


def full_cell(tables, folder, gate=None, say=print, count=FULL_POINTS):
    """The full replay of one cell's committed tables: at count transitions that no measured axis holds (drawn from
    a fixed seed, the first in the last interval), every state's least sum searched in full under every criterion
    from shared runs, and the largest held to the library's linear reading within 2 ps."""
    from ..measure import releasing_seeds
    first = tables[0]
    cell = Cell(first.kit, first.corner, first.cell_name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(cell.text)
    axes = [state["axis"] for table in tables for state in table.states().values()]
    points = replay.draw_axis(f"{first.kit} {first.corner} {first.cell_name} {first.key}", first.index,
                              replay.forbidden(axes, lines=sorted({x for table in tables for x in table.index})), count)
    criteria = [table.chosen for table in tables]
    seeds, _ = releasing_seeds(first.kit, first.corner, first.cell_name, criteria, first.role)
    states = releasing.states(cell.cell)
    direct = {}

    def one(number, state):
        session = releasing.Session(cell.bench, state, folder / f"state{number}", gate)
        try:
            found = {y: releasing.measure_point(session, criteria, y, seeds, None, f"{first.kit} {first.cell_name} ")[0]
                     for y in points}
            session.close()
        except Exception:
            session.kill()
            raise
        return state, found

    # each state in its own session and thread; the gate bounds the transients that run at once
    with ThreadPoolExecutor(max_workers=len(states)) as pool:
        futures = [pool.submit(one, number, state) for number, state in enumerate(states)]
    for future in futures:
        state, found = future.result()
        for y, placements in found.items():
            for name, placement in placements.items():
                direct.setdefault((name, y), {})[state.name] = placement
    entries = []
    for table in tables:
        for y in points:
            widths = direct[table.chosen.name, y]
            name, placement = releasing.largest(widths)
            library = table.reading(y)
            error = library - placement.width
            verdict = "ok" if abs(error) <= BOUND_PS else "miss"
            say(f"releasing replay {verdict}: {table.label} at {y:.5g} ns: direct {placement.width:.3f} ps ({name}, lead "
                f"{placement.lead:.1f}, lag {placement.lag:.1f} ps), library {library:.3f} ps, error {error:+.3f} ps")
            entries.append({"table": table, "point": [y], "direct_ps": placement.width, "library_ps": library,
                            "error_ps": error, "pass": verdict == "ok", "binding": name,
                            "placement": [placement.lead, placement.lag],
                            "states_ps": {state: found.width for state, found in widths.items()}})
    return entries


def run_cells(job, tables, workers, say=print):
    """job(tables of one cell, folder, gate, say) for every cell of the written tables, a thread each."""
    from ..measure import cores
    written = [table for table in tables if table.written]
    for table in tables:
        if not table.written:
            say(f"releasing passed over: {table.label} is left out of the written library ({table.record['left_out']})")
    if not written:
        raise ReleasingProofError("no releasing-level table is written in the selected libraries")
    cells = {}
    for table in written:
        cells.setdefault((table.kit, table.corner, table.cell_name), []).append(table)
    gate = threading.BoundedSemaphore(workers or cores())
    with ThreadPoolExecutor(max_workers=len(cells)) as pool:
        futures = {key: pool.submit(job, found, FOLDER / job.__name__ / key[0] / key[1] / key[2], gate, say)
                   for key, found in cells.items()}
    failures = [f"{' '.join(key)}: {future.exception()}" for key, future in futures.items() if future.exception()]
    if failures:
        raise ReleasingProofError(f"{len(failures)} of {len(cells)} cells could not run: " + "; ".join(failures))
    return [row for future in futures.values() for row in future.result()]


def write_records(entries):
    """Each committed library's releasing replay figures, beside it, with the fingerprint of each table's
    measurement, so that the writer leaves out a table whose replay missed."""
    from ..liberty import writer
    libraries = {}
    for entry in entries:
        table = entry["table"]
        cell = libraries.setdefault(table.library, {}).setdefault(table.cell_name, {"tables": {}})
        found = cell["tables"].setdefault(table.key, {"points": [], "fingerprint": writer.fingerprint(table.measured)})
        found["points"].append({key: entry[key] for key in ("point", "direct_ps", "library_ps", "error_ps", "binding",
                                                            "placement", "states_ps")})
        found["worst_error_ps"] = max(abs(point["error_ps"]) for point in found["points"])
        found["pass"] = found["worst_error_ps"] <= BOUND_PS
    paths = []
    for library, cells in sorted(libraries.items()):
        target = plan.releasing_replayed_path(library)
        kept = json.loads(target.read_text())["cells"] if target.exists() else {}
        kept.update(cells)
        target.write_text(json.dumps({"scope": "full", "bound_ps": BOUND_PS, "points_per_table": FULL_POINTS,
                                      "commit": report.git_commit(), "cells": kept}, indent=1, sort_keys=True) + "\n")
        paths.append(target)
    return paths


def replay_stage(arguments):
    """lirem releasing-replay --scope full (make publish), which leaves a table that misses out of its library, or
    --scope one (CI), which fails on a miss; either fails where it cannot run."""
    started = time.monotonic()
    criteria = [plan.criterion(name, arguments.fraction) for name in arguments.criteria]
    for corner_name in arguments.corners:
        tables = tables_of(arguments.kits, corner_name, criteria, arguments.cells)
        if arguments.scope == "full":
            entries = run_cells(full_cell, tables, arguments.jobs)
            for path in write_records(entries):
                print(f"releasing replay figures: {path}")
            misses = [entry for entry in entries if not entry["pass"]]
            worst = max(entries, key=lambda entry: abs(entry["error_ps"]))
            print(f"releasing replay {corner_name} (full): {len(entries)} points, worst {worst['error_ps']:+.2f} ps "
                  f"({worst['table'].label}), {len(misses)} beyond {BOUND_PS:g} ps, "
                  f"{(time.monotonic() - started) / 60:.1f} min", flush=True)
            # a table that missed is left out of its library, as the constraint replay leaves its misses out, and
            # make omitted then needs its row in signoff/pending
            from ..liberty import merge
            for library in sorted({(entry["table"].kit, entry["table"].corner, entry["table"].chosen.name) for entry in misses}):
                kit_name, corner, name = library
                chosen = plan.criterion(name)
                cells = sorted(merge.committed_measurements(kit_name, corner, chosen))
                merge.remodel(kit_name, corner, chosen, cells)
                print(f"publish {kit_name} {corner} {name}: {merge.publish(kit_name, corner, chosen, plan.REMODEL)}, with the "
                      "releasing-level tables that missed left out")
            for entry in misses:
                print(f"releasing replay miss: {entry['table'].label} at {entry['point'][0]:.4g} ns: "
                      f"{entry['error_ps']:+.2f} ps")
        else:
            rows = run_cells(check_cell, tables, arguments.jobs)
            misses = [row for row in rows if row["verdict"] != "holds"]
            print(f"releasing check {corner_name} (one): {len(rows)} tables, {len(misses)} missed, "
                  f"{(time.monotonic() - started) / 60:.1f} min", flush=True)
            if misses:
                raise ReleasingProofError("releasing check misses: " + "; ".join(
                    f"{row['label']} at {row['transition_ns']:.4g} ns: +{BOUND_PS:g} ps "
                    f"{'stores' if row['wider_stores'] else 'does not store'}, -{BOUND_PS:g} ps "
                    f"{'stores' if row['narrower_stores'] else 'does not store'}" for row in misses))


# The report

REPORT = "reports/releasing_{corner}.md"


def kit_asserting(table, y):
    """The kit's asserting-level (fall_constraint) min_pulse_width of the pin at transition y, in ps, or None."""
    unit = table.header.time_unit / 1e-12
    for arc in kit.find_arc(table.cell, table.role.async_pin, table.role.async_pin, "min_pulse_width"):
        found = arc["tables"].get("fall_constraint")
        if found and found["index_1"][0] <= y <= found["index_1"][-1]:
            return float(np.interp(y, found["index_1"], found["values"][0])) * unit
    return None


def report_lines(table):
    """One table's lines: at each transition of the kit's index, every state's width and placement, the largest, the
    written width there and the kit's asserting-level width beside it."""
    states = table.states()
    names = sorted(states, key=lambda name: (states[name]["variant"], states[name]["clock_ns"]))
    kit_axis = sorted({x for name in names for x in states[name]["kit_axis"]})
    lines = [f"### {table.kit} {table.cell_name.split('__')[-1]}, {table.chosen.describe()}", "",
             "| pin transition (ns) | " + " | ".join(names) + " | largest | written | kit asserting-level |",
             "|---" * (len(names) + 4) + "|"]
    for y in kit_axis:
        cells, widths = [], {}
        for name in names:
            found = [entry for entry in states[name]["placements"] if math.isclose(entry[0], y, rel_tol=1e-9)]
            if not found:
                raise ReleasingProofError(f"{table.label}: {name} was not searched at {y:g} ns of the kit's index")
            _, lead, lag, method = found[0]
            widths[name] = lead + lag
            cells.append(f"{lead + lag:.1f} ({lead:.1f} + {lag:.1f}, {method})")
        binding = max(sorted(widths), key=lambda name: widths[name])
        theirs = kit_asserting(table, y)
        lines.append(f"| {y:g} | " + " | ".join(cells) + f" | {widths[binding]:.1f} ({binding}) | {table.reading(y):.1f} | "
                     + (f"{theirs:.1f}" if theirs is not None else "none") + " |")
    replayed = json.loads(plan.releasing_replayed_path(table.library).read_text()).get("cells", {}).get(
        table.cell_name, {}).get("tables", {}).get(table.key) if plan.releasing_replayed_path(table.library).exists() else None
    from ..liberty import writer
    if replayed and replayed.get("fingerprint") == writer.fingerprint(table.measured):
        lines += ["", f"Full replay: {len(replayed['points'])} unseen transitions, worst error {replayed['worst_error_ps']:.2f} ps "
                  "(library minus direct): " + "; ".join(f"{point['point'][0]:.4g} ns {point['error_ps']:+.2f} ps"
                                                         for point in replayed["points"])]
    else:
        lines += ["", "Full replay: none of this measurement yet."]
    return lines + [""]


def write_report(arguments):
    criteria = [plan.criterion(name, arguments.fraction) for name in arguments.criteria]
    for corner_name in arguments.corners:
        tables = tables_of(arguments.kits, corner_name, criteria, arguments.cells)
        lines = ["# The releasing-level min_pulse_width of the asynchronous pins", "",
                 f"Written by `lirem releasing-report` (make publish) at commit {report.git_commit()} from the measurements "
                 "committed in lib/ beside each library. Each cell's asynchronous pin is released at lead L before an active "
                 "clock edge and asserted again at lag R after it, in one dependent deck, and the width is the least L + R at "
                 "which that edge still stores under the library's criterion: the knee (the least R at which a release at the "
                 f"independent recovery stores) where runs {releasing.CONFIRM_PS:g} ps either side, with a sum "
                 f"{releasing.MARGIN_PS:g} ps narrower, do not store (method knee), and otherwise a golden-section search on R "
                 f"to {releasing.LAG_TOLERANCE_PS:g} ps with the least L searched at each R to {releasing.RESOLUTION_PS:g} ps "
                 "(method search). Each cell of the table gives the width in ps as lead + lag. The states are each start at "
                 "each of the kit's clock transitions (ns); the library writes the largest at every transition on the written "
                 "axis. The kit gives the asserting level only, beside it here.", ""]
        left = []
        for table in tables:
            if table.written:
                lines += report_lines(table)
            else:
                left.append(f"- {table.label}: {table.record['left_out']}")
        if left:
            lines += ["## Not written", ""] + left + [""]
        path = Path(REPORT.format(corner=corner_name))
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines))
        print(f"releasing report: {path}")
