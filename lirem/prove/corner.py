"""The corner case of dependent recovery and removal: at each of the kit's grid points of a cell's recovery table,
one run with the asynchronous pin released exactly at the library's recovery and asserted again exactly at its
removal, from every start the library was measured from; the same from the kit's own tables, each kit value first
run alone; and the shortfall of every own joint run that fails"""

import csv
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, netlist, plan
from ..liberty import table as lookup
from ..measure import constraint, dependent
from ..measure.search import SearchError
from . import replay, report

FOLDER = plan.BUILD / "dependent" / "corner"
CSV_PATH = Path("reports/corner_case.csv")
REPORT_PATH = Path("reports/corner_case.md")
COLUMNS = ["kit", "cell", "level", "start", "set", "clock_ns", "release_ns", "lead_ps", "lag_ps", "verdict", "q_peak",
           "pin_peak", "delay_ps", "reference_ps", "pushout", "shortfall", "shortfall_ps", "note"]


class CornerError(plan.PlanError):
    pass


def library_values(kit_name, corner, chosen, cell_name, role):
    """{arc: (index_1, index_2, values in ps)} of the cell's recovery and removal in one committed library."""
    path = plan.committed_path(kit_name, corner, chosen)
    tables = replay.library_tables(path, cell_name)
    unit = kit.load_header(plan.header_path(kit_name, corner)).time_unit / 1e-12
    found = {}
    for arc in plan.CONSTRAINT_ARCS:
        key = (role.async_pin, role.clock, f"{arc}_{role.timing_suffix}", "rise_constraint")
        if key not in tables:
            raise CornerError(f"{path.name}: {cell_name} has no {arc}_{role.timing_suffix} table")
        index_1, index_2, values = tables[key]
        found[arc] = (index_1, index_2, [[value * unit for value in row] for row in values])
    return found


def read(values, x, y):
    index_1, index_2, rows = values
    return lookup.bilinear(index_1, index_2, rows, x, y)


def kit_values(cell, role, header):
    """{arc: (index_1, index_2, values in ps)} of the kit's own recovery and removal of the cell."""
    unit = header.time_unit / 1e-12
    found = {}
    for arc in plan.CONSTRAINT_ARCS:
        _, table = constraint.constraint_table(cell, role, arc)
        found[arc] = (table["index_1"], table["index_2"], [[value * unit for value in row] for row in table["values"]])
    return found


def starts(kit_name, corner, cell_name):
    """{variant: node voltages or None} of every start that the committed pass-fail library's recovery was measured
    from, read from its measurements."""
    path = plan.measured_path(plan.committed_path(kit_name, corner, plan.criterion("passfail")))
    measured = json.loads(path.read_text())
    if cell_name not in measured:
        raise CornerError(f"{path}: no measurements of {cell_name}")
    found = {}
    for variant, part in measured[cell_name]["constraints"]["recovery"]["variants"].items():
        start = part["summary"].get("start")
        if not start or start.get("name") != plan.start_of(variant):
            raise CornerError(f"{path}: {cell_name} {variant} does not state its start")
        if start["name"] == "conditioned" and not start.get("volts"):
            raise CornerError(f"{path}: {cell_name} {variant} holds no node voltages of its conditioning")
        found[variant] = start.get("volts") if start["name"] == "conditioned" else None
    return found


def classify(rec_alone, rem_alone, joint):
    """The kit set's verdict at a point: the joint run's, where the kit's recovery stores alone and its removal,
    run alone as a release at that lag, does not; else undecided, naming what failed alone."""
    failed = ([] if rec_alone else ["recovery alone does not store"]) + ([] if not rem_alone else ["removal alone stores"])
    if failed:
        return "undecided", "; ".join(failed)
    return ("stores" if joint else "fails"), ""


def run_level(kit_name, corner, cell_name, level, criteria, folder, gate=None, say=print):
    """Rows of one cell at one SCE level (None for a cell without SCE), every start, every kit grid point."""
    header = kit.load_header(plan.header_path(kit_name, corner))
    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    role = plan.role(cell)
    text = plan.netlist_path(kit_name, cell_name).read_text()
    ports = netlist.ports(netlist.subckt_lines(text, cell_name))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(text)
    own = {chosen: library_values(kit_name, corner, chosen, cell_name, role) for chosen in criteria}
    theirs = kit_values(cell, role, header)
    points = [(x, y) for x in theirs["recovery"][0] for y in theirs["recovery"][1]]
    found = starts(kit_name, corner, cell_name)
    variants = [variant for variant in found if plan.level_of(variant) == level]
    variants.sort(key=lambda variant: plan.start_of(variant) != "dc")     # the DC start first, for the references
    if [plan.start_of(variant) for variant in variants] != ["dc", "conditioned"]:
        raise CornerError(f"{cell_name}: the starts at SCE level {level} are {variants}, not a DC and a conditioned one")
    references, rows = {}, []
    limits = dict(dependent.LIMITS)
    for variant in variants:
        bench = dependent.Bench(header, cell, "../cell.spice", ports, variant=variant, initial=found[variant])
        simulator = bench.start(folder / variant, gate)
        runs = {}

        def simulate(ramps, lead, lag):
            key = (ramps, dependent.rounded(lead), None if lag is None else dependent.rounded(lag))
            if key not in runs:
                runs[key] = bench.run(simulator, ramps, lead, lag, gate)
            return runs[key]

        try:
            for x, y in points:
                ramps = bench.point_ramps(x, y)
                if plan.start_of(variant) == "dc":
                    references[x, y] = bench.dependent_reference(simulator, ramps, gate)
                reference = references[x, y]
                base = {"kit": kit_name, "cell": cell_name, "level": level or "-", "start": plan.start_of(variant),
                        "clock_ns": x, "release_ns": y, "reference_ps": reference}
                for chosen in criteria:
                    fraction = chosen.fraction if chosen.kind == "pushout" else None
                    lead, lag = read(own[chosen]["recovery"], x, y), read(own[chosen]["removal"], x, y)

                    def judge(run, fraction=fraction, reference=reference):
                        return dependent.passes(run, fraction, reference)

                    rows.append(joint_row(base, f"own-{chosen.name}", lead, lag, simulate, ramps, judge, reference, limits,
                                          bench.latch))
                lead, lag = read(theirs["recovery"], x, y), read(theirs["removal"], x, y)
                alone_recovery = simulate(ramps, lead, None).stored
                alone_removal = simulate(ramps, -lag, None).stored
                closing = before_closing(bench.latch, lag)
                joint = None if closing else simulate(ramps, lead, lag)
                verdict, note = classify(alone_recovery, alone_removal, joint.stored if joint else False)
                if closing and verdict != "undecided":
                    verdict, note = "undecided", closing
                if verdict == "undecided":
                    passfail = own.get(plan.criterion("passfail"))
                    if passfail:
                        offsets = []
                        if not alone_recovery:
                            offsets.append(f"recovery {lead - read(passfail['recovery'], x, y):+.1f} ps from the library's")
                        if alone_removal:
                            offsets.append(f"removal {lag - read(passfail['removal'], x, y):+.1f} ps from the library's")
                        note += " (" + ", ".join(offsets) + ", pass-fail)"
                rows.append({**base, "set": "kit", "lead_ps": lead, "lag_ps": lag, "verdict": verdict,
                             "q_peak": joint.peak if joint else -1.0, "pin_peak": joint.pin_peak if joint else -1.0,
                             "delay_ps": joint.delay if joint else -1.0,
                             "pushout": joint.delay / reference - 1 if joint and joint.delay >= 0 else "", "shortfall": "",
                             "shortfall_ps": "", "note": note})
            simulator.close()
        except Exception:
            simulator.kill()
            raise
        say(f"corner {kit_name} {corner} {cell_name} {variant}: {len(points)} points, {len(runs)} transients")
    return rows


def before_closing(latch, lag):
    """The note of a latch's joint point whose lag lies before its closing edge, where the re-assertion never comes
    (design review TR-1), so that the point is not run; None otherwise."""
    if latch and lag < 0:
        return (f"the removal lies {-lag:.1f} ps before the closing edge, where a latch's re-assertion never comes, "
                "so the joint run is not made")
    return None


def joint_row(base, name, lead, lag, simulate, ramps, judge, reference, limits, latch=False):
    """The row of one own joint run, with its shortfall where it fails."""
    note = before_closing(latch, lag)
    if note:
        return {**base, "set": name, "lead_ps": lead, "lag_ps": lag, "verdict": "undecided", "q_peak": -1.0,
                "pin_peak": -1.0, "delay_ps": -1.0, "pushout": "", "shortfall": "", "shortfall_ps": "", "note": note}
    try:
        run = simulate(ramps, lead, lag)
    except dependent.decks.DeckError as error:
        raise CornerError(f"{base['cell']} {name} at ({base['clock_ns']:g}, {base['release_ns']:g}) ns: {error}") from None
    row = {**base, "set": name, "lead_ps": lead, "lag_ps": lag, "verdict": "stores" if judge(run) else "fails",
           "q_peak": run.peak, "pin_peak": run.pin_peak, "delay_ps": run.delay,
           "pushout": run.delay / reference - 1 if run.delay >= 0 else "", "shortfall": "", "shortfall_ps": "", "note": ""}
    if row["verdict"] == "fails":
        kind, value = dependent.shortfall(judge, lambda found_lead, found_lag: simulate(ramps, found_lead, found_lag),
                                          lead, lag, limits)
        row.update({"shortfall": kind, "shortfall_ps": value})
    return row


def task_key(kit_name, corner, cell_name, level, criteria):
    """A digest of what one task's rows follow from: the method's code and deck, the netlist, the libraries' and the
    kit's tables and the committed starts."""
    import hashlib
    import inspect

    from ..measure import search

    hashed = hashlib.sha256()
    # the code that makes the rows, and not the report's
    parts = [inspect.getsource(part) for part in (dependent, constraint, search, run_level, joint_row, before_closing,
                                                  classify, read, library_values, kit_values, starts)]
    parts += [(Path(dependent.decks.HERE) / "dependent.sp").read_text(), plan.netlist_path(kit_name, cell_name).read_text(),
              json.dumps(starts(kit_name, corner, cell_name), sort_keys=True), str(level)]
    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    parts += [json.dumps(library_values(kit_name, corner, chosen, cell_name, plan.role(cell))) for chosen in criteria]
    parts.append(json.dumps(kit_values(cell, plan.role(cell), kit.load_header(plan.header_path(kit_name, corner)))))
    for part in parts:
        hashed.update(part.encode())
        hashed.update(b"\0")
    return hashed.hexdigest()


def kept_level(kit_name, corner, cell_name, level, criteria, folder, gate, say):
    """run_level's rows, taken from folder/rows.json where its digest matches, and kept there otherwise."""
    key = task_key(kit_name, corner, cell_name, level, criteria)
    kept = folder / "rows.json"
    if kept.exists():
        found = json.loads(kept.read_text())
        if found.get("key") == key:
            say(f"corner {kit_name} {corner} {cell_name} {level or '-'}: reused ({key[:12]})")
            return found["rows"]
    rows = run_level(kit_name, corner, cell_name, level, criteria, folder, gate, say)
    kept.write_text(json.dumps({"key": key, "rows": rows}) + "\n")
    return rows


def run(kits, corner, cells, criteria, workers=1, say=print):
    """Every cell's rows, each SCE level of each cell and kit in its own task; a task that fails leaves the others'
    rows kept, and the run fails after all have ended."""
    from ..measure import Gate, cores
    import threading

    tasks = []
    for kit_name in kits:
        for short in cells:
            name = plan.full_name(kit_name, short)
            if not plan.kit_cell_path(kit_name, corner, name).exists() or plan.passed_over(kit_name, corner, name, "corner"):
                continue
            role = plan.role(plan.read_json(plan.kit_cell_path(kit_name, corner, name)))
            levels = sorted({plan.level_of(variant) for variant in plan.variants(role)}, key=str)
            tasks += [(kit_name, name, level) for level in levels]
    gate = threading.BoundedSemaphore(workers or cores())
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
        futures = [pool.submit(kept_level, task[0], corner, task[1], task[2], criteria,
                               FOLDER / task[0] / corner / task[1] / (task[2] or "-"), gate, say) for task in tasks]
    failures = []
    for task, future in zip(tasks, futures):
        if future.exception():
            failures.append(f"{task[0]} {task[1]} {task[2] or '-'}: {future.exception()}")
    if failures:
        raise CornerError(f"{len(failures)} of {len(tasks)} tasks failed: " + "; ".join(failures))
    return [row for future in futures for row in future.result()]


def write_csv(rows, path=CSV_PATH):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def read_csv(path=CSV_PATH):
    """The committed rows; a missing file, a missing column or an unreadable figure fails."""
    if not Path(path).exists():
        raise CornerError(f"{path} is missing: run make dependent")
    with open(path, newline="") as handle:
        found = list(csv.DictReader(handle))
    if not found:
        raise CornerError(f"{path} holds no rows")
    missing = set(COLUMNS) - set(found[0])
    if missing:
        raise CornerError(f"{path} lacks the columns {', '.join(sorted(missing))}")
    for number, row in enumerate(found, 2):
        try:
            for key in ("clock_ns", "release_ns", "lead_ps", "lag_ps", "q_peak", "pin_peak", "delay_ps", "reference_ps"):
                row[key] = float(row[key])
        except (TypeError, ValueError):
            raise CornerError(f"{path} line {number}: an unreadable figure") from None
        if row["verdict"] not in ("stores", "fails", "undecided"):
            raise CornerError(f"{path} line {number}: unknown verdict {row['verdict']!r}")
    return found


def cell_verdict(row):
    """One set's cell of the report's table."""
    if row["verdict"] == "undecided":
        return f"undecided: {row['note']}"
    found = f"{row['verdict']}, Q {float(row['q_peak']):.2f}"
    found += f", pin {float(row['pin_peak']):.2f}" if float(row["pin_peak"]) >= 0 else ", pin short of its thresholds"
    if row["pushout"] not in ("", None):
        found += f", pushout {100 * float(row['pushout']):+.1f}%"
    if row["shortfall"]:
        found += f", {row['shortfall']} {float(row['shortfall_ps']):+.1f} ps"
    return found


def write_report(rows, criteria, commit, elapsed_s, path=REPORT_PATH):
    """reports/corner_case.md from the rows: per kit, the table and the cells that fail each own set."""
    names = [f"own-{chosen.name}" for chosen in criteria]
    lines = ["# The corner case: recovery and removal met at once", "",
             f"Written by `make dependent` at commit {commit} ({len(rows)} rows in reports/corner_case.csv, "
             f"{elapsed_s / 60:.1f} min). For every cell of lib/tt, each kit and each start that its library was measured "
             "from (the DC point with the asynchronous pin asserted, and the conditioned start whose node voltages the "
             "committed measurements hold), at each grid point of the kit's recovery table: one transient with the "
             "asynchronous pin released exactly at the library's recovery before the active clock edge and asserted again "
             "exactly at its removal after it, read from the library of each criterion (the own sets), and one at the "
             "kit's recovery and removal (the kit set). Each kit value is first run alone on the same netlist: the release "
             "at the kit's recovery with no re-assertion must store, and a release at the kit's removal lag must not; "
             "where either fails the point reads undecided, with the failing value's offset from the library's pass-fail "
             "value. A run stores where Q crosses half after the clock edge (for a latch, after the release) and comes "
             "within 10% of the stored rail (for a latch, at or after the closing edge) with no fall back past half "
             "before it; under pushout its delay must also stay within (1 + f) of the independent recovery's reference, "
             "taken on the DC start. A failing own point gives its shortfall from a direct search at its slew pair: the "
             "lead still missing with the re-assertion at the removal, or, where a lead 1 ns longer stores nothing there, "
             "the extra lag. Q's peak is a fraction of its swing after the clock edge (for a latch, after the release), "
             "the pin's peak a fraction of the supply, and the pushout the delay over the reference, less one.", "",
             "The plain netlists carry no wiring parasitics, so the kit's values sit far from their boundaries here, and "
             "the kit set waits for the extracted netlists.", ""]
    for kit_name in sorted({row["kit"] for row in rows}):
        mine = [row for row in rows if row["kit"] == kit_name]
        lines += [f"## {kit_name}", ""]
        for name in names:
            failing = sorted({row["cell"] for row in mine if row["set"] == name and row["verdict"] == "fails"})
            count = sum(1 for row in mine if row["set"] == name and row["verdict"] == "fails")
            total = sum(1 for row in mine if row["set"] == name)
            lines.append(f"- {name}: " + (f"{', '.join(failing)} fail at {count} of {total} points." if failing
                                          else f"every cell stores at all {total} points."))
            for cell in failing:
                own = [row for row in mine if row["set"] == name and row["cell"] == cell]
                bad = [row for row in own if row["verdict"] == "fails"]
                shorts = {kind: max((float(row["shortfall_ps"]) for row in bad if row["shortfall"] == kind), default=None)
                          for kind in ("lead", "lag")}
                lines.append(f"  - {cell.split('__')[-1]}: {len(bad)} of {len(own)} points fail, Q's peak "
                             f"{min(float(row['q_peak']) for row in bad):.2f} to {max(float(row['q_peak']) for row in bad):.2f}; "
                             + ", ".join(f"{sum(1 for row in bad if row['shortfall'] == kind)} short of {kind}, at most "
                                         f"{value:+.1f} ps" for kind, value in shorts.items() if value is not None) + ".")
        undecided = sum(1 for row in mine if row["set"] == "kit" and row["verdict"] == "undecided")
        total = sum(1 for row in mine if row["set"] == "kit")
        kit_failing = sorted({row["cell"] for row in mine if row["set"] == "kit" and row["verdict"] == "fails"})
        lines.append(f"- kit: {undecided} of {total} points undecided" + (f"; {', '.join(kit_failing)} fail where decided."
                                                                           if kit_failing else "."))
        lines += ["", "| cell | SCE | start | clock, release (ns) | " + " | ".join(names) + " | kit |",
                  "|---|---|---|---|" + "---|" * (len(names) + 1)]
        keyed = {}
        for row in mine:
            keyed.setdefault((row["cell"], row["level"], row["start"], float(row["clock_ns"]), float(row["release_ns"])), {})[row["set"]] = row
        for (cell, level, start, x, y), sets in sorted(keyed.items(), key=lambda item: (item[0][0], item[0][1], item[0][2] != "dc",
                                                                                       item[0][3], item[0][4])):
            missing = [name for name in names + ["kit"] if name not in sets]
            if missing:
                raise CornerError(f"{cell} {start} at ({x:g}, {y:g}): no row of {', '.join(missing)}")
            lines.append(f"| {cell.split('__')[-1]} | {level} | {start} | {x:g}, {y:g} | "
                         + " | ".join(cell_verdict(sets[name]) for name in names) + f" | {cell_verdict(sets['kit'])} |")
        lines.append("")
    path.write_text("\n".join(lines))
    return path


def write(arguments):
    import time

    started = time.monotonic()
    criteria = [plan.criterion(name, arguments.fraction) for name in arguments.criteria]
    for corner in arguments.corners:
        rows = run(arguments.kits, corner, arguments.cells, criteria, arguments.jobs)
        write_csv(rows)
        found = read_csv()
        elapsed = time.monotonic() - started
        print(f"corner: {write_report(found, criteria, report.git_commit(), elapsed)}, {CSV_PATH}, {len(rows)} rows, "
              f"{elapsed / 60:.1f} min", flush=True)
