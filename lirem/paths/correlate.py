"""OpenSTA's slack against the simulated paths"""

import json
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from . import simulate, sta

BOUND = 0.10                # of the path's simulated delay
CHECKS = ("recovery", "removal")
ROOT = Path(__file__).resolve().parents[2]
REPORTS = ROOT / "reports"
RECORD = REPORTS / "paths_tt.json"


@dataclass(frozen=True)
class Row:
    """One check of one capture flop under one criterion, slacks and delay in ps."""
    path: str
    flop: str
    kit: str                     # the synchroniser's kit, or the kits of the tree
    criterion: str
    check: str
    sta_lirem_ps: float
    sta_kit_ps: float
    simulated_ps: float          # from the binding start
    binding: str                 # the start with the smaller simulated slack
    other_ps: float              # the simulated slack from the other start
    passing_edge_ps: dict        # the capture edge at the passing end of each start's search
    path_delay_ps: float
    sta_arrival_ps: float        # OpenSTA's arrival at RESET_B with Lirem's library

    @property
    def difference_ps(self):
        return self.sta_lirem_ps - self.simulated_ps

    @property
    def difference_pct(self):
        return 100.0 * self.difference_ps / self.path_delay_ps

    @property
    def within(self):
        return abs(self.difference_ps) <= BOUND * self.path_delay_ps

    @property
    def kit_difference_ps(self):
        return self.sta_kit_ps - self.simulated_ps


def binding(found):
    """(start, Found) with the smaller simulated slack of one check, from {start: Found}; a tie goes to the DC start,
    which is named first in the report."""
    if set(found) != set(simulate.STARTS):
        raise simulate.PathError(f"a check needs every start, got {sorted(found)}")
    return min(sorted(found.items()), key=lambda item: item[1].slack_ps)


def worst(rows):
    """The row whose OpenSTA slack lies farthest from its simulated slack, as a share of its path delay."""
    if not rows:
        raise simulate.PathError("no rows to pick the worst of")
    return max(rows, key=lambda row: abs(row.difference_pct))


def rows_of(path, kit_label, criteria, slacks, found):
    """Rows from OpenSTA's slacks {library set: {flop: {check: sta.Check}}} and the simulation's {flop: [Found]}."""
    rows = []
    for capture in path.captures:
        for chosen in criteria:
            for check in CHECKS:
                by_start = {item.start: item for item in found[capture.name] if (item.criterion, item.check) == (chosen.name, check)}
                start, binds = binding(by_start)
                other = next(item for name, item in by_start.items() if name != start)
                lirem, shipped = slacks[chosen.name][capture.name][check], slacks["kit"][capture.name][check]
                rows.append(Row(path.name, capture.name, kit_label, chosen.name, check, lirem.slack_ps, shipped.slack_ps,
                                binds.slack_ps, start, other.slack_ps,
                                {name: item.passing_edge_ps for name, item in sorted(by_start.items())},
                                binds.path_delay_ps, lirem.arrival_ps))
    return rows


def opensta(path, criteria, folder, say):
    """{library set: {flop: {check: sta.Check}}} of a path: the kit's shipped libraries and Lirem's of each
    criterion."""
    slacks = {}
    for which in ["kit"] + [chosen.name for chosen in criteria]:
        run_folder = folder / f"sta-{which}"
        if path.name == "synchroniser":
            found = {"capture": sta.run(sta.libraries_of(path.kit, which), sta.verilog_of(path.kit), path.sdc, run_folder)}
        else:
            found = sta.run_tree(sta.tree_libraries_of(which), ROOT / "paths" / "tree.v", path.sdc, run_folder)
        missing = [capture.name for capture in path.captures if capture.name not in found]
        if missing:
            raise simulate.PathError(f"{path.name}: OpenSTA reported no checks at {', '.join(missing)}")
        slacks[which] = found
        for flop, checks in found.items():
            say(f"{label(path)} {which}: OpenSTA slack at {flop} recovery {checks['recovery'].slack_ps:.2f} ps, "
                f"removal {checks['removal'].slack_ps:.2f} ps")
    return slacks


def label(path):
    return path.kit if path.name == "synchroniser" else path.name


def search_capture(bench, name, criteria, folder, say, gate=None):
    """[Found] of one capture flop from both starts, in one ngspice session."""
    started = time.time()
    capture = bench.capture(name)
    simulator = bench.start(folder / f"session-{name}", gate)
    found = []
    try:
        for start in simulate.STARTS:
            items, _ = simulate.search_start(capture, simulator, start, criteria, gate, say)
            found += items
        simulator.close()
    except Exception:
        simulator.kill()
        raise
    say(f"{capture.kit_name}: searched in {time.time() - started:.0f} s")
    return found


PATHS = ("synchroniser", "tree")


def paths_of(names, kits):
    """The timed paths: a synchroniser of each kit, and the tree, which takes both kits."""
    unknown = set(names) - set(PATHS)
    if unknown:
        raise simulate.PathError(f"unknown paths {sorted(unknown)}: choose from {', '.join(PATHS)}")
    found = []
    if "synchroniser" in names:
        found += [simulate.synchroniser(kit_name) for kit_name in kits]
    if "tree" in names:
        if set(kits) != {"hd", "hdll"}:
            raise simulate.PathError("the tree takes both kits")
        found.append(simulate.tree())
    return found


def run_all(paths, criteria, folder, workers=1, say=print):
    """Rows of every path. OpenSTA runs first; then every capture flop is searched in a session of its own, as many
    at once as there are workers."""
    lock = threading.Lock()

    def locked(text):
        with lock:
            say(text)

    folder = Path(folder)
    slacks = {path: opensta(path, criteria, folder / path.name / label(path), locked) for path in paths}
    benches = {path: simulate.Bench(path) for path in paths}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {(path, capture.name): pool.submit(search_capture, benches[path], capture.name, criteria,
                                                     folder / path.name / label(path), locked)
                   for path in paths for capture in path.captures}
        found = {key: future.result() for key, future in futures.items()}
    rows = []
    for path in paths:
        kit_label = path.kit if path.name == "synchroniser" else "hd+hdll"
        rows += rows_of(path, kit_label, criteria, slacks[path],
                        {capture.name: found[path, capture.name] for capture in path.captures})
    return rows, {path.name: benches[path].settings for path in paths}


# Report

def commit():
    """The checked-out commit, marked where the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with local changes" if changed else "")


def rounded(value):
    if isinstance(value, float):
        return round(value, 4)
    if isinstance(value, dict):
        return {name: rounded(item) for name, item in value.items()}
    return value


def write_report(rows, settings, corner="tt", root=REPORTS, took=None):
    """reports/paths_CORNER.md and its record .json; settings by path name."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    made = f"`lirem paths` at commit {commit()}" + (f", {took / 60:.1f} min" if took else "")
    record = {"generator": "lirem paths (lirem/paths/correlate.py); do not edit", "made": made, "bound": BOUND,
              "settings": {name: asdict(found) for name, found in settings.items()},
              "rows": [rounded(dict(asdict(row), difference_ps=row.difference_ps, difference_pct=row.difference_pct,
                                    within=row.within, kit_difference_ps=row.kit_difference_ps)) for row in rows]}
    (root / f"paths_{corner}.json").write_text(json.dumps(record, indent=1) + "\n")

    lines = [f"# Timed paths at {corner}", "", f"Generated by {made}; do not edit.", "",
             "OpenSTA's recovery and removal slack at each capture flop's RESET_B, with the kit's shipped libraries and "
             "with Lirem's of each criterion, against the slack that ngspice finds by moving that flop's clock edge. "
             "The simulated slack is the smaller of the flop's two starts, and OpenSTA's slack with Lirem's libraries "
             f"must lie within {BOUND:.0%} of the simulated path delay (launching clock edge to the flop's RESET_B at its "
             "threshold) of it. The kit's slack is printed beside it, not gated. Slacks and delays in ps."]
    for name in dict.fromkeys(row.path for row in rows):
        chosen = [row for row in rows if row.path == name]
        lines += ["", f"## {name}", "",
                  "| kit | flop | criterion | check | OpenSTA, Lirem | OpenSTA, kit | simulated | binding start "
                  "| other start | path delay | difference | kit difference | verdict |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in chosen:
            lines.append(f"| {row.kit} | {row.flop} | {row.criterion} | {row.check} | {row.sta_lirem_ps:.2f} "
                         f"| {row.sta_kit_ps:.2f} | {row.simulated_ps:.2f} | {row.binding} | {row.other_ps:.2f} "
                         f"| {row.path_delay_ps:.2f} | {row.difference_ps:+.2f} ({row.difference_pct:+.1f}%) "
                         f"| {row.kit_difference_ps:+.2f} | {'within' if row.within else 'miss'} |")
        for check in CHECKS:
            checked = [row for row in chosen if row.check == check]
            if checked:
                found = worst(checked)
                lines += ["", f"Worst {check}: {found.kit} {found.flop} {found.criterion}, "
                              f"{found.difference_pct:+.1f}% of its path delay."]
    (root / f"paths_{corner}.md").write_text("\n".join(lines) + "\n")


def read_record(path=RECORD):
    """The rows of a written record; a missing field or one of the wrong kind fails."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        rows = [Row(**{field.name: found[field.name] for field in fields(Row)}) for found in record["rows"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise simulate.PathError(f"{path}: not a record of make paths: {error!r}") from None
    for row in rows:
        numbers = [getattr(row, field.name) for field in fields(Row) if field.name.endswith("_ps") and field.name != "passing_edge_ps"]
        if not all(isinstance(number, (int, float)) for number in numbers) or row.path_delay_ps <= 0:
            raise simulate.PathError(f"{path}: a row of {row.path} {row.flop} {row.criterion} {row.check} holds a figure "
                                     "that is not a number")
    return rows
