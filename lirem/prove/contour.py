"""The contour of dependent recovery and removal of every cell and kit: at the kit's smallest transitions of the clock
and the asynchronous pin, from both starts, the least lead that stores under pass-fail and under pushouts of 5%, 10%
and 20% at each lag of the re-assertion, with the independent recoveries measured in the same sessions; its CSV, its
plot, its summary and its replay"""

import csv
import json
import random
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, netlist, plan
from ..measure import constraint, contour, dependent
from ..measure.search import SearchError, rounded
from . import corner, report

FOLDER = plan.BUILD / "dependent" / "contour"
REPORTS = Path("reports/dependent")
SUMMARY_PATH = REPORTS / "contour.md"
REPLAY_PATH = REPORTS / "contour_replay.csv"
FRACTIONS = {"passfail": None, "pushout20": 0.20, "pushout10": 0.10, "pushout05": 0.05}
PUSHOUTS = ("pushout20", "pushout10", "pushout05")
COLUMNS = ["kit", "cell", "level", "start", "criterion", "fraction", "point", "clock_ns", "release_ns", "lag_ps", "lead_ps",
           "delay_ps", "peak", "midpoint_miss_ps", "linear"]
POINTS = ("contour", "independent", "least-lag", "removal", "corner")
REPLAY_TOLERANCE_PS = 2.0
REPLAY_COUNT = {"full": 4, "one": 1}
REPLAY_COLUMNS = ["kit", "cell", "level", "start", "criterion", "lag_ps", "lead_ps", "read_ps", "error_ps", "verdict"]


def csv_path(kit_name, cell_name, corner_name="tt"):
    return REPORTS / f"{cell_name.split('__')[-1]}_{kit_name}_{corner_name}.csv"


def plot_path(kit_name, cell_name, corner_name="tt"):
    return csv_path(kit_name, cell_name, corner_name).with_suffix(".png")


def judges_of(reference):
    """The verdicts of every criterion, in the order that their least leads grow."""
    return {name: (lambda run, fraction=fraction: dependent.passes(run, fraction, reference))
            for name, fraction in FRACTIONS.items()}


def smallest(cell, role):
    """(clock transition, pin transition) in ns: the kit's smallest of each in its recovery table."""
    _, table = constraint.constraint_table(cell, role, "recovery")
    return min(table["index_1"]), min(table["index_2"])


class Cell:
    """What one cell's contour reads: the kit's cell, its netlist and ports, its starts at one SCE level, and the
    committed libraries' recovery and removal at the kit's smallest transitions."""

    def __init__(self, kit_name, corner_name, cell_name, level, fraction=plan.DEFAULT_FRACTION):
        self.kit, self.corner, self.name, self.level = kit_name, corner_name, cell_name, level
        self.header = kit.load_header(plan.header_path(kit_name, corner_name))
        self.cell = plan.read_json(plan.kit_cell_path(kit_name, corner_name, cell_name))
        self.role = plan.role(self.cell)
        self.text = plan.netlist_path(kit_name, cell_name).read_text()
        self.ports = netlist.ports(netlist.subckt_lines(self.text, cell_name))
        self.x, self.y = smallest(self.cell, self.role)
        found = corner.starts(kit_name, corner_name, cell_name)
        self.variants = sorted((variant for variant in found if plan.level_of(variant) == level),
                               key=lambda variant: plan.start_of(variant) != "dc")
        if [plan.start_of(variant) for variant in self.variants] != ["dc", "conditioned"]:
            raise contour.ContourError(f"{cell_name}: the starts at SCE level {level} are {self.variants}, not a DC and a "
                                       "conditioned one")
        self.initial = {variant: found[variant] for variant in self.variants}
        self.passfail = corner.library_values(kit_name, corner_name, plan.criterion("passfail"), cell_name, self.role)
        self.pushout = corner.library_values(kit_name, corner_name, plan.criterion("pushout", fraction), cell_name, self.role)
        self.fraction = fraction

    def written(self, values, arc):
        return corner.read(values[arc], self.x, self.y)

    def bench(self, variant):
        return dependent.Bench(self.header, self.cell, "../cell.spice", self.ports, variant=variant,
                               initial=self.initial[variant])

    def key(self, limits):
        """A digest of what the contour follows from: the method's code and decks, the netlist, the committed
        starts and the libraries' values that it reads."""
        import hashlib
        import inspect

        from ..measure import search

        hashed = hashlib.sha256()
        parts = [inspect.getsource(part) for part in (contour, dependent, constraint, search)]
        parts += [inspect.getsource(part) for part in (run_level, judges_of, smallest, Cell)]
        parts += [(Path(dependent.decks.HERE) / "dependent.sp").read_text(), self.text, json.dumps(self.initial, sort_keys=True),
                  json.dumps([self.passfail, self.pushout, self.x, self.y, self.level]), json.dumps(limits, sort_keys=True)]
        for part in parts:
            hashed.update(part.encode())
            hashed.update(b"\0")
        return hashed.hexdigest()


def run_level(cell, folder, gate=None, say=print, limits=None):
    """Rows of one cell's contour at one SCE level, from both starts."""
    limits = {**dependent.LIMITS, **contour.LIMITS, **(limits or {})}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(cell.text)
    removal = cell.written(cell.passfail, "removal")
    greatest = rounded(max(removal, 0.0) + limits["beyond_removal_ps"])
    base = {"kit": cell.kit, "cell": cell.name, "level": cell.level or "-", "clock_ns": cell.x, "release_ns": cell.y}
    rows = [{**base, "start": "-", "criterion": "passfail", "fraction": "", "point": "removal", "lag_ps": removal, "lead_ps": "",
             "delay_ps": "", "peak": "", "midpoint_miss_ps": "", "linear": ""},
            {**base, "start": "-", "criterion": f"pushout{round(100 * cell.fraction):02d}", "fraction": cell.fraction,
             "point": "corner", "lag_ps": cell.written(cell.pushout, "removal"), "lead_ps": cell.written(cell.pushout, "recovery"),
             "delay_ps": "", "peak": "", "midpoint_miss_ps": "", "linear": ""}]
    reference = None
    for variant in cell.variants:
        start = plan.start_of(variant)
        bench = cell.bench(variant)
        simulator = bench.start(folder / variant, gate)
        ramps = bench.point_ramps(cell.x, cell.y)
        runs = {}

        def simulate(lead, lag):
            key = (rounded(lead), None if lag is None else rounded(lag))
            if key not in runs:
                runs[key] = bench.run(simulator, ramps, lead, lag, gate)
            return runs[key]

        try:
            if start == "dc":
                reference = bench.dependent_reference(simulator, ramps, gate)
            judges = judges_of(reference)
            independent = contour.least_each(lambda lead: simulate(lead, None), judges,
                                             cell.written(cell.passfail, "recovery"), limits)
            far = rounded(independent["passfail"][0] + limits["far_ps"])
            floor = 0.0
            least = contour.least_each(lambda lag: simulate(far, lag), judges, greatest, limits, floor=floor)
            trace = contour.Trace(simulate, judges, {name: found[0] for name, found in least.items()}, greatest,
                                  {name: found[0] for name, found in independent.items()}, limits)
            trace.trace()
            simulator.close()
        except Exception:
            simulator.kill()
            raise
        where = f"{cell.kit} {cell.name} {cell.level or '-'} {start}"
        leads = {name: found[0] for name, found in independent.items()}
        try:
            contour.approach(trace, leads, PUSHOUTS, limits)
            gaps = contour.shrinking(trace, leads, "passfail", limits)
        except contour.ContourError as error:
            raise contour.ContourError(f"{where}: {error}") from None
        say(f"contour {where}: {len(trace.points)} lags from {min(trace.least.values()):.1f} to {greatest:.1f} ps, "
            f"{len(runs)} transients; pass-fail gap at the largest lag {gaps[-1]:+.2f} ps")
        for name, (lead, _, run) in independent.items():
            rows.append({**base, "start": start, "criterion": name, "fraction": FRACTIONS[name] or "", "point": "independent",
                         "lag_ps": "", "lead_ps": lead, "delay_ps": run.delay, "peak": run.peak, "midpoint_miss_ps": "", "linear": ""})
        for name, (lag, _, run) in least.items():
            rows.append({**base, "start": start, "criterion": name, "fraction": FRACTIONS[name] or "", "point": "least-lag",
                         "lag_ps": lag, "lead_ps": far, "delay_ps": run.delay, "peak": run.peak, "midpoint_miss_ps": "", "linear": ""})
        held, lags = trace.held(), sorted(trace.points)
        for lag, after in zip(lags, lags[1:] + [None]):
            linear = "" if after is None else "held" if (lag, after) in held else "open"
            for name, (lead, _, run) in trace.points[lag].items():
                rows.append({**base, "start": start, "criterion": name, "fraction": FRACTIONS[name] or "", "point": "contour",
                             "lag_ps": lag, "lead_ps": lead, "delay_ps": run.delay, "peak": run.peak,
                             "midpoint_miss_ps": trace.misses.get(lag, ""), "linear": linear})
    return rows


def kept_level(cell, folder, gate, say, limits=None):
    """(run_level's rows, whether they were reused): taken from folder/rows.json where its digest matches, and kept
    there otherwise."""
    key = cell.key({**contour.LIMITS, **(limits or {})})
    kept = folder / "rows.json"
    if kept.exists():
        found = json.loads(kept.read_text())
        if found.get("key") == key:
            say(f"contour {cell.kit} {cell.name} {cell.level or '-'}: reused ({key[:12]})")
            return found["rows"], True
    rows = run_level(cell, folder, gate, say, limits)
    folder.mkdir(parents=True, exist_ok=True)
    kept.write_text(json.dumps({"key": key, "rows": rows}) + "\n")
    return rows, False


def levels_of(kit_name, corner_name, cell_name):
    role = plan.role(plan.read_json(plan.kit_cell_path(kit_name, corner_name, cell_name)))
    return sorted({plan.level_of(variant) for variant in plan.variants(role)}, key=str)


def tasks_of(kits, corner_name, cells):
    tasks = []
    for kit_name in kits:
        for short in cells:
            name = plan.full_name(kit_name, short)
            if plan.kit_cell_path(kit_name, corner_name, name).exists() and not plan.passed_over(kit_name, corner_name, name, "contour"):
                tasks += [(kit_name, name, level) for level in levels_of(kit_name, corner_name, name)]
    return tasks


def run(kits, corner_name, cells, fraction, workers=1, say=print):
    """({(kit, cell): rows}, the count of tasks reused, the count of tasks): each SCE level of each cell and kit in its
    own task; a task that fails leaves the others' rows kept, and the run fails after all have ended."""
    from ..measure import cores

    tasks = tasks_of(kits, corner_name, cells)
    gate = threading.BoundedSemaphore(workers or cores())

    def task(kit_name, cell_name, level):
        cell = Cell(kit_name, corner_name, cell_name, level, fraction)
        return kept_level(cell, FOLDER / kit_name / corner_name / cell_name / (level or "-"), gate, say)

    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
        futures = [pool.submit(task, *found) for found in tasks]
    failures = [f"{found[0]} {found[1]} {found[2] or '-'}: {future.exception()}" for found, future in zip(tasks, futures)
                if future.exception()]
    if failures:
        raise contour.ContourError(f"{len(failures)} of {len(tasks)} contour tasks failed: " + "; ".join(failures))
    grouped = {}
    for (kit_name, cell_name, _), future in zip(tasks, futures):
        grouped.setdefault((kit_name, cell_name), []).extend(future.result()[0])
    return grouped, sum(1 for future in futures if future.result()[1]), len(tasks)


def write_csv(rows, path, commit):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by make dependent (lirem dependent, lirem/prove/contour.py) at commit {commit}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def read_csv(path):
    """A committed contour's rows; a missing file, a missing column, an unknown point or an unreadable figure
    fails."""
    path = Path(path)
    if not path.exists():
        raise contour.ContourError(f"{path} is missing: run make dependent")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Written by"):
        raise contour.ContourError(f"{path} does not name its generator on its first line")
    found = list(csv.DictReader(lines[1:]))
    if not found:
        raise contour.ContourError(f"{path} holds no rows")
    missing = set(COLUMNS) - set(found[0])
    if missing:
        raise contour.ContourError(f"{path} lacks the columns {', '.join(sorted(missing))}")
    for number, row in enumerate(found, 3):
        if row["point"] not in POINTS or row["criterion"] not in FRACTIONS:
            raise contour.ContourError(f"{path} line {number}: unknown point {row['point']!r} or criterion {row['criterion']!r}")
        required = {"contour": ("lag_ps", "lead_ps", "delay_ps", "peak"), "independent": ("lead_ps", "delay_ps", "peak"),
                    "least-lag": ("lag_ps", "lead_ps", "delay_ps", "peak"), "removal": ("lag_ps",),
                    "corner": ("lag_ps", "lead_ps")}[row["point"]]
        try:
            for key in ("clock_ns", "release_ns", "lag_ps", "lead_ps", "delay_ps", "peak"):
                if key in required or key in ("clock_ns", "release_ns") or row[key] not in ("", None):
                    row[key] = float(row[key])
                else:
                    row[key] = None
        except (TypeError, ValueError):
            raise contour.ContourError(f"{path} line {number}: an unreadable figure") from None
    return found


def curves(rows):
    """{(level, start, criterion): (lags, leads)} of the contour rows, lags increasing."""
    found = {}
    for row in rows:
        if row["point"] == "contour":
            found.setdefault((row["level"], row["start"], row["criterion"]), []).append((row["lag_ps"], row["lead_ps"]))
    return {key: ([lag for lag, _ in sorted(points)], [lead for _, lead in sorted(points)]) for key, points in found.items()}


def held_of(rows):
    """{(level, start): [(lag, next lag)]} of the pass-fail curve's intervals whose linear reading held."""
    found, flags = curves(rows), {}
    for row in rows:
        if row["point"] == "contour" and row["criterion"] == "passfail":
            flags[row["level"], row["start"], row["lag_ps"]] = row["linear"]
    held = {}
    for (level, start, name), (lags, _) in found.items():
        if name == "passfail":
            held[level, start] = [(left, right) for left, right in zip(lags, lags[1:])
                                  if flags[level, start, left] == "held"]
    return held


def independents(rows):
    return {(row["level"], row["start"], row["criterion"]): row["lead_ps"] for row in rows if row["point"] == "independent"}


def plot(rows, path, commit):
    """Lead against lag, one curve per criterion and start, each independent recovery as a dotted line of its curve's
    colour, the removal as a vertical line and the corner-case point marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    colours = {"passfail": "black", "pushout20": "tab:blue", "pushout10": "tab:green", "pushout05": "tab:red"}
    styles = {"dc": "-", "conditioned": "--"}
    levels = sorted({row["level"] for row in rows if row["point"] == "contour"})
    figure, axes = pyplot.subplots(1, len(levels), figsize=(7 * len(levels), 5), squeeze=False)
    found, flat = curves(rows), independents(rows)
    for axis, level in zip(axes[0], levels):
        for (at, start, name), (lags, leads) in sorted(found.items()):
            if at != level:
                continue
            axis.plot(lags, leads, styles[start], color=colours[name], marker=".", markersize=3, linewidth=1,
                      label=f"{name}, {start} start")
            axis.axhline(flat[at, start, name], color=colours[name], linestyle=":", linewidth=0.8)
        for row in rows:
            if row["level"] == level and row["point"] == "removal":
                axis.axvline(row["lag_ps"], color="grey", linestyle="-.", linewidth=1, label="removal (pass-fail library)")
            if row["level"] == level and row["point"] == "corner":
                axis.plot([row["lag_ps"]], [row["lead_ps"]], "kx", markersize=9,
                          label=f"corner case ({row['criterion']} library)")
        every = [lead for (at, _, _), (_, leads) in found.items() if at == level for lead in leads]
        low = min(every + [value for (at, _, _), value in flat.items() if at == level])
        axis.set_ylim(low - 10, min(max(every), low + 150) + 10)
        first = rows[0]
        axis.set_title(f"{first['cell']} at {first['clock_ns']:g} ns clock, {first['release_ns']:g} ns pin"
                       + (f", SCE {level}" if level != "-" else ""), fontsize=9)
        axis.set_xlabel("lag of the re-assertion after the clock edge (ps)")
        axis.set_ylabel("least lead of the release before the clock edge (ps)")
        axis.legend(fontsize=6)
        axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"make dependent at commit {commit}; dotted: independent recoveries", fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90, metadata={"Software": None})
    pyplot.close(figure)


def summary_lines(kit_name, cell_name, rows):
    """The summary's lines of one cell and kit: per level and start, the least lag, the independent recoveries, and
    each contour's lead at the least lag of the written range, at the removal and at the largest lag."""
    lines = []
    found, flat = curves(rows), independents(rows)
    removal = {row["level"]: row["lag_ps"] for row in rows if row["point"] == "removal"}
    corner_row = {row["level"]: row for row in rows if row["point"] == "corner"}
    for (level, start, name), (lags, leads) in sorted(found.items(), key=lambda item: (item[0][0], item[0][1] != "dc",
                                                                                        list(FRACTIONS).index(item[0][2]))):
        at_removal = contour.linear(lags, leads, removal[level]) if lags[0] <= removal[level] <= lags[-1] else None
        lines.append(f"| {kit_name} | {cell_name.split('__')[-1]} | {level} | {start} | {name} | {len(lags)} | {lags[0]:.1f} | "
                     f"{leads[0]:.1f} | " + (f"{at_removal:.1f}" if at_removal is not None else "none")
                     + f" | {leads[-1]:.1f} | {flat[level, start, name]:.1f} | {leads[-1] - flat[level, start, name]:+.2f} |")
    return lines, corner_row


def write_summary(grouped_rows, commit, elapsed_s, reused=(0, 0), path=SUMMARY_PATH):
    limits = contour.LIMITS
    lines = ["# The contour of dependent recovery and removal", "",
             f"Written by `make dependent` at commit {commit} ({elapsed_s / 60:.1f} min"
             + (f"; {reused[0]} of {reused[1]} tasks taken from build/dependent/contour, where the digest of the method's "
                "code and deck, the netlist, the starts, the libraries' values and the limits matched an earlier run's"
                if reused[0] else "") + "). "
             "Each cell of lib/tt and each kit, at the kit's smallest transitions of the clock and the asynchronous pin, from "
             "the DC start and the conditioned start: the pin released at lead L before the active clock edge and asserted "
             "again at lag R after it in one deck, and at each lag the least L that stores under pass-fail and under "
             "pushouts of 20%, 10% and 5% of the independent recovery's reference delay (taken on the DC start), to "
             f"{limits['resolution_ps']:g} ps, every run judged under every verdict. A run stores where Q crosses half after "
             "the clock edge (for a latch, after the release) and comes within 10% of the stored rail (for a latch, at or "
             "after the closing edge) with no fall back past half before it. The lags run from the least lag at which a "
             f"release {limits['far_ps']:g} ps ahead of the independent recovery stores, to the pass-fail library's removal "
             f"(for the latch, zero where its removal lies before the closing edge) plus {limits['beyond_removal_ps']:g} "
             f"ps: {limits['initial_lags']} lags crowded toward the least by the cube of their rank, then the midpoint of "
             f"every interval, then the midpoints of the intervals whose midpoint lay more than {limits['tolerance_ps']:g} "
             f"ps from the linear reading of their ends, worst first, up to {limits['max_lags']} lags; an interval narrower "
             f"than {limits['least_interval_ps']:g} ps, or whose pass-fail lead falls by more than {limits['max_slope']:g} ps "
             "a ps of lag, is not halved. The CSV marks each interval whose linear reading held (held) or was not shown "
             "(open); the replay draws its lags from held intervals. The independent recoveries are searched in the same "
             f"session with the pin never asserted again. Each pushout contour must end within {limits['approach_ps']:g} ps "
             "of its independent recovery, and the pass-fail contour's gap to its own must not grow from one lag to the "
             f"next by more than {limits['resolution_ps']:g} ps (design review TR-4); the job fails otherwise.", "",
             "The plain netlists carry no wiring parasitics. The CSV and plot of each cell lie beside this file as "
             "CELL_KIT_tt.csv and .png.", "",
             "Columns: the lag count of the curve, its least lag and the lead there, the lead at the pass-fail library's "
             "removal (linear reading; \"none\" where the removal lies below the least lag, so that no release stores with "
             "the re-assertion there), the lead at the largest lag, the independent recovery, and the gap between the "
             "last two.", "",
             "| kit | cell | SCE | start | criterion | lags | least lag (ps) | lead there (ps) | lead at removal (ps) | "
             "lead at largest lag (ps) | independent (ps) | gap (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    corners = []
    for (kit_name, cell_name), rows in sorted(grouped_rows.items()):
        found, corner_rows = summary_lines(kit_name, cell_name, rows)
        lines += found
        flat = independents(rows)
        for level, row in sorted(corner_rows.items()):
            measured = max(flat[level, start, row["criterion"]] for start in ("dc", "conditioned"))
            corners.append(f"| {kit_name} | {cell_name.split('__')[-1]} | {level} | {row['lead_ps']:.2f} | {row['lag_ps']:.2f} | "
                           f"{measured:.2f} | {measured - row['lead_ps']:+.2f} |")
    lines += ["", "The corner-case point that each plot marks (reports/corner_case.md runs it): the library's recovery and "
              "removal of the pushout criterion at the smallest transitions, read from lib/tt, beside the larger of the two "
              "starts' independent recoveries of that criterion measured here on the dependent deck.", "",
              "| kit | cell | SCE | library recovery (ps) | library removal (ps) | independent recovery here (ps) | "
              "here minus library (ps) |", "|---|---|---|---|---|---|---|"] + corners + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def write(arguments):
    started = time.monotonic()
    commit = report.git_commit()
    for corner_name in arguments.corners:
        grouped, reused, tasks = run(arguments.kits, corner_name, arguments.cells, arguments.fraction, arguments.jobs)
        for (kit_name, cell_name), rows in sorted(grouped.items()):
            write_csv(rows, csv_path(kit_name, cell_name, corner_name), commit)
            read = read_csv(csv_path(kit_name, cell_name, corner_name))
            plot(read, plot_path(kit_name, cell_name, corner_name), commit)
        every = {key: read_csv(csv_path(*key, corner_name)) for key in grouped}
        elapsed = time.monotonic() - started
        print(f"contour: {write_summary(every, commit, elapsed, (reused, tasks))}, {len(grouped)} cells and kits, "
              f"{reused} of {tasks} tasks reused, {elapsed / 60:.1f} min", flush=True)


# The replay: lags drawn between the contour's lags, the leads searched directly

def draws(rows, count, seed):
    """count (level, start, lag) drawn with a generator seeded by seed: the levels and starts in turn from one drawn
    first, one of that pass-fail curve's intervals whose linear reading held, uniformly, and a lag uniformly inside
    it."""
    held = held_of(rows)
    keys = sorted(held, key=lambda key: (key[0], key[1] != "dc"))
    if not keys:
        raise contour.ContourError("the contour holds no curve to replay")
    chosen = random.Random(seed)
    first = chosen.randrange(len(keys))
    picked = []
    for number in range(count):
        level, start = keys[(first + number) % len(keys)]
        if not held[level, start]:
            raise contour.ContourError(f"the {start} start's pass-fail curve holds no interval whose linear reading held")
        left, right = held[level, start][chosen.randrange(len(held[level, start]))]
        picked.append((level, start, rounded(chosen.uniform(left, right))))
    return picked


def replay_cell(kit_name, corner_name, cell_name, scope, folder, gate=None, say=print, fraction=plan.DEFAULT_FRACTION):
    """The replay rows of one cell and kit: at each drawn lag, every criterion's least lead searched directly from
    the drawn start, against the contour's linear reading."""
    rows = read_csv(csv_path(kit_name, cell_name, corner_name))
    found = curves(rows)
    out = []
    picked = draws(rows, REPLAY_COUNT[scope], f"{kit_name}/{cell_name}/{corner_name}/{scope}")
    for level in sorted({level for level, _, _ in picked}):
        cell = Cell(kit_name, corner_name, cell_name, None if level == "-" else level, fraction)
        place = folder / level
        place.mkdir(parents=True, exist_ok=True)
        (place / "cell.spice").write_text(cell.text)
        reference = None
        for variant in cell.variants:
            start = plan.start_of(variant)
            lags = [lag for at, begin, lag in picked if at == level and begin == start]
            if not lags and reference is not None:
                continue
            bench = cell.bench(variant)
            simulator = bench.start(place / variant, gate)
            ramps = bench.point_ramps(cell.x, cell.y)
            try:
                if start == "dc":
                    reference = bench.dependent_reference(simulator, ramps, gate)
                for lag in lags:
                    judges = {name: judge for name, judge in judges_of(reference).items()
                              if (level, start, name) in found and found[level, start, name][0][0] <= lag}
                    read = {name: contour.linear(*found[level, start, name], lag) for name in judges}
                    searched = contour.least_each(lambda lead: bench.run(simulator, ramps, lead, lag, gate), judges,
                                                  read["passfail"], {**dependent.LIMITS, **contour.LIMITS})
                    for name, (lead, _, _) in searched.items():
                        error = lead - read[name]
                        out.append({"kit": kit_name, "cell": cell_name, "level": level, "start": start, "criterion": name,
                                    "lag_ps": lag, "lead_ps": lead, "read_ps": read[name], "error_ps": error,
                                    "verdict": "within" if abs(error) <= REPLAY_TOLERANCE_PS else "miss"})
                simulator.close()
            except Exception:
                simulator.kill()
                raise
    worst = max(out, key=lambda row: abs(row["error_ps"]))
    say(f"contour replay {kit_name} {cell_name}: {len(picked)} lags, worst {worst['error_ps']:+.2f} ps "
        f"({worst['criterion']}, {worst['start']} start, lag {worst['lag_ps']:.1f} ps)")
    return out


def replay(kits, corner_name, cells, scope, workers=1, fraction=plan.DEFAULT_FRACTION, say=print):
    """Every cell and kit's replay rows; the replay fails on a miss beyond 2 ps, or where it cannot run."""
    from ..measure import cores

    tasks = [(kit_name, name) for kit_name, name, level in tasks_of(kits, corner_name, cells)]
    tasks = sorted(set(tasks))
    gate = threading.BoundedSemaphore(workers or cores())
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
        futures = [pool.submit(replay_cell, kit_name, corner_name, name, scope,
                               plan.BUILD / "replay" / "contour" / kit_name / corner_name / name, gate, say, fraction)
                   for kit_name, name in tasks]
    failures = [f"{task[0]} {task[1]}: {future.exception()}" for task, future in zip(tasks, futures) if future.exception()]
    if failures:
        raise contour.ContourError("the contour replay could not run: " + "; ".join(failures))
    rows = [row for future in futures for row in future.result()]
    misses = [row for row in rows if row["verdict"] != "within"]
    return rows, misses


def write_replay(rows, path=REPLAY_PATH, commit=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by lirem contour-replay --scope full (lirem/prove/contour.py), which make publish runs, at commit {commit}\n")
        writer = csv.DictWriter(handle, fieldnames=REPLAY_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def replay_stage(arguments):
    started = time.monotonic()
    for corner_name in arguments.corners:
        rows, misses = replay(arguments.kits, corner_name, arguments.cells, arguments.scope, arguments.jobs,
                              arguments.fraction)
        if arguments.scope == "full":
            write_replay(rows, commit=report.git_commit())
        worst = max(rows, key=lambda row: abs(row["error_ps"]))
        print(f"contour replay {corner_name} ({arguments.scope}): {len(rows)} leads, worst {worst['error_ps']:+.2f} ps "
              f"({worst['kit']} {worst['cell'].split('__')[-1]} {worst['criterion']}), {len(misses)} beyond "
              f"{REPLAY_TOLERANCE_PS:g} ps, {(time.monotonic() - started) / 60:.1f} min", flush=True)
        if misses:
            raise contour.ContourError("contour replay misses: " + "; ".join(
                f"{row['kit']} {row['cell']} {row['level']} {row['start']} {row['criterion']} at lag {row['lag_ps']:.1f} ps: "
                f"{row['lead_ps']:.1f} searched, {row['read_ps']:.1f} read" for row in misses))
