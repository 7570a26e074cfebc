"""Measurement jobs: decks, sessions and result files"""

import csv
import hashlib
import inspect
import json
import os
import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .. import kit, plan, session
from . import between, capacitance, condition, constraint, delay, pulse

KINDS = {"delay": delay, "capacitance": capacitance}

PRINT_LOCK = threading.Lock()

def cores():
    """The cores this process may run on, which a CPU affinity (taskset, a container) may limit below the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


# One ngspice process per core, whatever the jobs and their sessions
SESSIONS = threading.BoundedSemaphore(cores())


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


class Context:
    """What a job reads from the kit stage."""

    def __init__(self, job):
        self.header = kit.load_header(plan.header_path(job.kit, job.corner))
        self.cell = plan.read_json(plan.kit_cell_path(job.kit, job.corner, job.cell))
        path = plan.netlist_path(job.kit, job.cell)
        if not path.exists():
            raise plan.PlanError(f"{path} is missing: run the kit stage first (make kit)")
        self.netlist = path.read_text()
        from ..netlist import ports, subckt_lines
        self.ports = ports(subckt_lines(self.netlist, job.cell))


def digest(netlist_text, deck_text, header, settings):
    hashed = hashlib.sha256()
    for part in (netlist_text, deck_text, json.dumps(header.values, sort_keys=True), json.dumps(settings, sort_keys=True)):
        hashed.update(part.encode())
        hashed.update(b"\0")
    return hashed.hexdigest()


def write_atomic(path, text):
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def write_csv(path, columns, rows):
    garbled = [value for row in rows for value in row if isinstance(value, str) and ("," in value or "\n" in value)]
    if garbled:
        raise plan.PlanError(f"{path}: the field {garbled[0]!r} would break its csv row")
    lines = [",".join(columns)] + [",".join(f"{value:.9g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    write_atomic(path, "\n".join(lines) + "\n")


def read_result(folder, name="result.csv"):
    path = Path(folder) / name
    if not path.exists():
        raise plan.PlanError(f"{path} is missing: the measurement has not run")
    with open(path) as stream:
        return list(csv.DictReader(stream))


def method_source(module):
    """The code that turns a job's sessions into its result, so that a changed method measures again."""
    from . import grid, search
    parts = (module, grid, session) + ((search, condition) if module in (constraint, pulse) else ()) + ((between,) if module is delay else ())
    return "".join(inspect.getsource(part) for part in parts)


def prepared(job, **options):
    """(deck text, points, settings, digest) of a delay or capacitance job."""
    context = Context(job)
    module = KINDS[job.arc]
    deck, points, settings = module.render(job, context.header, context.cell, "cell.spice", context.ports, **options)
    key = digest(context.netlist, deck + method_source(module), context.header, settings)
    return context, module, deck, points, settings, key


def guarded(deck, folder, measures, progress=None):
    with SESSIONS:
        return session.run(deck, folder, measures, progress)


class Gate:
    """The shared count of running ngspice processes, read when entered, so that run_all may set it."""

    def __enter__(self):
        self.held = SESSIONS
        self.held.acquire()

    def __exit__(self, *exception):
        self.held.release()


def start_axes(job, source):
    """The measured grid of a constraint table in the committed library, to start its refinement from."""
    path = plan.grids_path(plan.committed_path(job.kit, job.corner, job.criterion))
    if not path.exists():
        raise plan.PlanError(f"{path} is missing, so there is no committed grid to start from")
    cell = plan.read_json(plan.kit_cell_path(job.kit, job.corner, job.cell))
    timing_type = f"{job.arc}_{plan.role(cell).timing_suffix}"
    found = json.loads(path.read_text()).get(job.cell, {}).get(timing_type)
    if found and job.variant:
        found = found.get("variants", {}).get(job.variant)
    if not found:
        raise plan.PlanError(f"{path} holds no grid of {job.cell} {timing_type}" + (f" {job.variant}" if job.variant else ""))
    return found["measured_axes"]


def reused(folder, key):
    stamp = folder / "digest"
    return (folder / "result.csv").exists() and stamp.exists() and stamp.read_text().strip() == key


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def run(job, verbose=False, force=False):
    """Measure one delay or capacitance job in its own folder unless a result with the same digest is there."""
    context, module, deck, points, settings, key = prepared(job)
    folder = job.folder
    if not force and reused(folder, key):
        say(f"{job.label()}: reused ({key[:12]})")
        return folder
    fresh(folder)
    (folder / "cell.spice").write_text(context.netlist)

    def progress(kind, fields):
        if kind in ("point", "fail") or verbose:
            say(f"{job.label()}: {kind} {' '.join(fields)}")

    columns = module.columns_for(context.cell) if hasattr(module, "columns_for") else module.COLUMNS
    if module is delay and plan.combinational(context.cell):
        rows = refined_buffer(job, context, folder, progress)
    else:
        say(f"{job.label()}: {len(points)} points")
        output = guarded(deck, folder, module.MEASURES, progress)
        rows = module.rows(job, context.header, output, points)
    write_csv(folder / "result.csv", columns, rows)
    write_atomic(folder / "digest", key + "\n")
    (folder / "settings.json").write_text(json.dumps(settings, indent=1, sort_keys=True) + "\n")
    return folder


# A refinement round's runs of a buffer go to ngspice in parts of at most this many points, the parts in parallel
BUFFER_PART = 40


def refined_buffer(job, context, folder, progress):
    """A buffer's delay rows on the grid that between.refine settles, its checks written to between.csv."""
    role = plan.role(context.cell)
    figures = delay.columns(role)[2:]
    rounds = []

    def simulate(wanted):
        rounds.append(len(wanted))
        parts = [wanted[start:start + BUFFER_PART] for start in range(0, len(wanted), BUFFER_PART)]

        def part(number, points):
            numbered = [(index, 0, x, y) for index, (x, y) in enumerate(points)]
            deck, numbered, _ = delay.render(job, context.header, context.cell, "../../cell.spice", context.ports, points=numbered)
            output = guarded(deck, folder / f"round{len(rounds)}" / f"part{number}", delay.MEASURES, progress)
            return delay.rows(job, context.header, output, numbered, context.cell)

        found = {}
        with ThreadPoolExecutor(max_workers=len(parts) or 1) as pool:
            for rows in pool.map(lambda pair: part(*pair), enumerate(parts)):
                for row in rows:
                    found[row[0], row[1]] = dict(zip(figures, row[2:]))
        return found

    xs, ys = delay.grid(context.cell, role)
    unit_ps = context.header.time_unit / 1e-12
    xs, ys, known, checks = between.refine(xs, ys, simulate, figures, unit_ps, say=lambda text: say(f"{job.label()}: {text}"))
    write_csv(folder / "between.csv", between.COLUMNS, between.rows(checks))
    say(f"{job.label()}: {len(xs)} x {len(ys)} points after {len(rounds)} rounds, {sum(rounds)} runs")
    return [[x, y] + [known[x, y][figure] for figure in figures] for x in xs for y in ys]


def group_folder(job):
    return plan.BUILD / "runs" / job.kit / job.corner / "constraints" / (job.cell + (f"-{job.variant}" if job.variant else ""))


def condition_folder(job):
    return plan.BUILD / "runs" / job.kit / job.corner / "conditioning" / f"{job.cell}-{job.variant}"


def start_record(variant, limits, initial):
    """The start that a variant's tables were measured from, as its summary keeps it."""
    if initial is None:
        return {"name": plan.start_of(variant)}
    return {"name": plan.start_of(variant), "high_phase_ns": limits["high_phase_ns"], "idle_phase_ns": limits["idle_phase_ns"],
            "volts": initial}


def constraint_start(job, context, limits, suffix=""):
    """The node voltages of a constraint variant's start (None for the DC start), its conditioning simulated once
    and kept under its digest; suffix names a folder of its own for a job that may run beside the constraints'."""
    if plan.start_of(job.variant) == "dc":
        return None
    folder = condition_folder(job).with_name(condition_folder(job).name + suffix)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(context.netlist)
    return constraint.start_state(context.header, context.cell, "cell.spice", context.netlist, context.ports, job.variant,
                                  folder, Gate(), limits, say)


def constraint_settings(jobs, bench, start):
    """What the tables of one cell are measured with: the tables themselves, since they share runs, the search
    limits and methods, the refinement and any start grids."""
    return {"limits": bench.limits,
            "tables": [[job.arc, job.criterion.name, job.criterion.fraction, constraint.verdict_of(job).method]
                       for job in sorted(jobs, key=lambda job: constraint.verdict_of(job).rank)],
            "refinement": {"max_rounds": constraint.MAX_ROUNDS, "seed_half_ps": constraint.SEED_HALF_PS,
                           "agree_ps": grid.AGREE_PS, "measured_cap": grid.MEASURED_CAP, "offset_ns": grid.OFFSET_NS},
            "start_axes": {f"{job.arc} {job.criterion.name}": start[job] for job in jobs if job in start}}


def run_constraints(jobs, workers=1, force=False, start=None, conditioning=None):
    """Measure the recovery and removal tables of one cell and variant together, unless every one has a result
    with the group's digest. A conditioned variant first takes its start from its conditioning cycle."""
    context = Context(jobs[0])
    limits = condition.checked_limits(conditioning)
    initial = constraint_start(jobs[0], context, limits)
    bench = constraint.Bench(context.header, context.cell, "cell.spice", context.ports, variant=jobs[0].variant, initial=initial)
    axes = {job: start_axes(job, start) for job in jobs} if start else {}
    settings = constraint_settings(jobs, bench, axes)
    settings["start"] = start_record(jobs[0].variant, limits, None) | ({"conditioning": limits} if initial else {})
    key = digest(context.netlist, bench.deck + method_source(constraint), context.header, settings)
    label = " ".join(filter(None, (jobs[0].kit, jobs[0].corner, jobs[0].short, jobs[0].variant)))
    if not force and all(reused(job.folder, key) for job in jobs):
        say(f"{label} constraints: reused ({key[:12]})")
        return
    folder = group_folder(jobs[0])
    fresh(folder)
    (folder / "cell.spice").write_text(context.netlist)
    say(f"{label}: {len(jobs)} constraint tables measured together: "
        + ", ".join(f"{job.criterion.name} {job.arc}" for job in jobs))
    found = constraint.run_group(jobs, context, folder, say=say, gate=Gate(), workers=workers, start=axes, initial=initial)
    for job, (rows, summary) in found.items():
        summary["start"] = start_record(job.variant, limits, initial)
        fresh(job.folder)
        write_csv(job.folder / "result.csv", constraint.REFINED_COLUMNS, rows)
        write_atomic(job.folder / "summary.json", json.dumps(summary, indent=1) + "\n")
        outcome = ("every midpoint within 0.6 ps" if summary["status"] == "agrees"
                   else f"a midpoint misses by {summary['worst_miss_ps']:.2f} ps with an axis full")
        say(f"{job.label()}: {summary['status']}, axes of {len(summary['axes'][0])} by {len(summary['axes'][1])}, "
            f"{outcome}, {summary['transients']} transients")
        write_atomic(job.folder / "digest", key + "\n")
        (job.folder / "settings.json").write_text(json.dumps(settings, indent=1, sort_keys=True) + "\n")


def pulse_settings(jobs, limits):
    return {"criteria": sorted([job.criterion.name, job.criterion.fraction] for job in jobs), "limits": limits}


def pulse_starts(job, context, limits):
    """{state: node voltages} of every conditioned pulse state of a cell, each conditioning simulated once and kept
    under its digest."""
    found = {}
    role = plan.role(context.cell)
    for number, state in enumerate(state for group in pulse.states(role).values() for state in group):
        if state.start == "dc":
            continue
        folder = plan.BUILD / "runs" / job.kit / job.corner / "conditioning" / f"{job.cell}-pulse{number}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cell.spice").write_text(context.netlist)
        found[state] = pulse.start_state(context.header, context.cell, "cell.spice", context.netlist, context.ports, state,
                                         folder, Gate(), limits, say)
    return found


def run_pulses(jobs, workers=1, force=False, conditioning=None):
    """Measure the pulse-width tables of one cell under every criterion asked, from shared runs, each state in its
    own session, unless every criterion has a result with the group's digest. The conditioned states first take
    their starts from their conditioning."""
    context = Context(jobs[0])
    role = plan.role(context.cell)
    limits = pulse.checked_limits(conditioning)
    initials = pulse_starts(jobs[0], context, limits)
    decks_text = "".join(pulse.Bench(context.header, context.cell, "cell.spice", context.ports, state, limits,
                                     initial=initials.get(state)).deck
                         for found in pulse.states(role).values() for state in found)
    settings = pulse_settings(jobs, limits)
    key = digest(context.netlist, decks_text + method_source(pulse), context.header, settings)
    label = f"{jobs[0].kit} {jobs[0].corner} {jobs[0].short}"
    if not force and all(reused(job.folder, key) for job in jobs):
        say(f"{label} pulse widths: reused ({key[:12]})")
        return
    folder = plan.BUILD / "runs" / jobs[0].kit / jobs[0].corner / "pulses" / jobs[0].cell
    fresh(folder)
    (folder / "cell.spice").write_text(context.netlist)
    criteria = [job.criterion for job in jobs]
    tables = pulse.run_cell(criteria, context, folder, label, say=say, gate=Gate(), workers=workers, limits=limits,
                            initials=initials)
    for job in jobs:
        rows = [row for found in tables.values() for table in found for row in table.result() if row[3] == job.criterion.name]
        summary = {"tables": [{"pin": pin, "high": high, "states": [table.summary for table in found]}
                              for (pin, high), found in tables.items()]}
        fresh(job.folder)
        write_csv(job.folder / "result.csv", pulse.COLUMNS, rows)
        write_atomic(job.folder / "summary.json", json.dumps(summary, indent=1) + "\n")
        write_atomic(job.folder / "digest", key + "\n")
        (job.folder / "settings.json").write_text(json.dumps(settings, indent=1, sort_keys=True) + "\n")
    say(f"{label}: pulse widths: {sum(table.transients for found in tables.values() for table in found)} transients")


def releasing_seeds(kit_name, corner_name, cell_name, criteria, role):
    """seeds(x, y) of a cell's releasing-level widths: ({criterion: recovery}, pass-fail removal) in ps, read from the
    committed libraries, where the searches start; and their values, which the digest takes in."""
    from ..prove import corner
    values = {chosen.name: corner.library_values(kit_name, corner_name, chosen, cell_name, role)
              for chosen in criteria + [plan.criterion("passfail")]}

    def seeds(x, y):
        return ({chosen.name: corner.read(values[chosen.name]["recovery"], x, y) for chosen in criteria},
                corner.read(values["passfail"]["removal"], x, y))
    return seeds, values


def run_releasing(jobs, workers=1, force=False, conditioning=None):
    """Measure the releasing-level pulse width of one cell's asynchronous pin under every criterion asked, from
    shared runs, each state (start and clock transition) in its own session, unless every criterion has a result
    with the group's digest. The conditioned starts are those of the constraint tables."""
    from . import dependent, releasing
    context = Context(jobs[0])
    role = plan.role(context.cell)
    limits = condition.checked_limits(conditioning)
    criteria = [job.criterion for job in jobs]
    initial = {variant: constraint_start(plan.Job(jobs[0].kit, jobs[0].corner, jobs[0].cell, "recovery", None, variant),
                                         context, limits, "-releasing") for variant in plan.variants(role)}
    seeds, values = releasing_seeds(jobs[0].kit, jobs[0].corner, jobs[0].cell, criteria, role)
    kit_axis = pulse.kit_axis(context.cell, role, role.async_pin, False)

    def make_bench(variant):
        return dependent.Bench(context.header, context.cell, "../../cell.spice", context.ports, variant=variant,
                               initial=initial[variant])

    states = releasing.states(context.cell)
    decks_text = "".join(make_bench(variant).deck for variant in plan.variants(role))
    settings = {"criteria": sorted([chosen.name, chosen.fraction] for chosen in criteria), "limits": releasing.LIMITS,
                "states": [state.name for state in states], "kit_axis": kit_axis, "seeds": values,
                "conditioning": limits, "initial": initial}
    from . import contour
    key = digest(context.netlist, decks_text + method_source(dependent) + inspect.getsource(releasing)
                 + inspect.getsource(contour), context.header, settings)
    label = f"{jobs[0].kit} {jobs[0].corner} {jobs[0].short}"
    if not force and all(reused(job.folder, key) for job in jobs):
        say(f"{label} releasing-level widths: reused ({key[:12]})")
        return
    folder = plan.BUILD / "runs" / jobs[0].kit / jobs[0].corner / "releasing" / jobs[0].cell
    fresh(folder)
    (folder / "cell.spice").write_text(context.netlist)
    say(f"{label}: releasing-level widths of {len(states)} states, each in its own session")
    started = time.monotonic()
    failures, results = [], {}

    def one(number, state):
        rows, summary = releasing.run_state(make_bench, state, criteria, kit_axis, seeds, folder / f"state{number}", Gate(),
                                            say=say, where=f"{label} ")
        say(f"{label} {state.name}: {summary['status']}, axis of {len(summary['axis'])}, {summary['transients']} transients")
        return rows, summary

    with ThreadPoolExecutor(max_workers=max(1, len(states))) as pool:
        futures = {pool.submit(one, number, state): state for number, state in enumerate(states)}
        for future in as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except Exception as error:
                failures.append(f"{futures[future].name}: {error}")
    if failures:
        raise releasing.ReleasingError(f"{label}: {len(failures)} of {len(states)} states failed: " + "; ".join(failures))
    for job in jobs:
        rows = [row for state in states for row in results[state][0] if row[3] == job.criterion.name]
        summary = {"tables": [{"pin": role.async_pin, "high": True, "states": [results[state][1] for state in states]}]}
        fresh(job.folder)
        write_csv(job.folder / "result.csv", releasing.COLUMNS, rows)
        write_atomic(job.folder / "summary.json", json.dumps(summary, indent=1) + "\n")
        write_atomic(job.folder / "digest", key + "\n")
        (job.folder / "settings.json").write_text(json.dumps(settings, indent=1, sort_keys=True) + "\n")
    say(f"{label}: releasing-level widths: {sum(results[state][1]['transients'] for state in states)} transients, "
        f"{(time.monotonic() - started) / 60:.1f} min")


def run_all(jobs, workers=None, verbose=False, start=None, conditioning=None):
    """Every job at once, with at most workers ngspice processes running a transient or a batch deck. The
    constraint tables of one cell (of a scan flop, of one SCE level) run as one group."""
    global SESSIONS
    workers = workers or cores()
    SESSIONS = threading.BoundedSemaphore(workers)
    groups, pulses, releases = {}, {}, {}
    for job in jobs:
        if job.arc in plan.CONSTRAINT_ARCS:
            groups.setdefault((job.kit, job.corner, job.cell, job.variant or ""), []).append(job)
        elif job.arc == plan.PULSE_ARC:
            pulses.setdefault((job.kit, job.corner, job.cell), []).append(job)
        elif job.arc == plan.RELEASING_ARC:
            releases.setdefault((job.kit, job.corner, job.cell), []).append(job)
    tasks = [(f"{job.label()}", run, (job, verbose)) for job in jobs if job.arc in plan.SHARED_ARCS]
    tasks += [(f"{' '.join(filter(None, name))} constraints", run_constraints, (group, workers, False, start, conditioning))
              for name, group in groups.items()]
    tasks += [(f"{' '.join(name)} pulse widths", run_pulses, (group, workers, False, conditioning)) for name, group in pulses.items()]
    tasks += [(f"{' '.join(name)} releasing-level widths", run_releasing, (group, workers, False, conditioning))
              for name, group in releases.items()]
    failures = []
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
        futures = {pool.submit(function, *arguments): label for label, function, arguments in tasks}
        for future in as_completed(futures):
            try:
                future.result()
            except Exception as error:
                failures.append((futures[future], error))
                say(f"{futures[future]}: FAILED: {error}")
    if failures:
        raise SystemExit(f"{len(failures)} of {len(tasks)} measurements failed")
    say(f"{len(jobs)} tables measured or reused")
