"""Measurement jobs: decks, sessions and result files"""

import csv
import hashlib
import inspect
import json
import os
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .. import kit, plan, session
from . import capacitance, constraint, delay

KINDS = {"recovery": constraint, "removal": constraint, "delay": delay, "capacitance": capacitance}

PRINT_LOCK = threading.Lock()

# One ngspice process per core, whatever the jobs and their sessions
SESSIONS = threading.BoundedSemaphore(os.cpu_count() or 1)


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
    lines = [",".join(columns)] + [",".join(f"{value:.9g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    write_atomic(path, "\n".join(lines) + "\n")


def read_result(folder):
    path = Path(folder) / "result.csv"
    if not path.exists():
        raise plan.PlanError(f"{path} is missing: the measurement has not run")
    with open(path) as stream:
        return list(csv.DictReader(stream))


def method_source(module):
    """The code that turns a job's sessions into its result, so that a changed method measures again."""
    from . import grid
    return "".join(inspect.getsource(part) for part in (module, grid, session))


def prepared(job, **options):
    """(deck text, points, settings, digest) of a job."""
    context = Context(job)
    module = KINDS[job.arc]
    deck, points, settings = module.render(job, context.header, context.cell, "cell.spice", context.ports, **options)
    key = digest(context.netlist, deck + method_source(module), context.header, settings)
    return context, module, deck, points, settings, key


def guarded(deck, folder, measures, progress=None):
    with SESSIONS:
        return session.run(deck, folder, measures, progress)


def start_axes(job, source):
    """The measured grid of a constraint table in the committed library, to start its refinement from."""
    path = plan.grids_path(plan.committed_path(job.kit, job.corner, job.criterion))
    if not path.exists():
        raise plan.PlanError(f"{path} is missing, so there is no committed grid to start from")
    cell = plan.read_json(plan.kit_cell_path(job.kit, job.corner, job.cell))
    timing_type = f"{job.arc}_{plan.role(cell).timing_suffix}"
    found = json.loads(path.read_text()).get(job.cell, {}).get(timing_type)
    if not found:
        raise plan.PlanError(f"{path} holds no grid of {job.cell} {timing_type}")
    return found["measured_axes"]


def run(job, verbose=False, force=False, start=None):
    """Measure one job in its own folder unless a result with the same digest is there. start = "committed"
    begins a constraint table's refinement from the grid of the committed library."""
    axes = start_axes(job, start) if start and job.arc in plan.CONSTRAINT_ARCS else None
    context, module, deck, points, settings, key = prepared(job)
    if axes:
        settings = dict(settings, start_axes=axes)
        key = digest(context.netlist, deck + method_source(module), context.header, settings)
    folder = job.folder
    stamp = folder / "digest"
    if not force and (folder / "result.csv").exists() and stamp.exists() and stamp.read_text().strip() == key:
        say(f"{job.label()}: reused ({key[:12]})")
        return folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cell.spice").write_text(context.netlist)

    def progress(kind, fields):
        if kind in ("point", "reference", "fail") or verbose:
            say(f"{job.label()}: {kind} {' '.join(fields)}")

    say(f"{job.label()}: {len(points)} points")
    if hasattr(module, "run_job"):
        rows, summary = module.run_job(job, context, folder, progress, run_session=guarded, start=axes)
        write_csv(folder / "result.csv", module.REFINED_COLUMNS, rows)
        write_atomic(folder / "summary.json", json.dumps(summary, indent=1) + "\n")
        outcome = ("every midpoint within 0.6 ps" if summary["status"] == "agrees"
                   else f"a midpoint misses by {summary['worst_miss_ps']:.2f} ps with an axis full")
        say(f"{job.label()}: {summary['status']}, axes of {len(summary['axes'][0])} by {len(summary['axes'][1])}, {outcome}")
    else:
        output = guarded(deck, folder, module.MEASURES, progress)
        rows = module.rows(job, context.header, output, points)
        write_csv(folder / "result.csv", module.COLUMNS, rows)
    write_atomic(stamp, key + "\n")
    (folder / "settings.json").write_text(json.dumps(settings, indent=1, sort_keys=True) + "\n")
    return folder


def run_all(jobs, workers=None, verbose=False, start=None):
    """Every job at once, with at most workers ngspice processes running; a table's rounds split over the workers."""
    global SESSIONS
    workers = workers or os.cpu_count() or 1
    SESSIONS = threading.BoundedSemaphore(workers)
    failures = []
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        futures = {pool.submit(run, job, verbose, False, start): job for job in jobs}
        for future in as_completed(futures):
            try:
                future.result()
            except Exception as error:
                failures.append((futures[future], error))
                say(f"{futures[future].label()}: FAILED: {error}")
    if failures:
        raise SystemExit(f"{len(failures)} of {len(jobs)} jobs failed")
    say(f"{len(jobs)} jobs measured or reused")
