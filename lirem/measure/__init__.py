"""Measurement jobs: decks, sessions and result files"""

import csv
import hashlib
import json
import os
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .. import kit, plan, session
from . import capacitance, constraint, delay

KINDS = {"recovery": constraint, "removal": constraint, "delay": delay, "capacitance": capacitance}

PRINT_LOCK = threading.Lock()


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


def prepared(job, **options):
    """(deck text, points, settings, digest) of a job."""
    context = Context(job)
    module = KINDS[job.arc]
    deck, points, settings = module.render(job, context.header, context.cell, "cell.spice", context.ports, **options)
    return context, module, deck, points, settings, digest(context.netlist, deck, context.header, settings)


def run(job, verbose=False, force=False):
    """Measure one job in its own folder unless a result with the same digest is there."""
    context, module, deck, points, settings, key = prepared(job)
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
    output = session.run(deck, folder, module.MEASURES, progress)
    rows = module.rows(job, context.header, output, points)
    write_csv(folder / "result.csv", module.COLUMNS, rows)
    write_atomic(stamp, key + "\n")
    (folder / "settings.json").write_text(json.dumps(settings, indent=1, sort_keys=True) + "\n")
    return folder


def run_all(jobs, workers=None, verbose=False):
    workers = workers or os.cpu_count() or 1
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job, verbose): job for job in jobs}
        for future in as_completed(futures):
            try:
                future.result()
            except Exception as error:
                failures.append((futures[future], error))
                say(f"{futures[future].label()}: FAILED: {error}")
    if failures:
        raise SystemExit(f"{len(failures)} of {len(jobs)} jobs failed")
    say(f"{len(jobs)} jobs measured or reused")
