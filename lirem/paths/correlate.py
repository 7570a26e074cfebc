"""OpenSTA's slack against the simulated synchroniser"""

import json
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from .. import plan
from . import simulate, sta

BOUND = 0.10                # of the path's simulated delay
CHECKS = ("recovery", "removal")
ROOT = Path(__file__).resolve().parents[2]
REPORTS = ROOT / "reports"
RECORD = REPORTS / "paths_tt.json"


@dataclass(frozen=True)
class Row:
    """One check of one kit and criterion, slacks and delay in ps."""
    kit: str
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


def rows_of(kit_name, criteria, slacks, found):
    """Rows from OpenSTA's slacks {library set: {check: sta.Check}} and the simulation's [Found]."""
    rows = []
    for chosen in criteria:
        for check in CHECKS:
            by_start = {item.start: item for item in found if (item.criterion, item.check) == (chosen.name, check)}
            start, binds = binding(by_start)
            other = next(item for name, item in by_start.items() if name != start)
            rows.append(Row(kit_name, chosen.name, check, slacks[chosen.name][check].slack_ps, slacks["kit"][check].slack_ps,
                            binds.slack_ps, start, other.slack_ps,
                            {name: item.passing_edge_ps for name, item in sorted(by_start.items())}, binds.path_delay_ps,
                            slacks[chosen.name][check].arrival_ps))
    return rows


def run_kit(kit_name, criteria, folder, say, gate=None):
    """Rows of one kit: OpenSTA with the kit's library and with Lirem's of each criterion, then one ngspice session
    that searches both starts for every check and criterion."""
    started = time.time()
    verilog = ROOT / "paths" / f"synchroniser_{kit_name}.v"
    slacks = {}
    for which in ["kit"] + [chosen.name for chosen in criteria]:
        slacks[which] = sta.run(sta.libraries_of(kit_name, which), verilog, simulate.SDC, folder / f"sta-{which}")
        say(f"{kit_name} {which}: OpenSTA slack recovery {slacks[which]['recovery'].slack_ps:.2f} ps, "
            f"removal {slacks[which]['removal'].slack_ps:.2f} ps")

    bench = simulate.Bench(kit_name)
    simulator = bench.start(folder / "session", gate)
    found, references = [], {}
    try:
        for start in simulate.STARTS:
            items, references[start] = simulate.search_start(bench, simulator, start, criteria, gate, say)
            found += items
        simulator.close()
    except Exception:
        simulator.kill()
        raise
    say(f"{kit_name}: searched in {time.time() - started:.0f} s")
    return rows_of(kit_name, criteria, slacks, found), bench.settings


def run_all(kits, criteria, folder, workers=1, say=print):
    """Rows of every kit, each kit in a thread of its own with its own ngspice session."""
    lock = threading.Lock()

    def locked(text):
        with lock:
            say(text)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {kit_name: pool.submit(run_kit, kit_name, criteria, Path(folder) / kit_name, locked) for kit_name in kits}
        results = {kit_name: future.result() for kit_name, future in futures.items()}
    rows = [row for kit_name in kits for row in results[kit_name][0]]
    return rows, results[kits[0]][1]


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
    """reports/paths_CORNER.md and its record .json."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    made = f"`lirem paths` at commit {commit()}" + (f", {took / 60:.1f} min" if took else "")
    record = {"generator": "lirem paths (lirem/paths/correlate.py); do not edit", "made": made, "bound": BOUND,
              "settings": asdict(settings),
              "rows": [rounded(dict(asdict(row), difference_ps=row.difference_ps, difference_pct=row.difference_pct,
                                    within=row.within, kit_difference_ps=row.kit_difference_ps)) for row in rows]}
    (root / f"paths_{corner}.json").write_text(json.dumps(record, indent=1) + "\n")

    lines = [f"# The reset synchroniser at {corner}", "",
             f"Generated by {made}; do not edit.", "",
             "OpenSTA's recovery and removal slack at the capture flop's RESET_B, with the kit's shipped library and with "
             "Lirem's of each criterion, against the slack that ngspice finds by moving the capture flop's clock edge. "
             f"The simulated slack is the smaller of the capture flop's two starts, and OpenSTA's slack with Lirem's "
             f"library must lie within {BOUND:.0%} of the path's simulated delay (launching clock edge to RESET_B at "
             "its threshold) of it. The kit's slack is printed beside it, not gated. Slacks and delays in ps.", "",
             "| kit | criterion | check | OpenSTA, Lirem | OpenSTA, kit | simulated | binding start | other start "
             "| path delay | difference | kit difference | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.kit} | {row.criterion} | {row.check} | {row.sta_lirem_ps:.2f} | {row.sta_kit_ps:.2f} "
                     f"| {row.simulated_ps:.2f} | {row.binding} | {row.other_ps:.2f} | {row.path_delay_ps:.2f} "
                     f"| {row.difference_ps:+.2f} ({row.difference_pct:+.1f}%) | {row.kit_difference_ps:+.2f} "
                     f"| {'within' if row.within else 'miss'} |")
    for check in CHECKS:
        chosen = [row for row in rows if row.check == check]
        if chosen:
            found = worst(chosen)
            lines += ["", f"Worst {check}: {found.kit} {found.criterion}, {found.difference_pct:+.1f}% of its path delay."]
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
            raise simulate.PathError(f"{path}: a row of {row.kit} {row.criterion} {row.check} holds a figure that is not a number")
    return rows
