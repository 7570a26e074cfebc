"""Recovery and removal: the constraint bench, shared runs and the refinement of every table of a cell"""

import math
import os
import queue
import threading
from pathlib import Path

from .. import decks, kit, plan, session
from . import condition, grid, search

RESOLUTION_PS = search.RESOLUTION_PS
MAX_STEPS = search.MAX_STEPS
MAX_GROW = search.MAX_GROW
FIRST_HALF_PS = 500.0
NEXT_HALF_PS = 50.0
STEP_PS = 1.0
LEAD_PS = 200.0             # before the first edge
TAIL_PS = 1500.0            # after the later edge ends, many times the flop's resolution time
REFERENCE_SKEW_PS = -5000.0

LIMITS = {"resolution_ps": RESOLUTION_PS, "max_steps": MAX_STEPS, "max_grow": MAX_GROW, "first_centre_ps": 0.0,
          "first_half_ps": FIRST_HALF_PS, "next_half_ps": NEXT_HALF_PS, "step_ps": STEP_PS, "lead_ps": LEAD_PS,
          "tail_ps": TAIL_PS}

COLUMNS = ["index_1", "index_2", "value", "pass_skew_ps", "fail_skew_ps", "steps", "runs", "reference_ps"]

# Refinement of the measured grid
MAX_ROUNDS = 12            # each round adds a point to an axis or ends, so the caps bound it first
SEED_HALF_PS = 1.0          # half the seed bracket around a prediction
REFINED_COLUMNS = COLUMNS + ["round", "grid"]


def constraint_table(cell, role, arc_name):
    timing_type = f"{arc_name}_{role.timing_suffix}"
    arcs = kit.find_arc(cell, role.async_pin, role.clock, timing_type)
    table = arcs[0]["tables"].get("rise_constraint")
    if not table or not table["index_1"] or not table["index_2"]:
        raise plan.PlanError(f"{cell['name']}: the kit's {timing_type} table has no two-axis rise_constraint")
    return timing_type, table


def lowest_load(cell, role):
    loads = [arc["tables"][name]["index_2"] for arc in cell["arcs"] if arc["pin"] == role.output
             for name in ("cell_rise", "cell_fall") if name in arc["tables"]]
    if not loads:
        raise plan.PlanError(f"{cell['name']}: no delay table of {role.output} gives a load index")
    return min(min(index) for index in loads)


def checked_limits(limits):
    unknown = set(limits or {}) - set(LIMITS)
    if unknown:
        raise plan.PlanError(f"unknown search limits: {', '.join(sorted(unknown))}")
    return {**LIMITS, **(limits or {})}


def verdict_of(job, method=None):
    kind = job.criterion.kind
    return search.Verdict(job.arc, kind, job.criterion.fraction if kind == "pushout" else 0.0,
                          method or ("secant" if kind == "pushout" else "bisection"))


class Bench:
    """The constraint deck of one cell, run one transient at a time in a pipe-mode session. Every arc and
    criterion of the cell shares it, because a run's verdicts differ only in how its output is read. A conditioned
    variant starts every transient from initial, the node voltages at the end of its conditioning cycle."""

    def __init__(self, header, cell, netlist_file, ports, limits=None, title="", variant=None, initial=None):
        self.limits = checked_limits(limits)
        self.header = header
        self.role = role = plan.role(cell)
        self.data = plan.constraint_data(role, variant)
        self.variant, self.start_name, self.initial = variant, plan.start_of(variant), initial
        if (self.start_name == "conditioned") != bool(initial):
            raise plan.PlanError(f"a {self.start_name} start " + ("needs the node voltages of its conditioning" if not initial
                                                                  else "takes no node voltages"))
        self.arguments = (header, cell, netlist_file, ports, limits, title)
        _, table = constraint_table(cell, role, "recovery")
        vdd = header.vdd
        if role.clock_edge == "rise":
            clock_from, clock_to, self.clock_threshold = "0", "{vdd}", header.threshold("input", "rise")
        else:
            clock_from, clock_to, self.clock_threshold = "{vdd}", "0", 1 - header.threshold("input", "fall")
        self.release_threshold = header.threshold("input", "rise")
        self.stored = f"v({role.output.lower()})/{vdd:g}" if role.forced == 0 else f"1 - v({role.output.lower()})/{vdd:g}"
        self.shortest_ramp = self.ramp(min(table["index_2"]), "rise")
        # A fast release edge leaves a flop unsettled for over 100 ns, and the kit's slowest release does not: hd
        # dfrtp_1 at a 1.5 ns clock, Q at 0.5 fF, took 280.50, 280.67 and 280.77 ps from clock to Q 5, 20 and 100 ns
        # after a 0.01 ns release, and 280.91, 280.91 and 280.90 ps after a 1.5 ns one (probe of 2026-12-23)
        self.settled_ramp = self.ramp(max(table["index_2"]), "rise")
        static = "\n".join(f"v{pin.lower()} {decks.node(pin)} 0 {{vdd}}" if level else f"v{pin.lower()} {decks.node(pin)} 0 0"
                           for pin, level in sorted(self.data.items()))
        load = lowest_load(cell, role) * header.load_unit
        # what every deck of this cell and start holds, the dependent deck's too
        self.fields = dict(
            initial=condition.initial_lines(initial or {}, role.output.lower()),
            models=str(kit.fet_models()), section=header["model_section"], netlist=netlist_file, temp=f"{header.temperature:g}",
            vdd=f"{vdd:g}", clock_node=decks.node(role.clock), release_node=decks.node(role.async_pin), clock_from=clock_from,
            clock_to=clock_to, static_sources=static, instance=decks.instance(cell["name"], ports),
            output_node=decks.node(role.output), load=decks.number(load))
        self.deck = decks.render(
            "constraint", title=title or (f"{cell['name']} recovery and removal of {role.async_pin} against {role.clock}"
                                          + (f", {variant}" if variant else "")),
            rclk0=decks.number(self.shortest_ramp), rrel0=decks.number(self.shortest_ramp),
            clock_threshold=decks.number(self.clock_threshold), release_threshold=decks.number(self.release_threshold),
            lead=decks.number(self.limits["lead_ps"]), **self.fields)

    def ramp(self, transition, edge):
        """Ramp length in ps, rounded as the deck receives it."""
        found = self.header.ramp(transition, edge) / 1e-12
        if found <= 0:
            raise decks.DeckError("every ramp must be longer than zero")
        return float(decks.number(found))

    def ramps(self, x, y):
        return self.ramp(x, self.role.clock_edge), self.ramp(y, "rise")

    def window(self, clock_ramp, release_ramp, skew):
        """(clock threshold time, time the run must reach, stop time), in ps: the lead before the first edge and the
        tail after the later one ends."""
        clock_half = clock_ramp * self.clock_threshold
        release_half = release_ramp * self.release_threshold - skew
        t50 = self.limits["lead_ps"] + max(clock_half, release_half)
        clock_end = t50 - clock_half + clock_ramp
        release_end = t50 + skew - release_ramp * self.release_threshold + release_ramp
        need = max(clock_end, release_end) + self.limits["tail_ps"]
        return t50, need, math.ceil(need + 10)

    def start(self, folder, gate=None):
        return session.Simulator(self.deck, folder, gate)

    def run(self, simulator, clock_ramp, release_ramp, skew, gate=None):
        """One transient and the figures that every verdict reads."""
        if gate is None:
            return self.transient(simulator, clock_ramp, release_ramp, skew)
        with gate:
            return self.transient(simulator, clock_ramp, release_ramp, skew)

    def transient(self, simulator, clock_ramp, release_ramp, skew):
        skew = float(decks.number(skew))
        t50, need, stop = self.window(clock_ramp, release_ramp, skew)
        settings = [f"alterparam rclk={decks.number(clock_ramp)}", f"alterparam rrel={decks.number(release_ramp)}",
                    f"alterparam skew={decks.number(skew)}"]
        run_transient(simulator, settings, self.limits["step_ps"], stop, need, f"at skew {skew:.6g} ps")

        # levels on the normalised output: 0 forced, 1 stored
        first_edge = decks.number(self.limits["lead_ps"] * 1e-12)
        output = simulator.command([f"let qn = {self.stored}", "let lirem_final = qn[length(qn)-1]",
                                    "let lirem_peak = vecmax(qn)", f"let lirem_before = vecmax(qn * (time le {first_edge}))",
                                    "echo lirem levels $&lirem_final $&lirem_peak $&lirem_before"])
        final, peak, before = figures(output, "levels", 3)
        if before > search.FORCED_LEVEL:
            raise search.SearchError(f"Q is at {before:.3f} of the stored level before the first edge of the run at skew "
                                     f"{skew:.6g} ps, where the {self.start_name} start must leave it forced")
        delay = -1.0
        if final >= search.STORED_LEVEL:
            crossing = stored_crossing(simulator, f"at skew {skew:.6g} ps")
            if crossing is not None:
                # a latch's output follows the release while it is open and has no edge at its closing, so its delay
                # runs from the release
                origin = t50 + skew if self.role.storage == "latch" else t50
                delay = crossing - origin
        simulator.command(["destroy all"])
        return search.Run(skew, final, peak, delay)

    def reference_ramps(self, clock_ramp, release_ramp):
        """The ramps of a point's pushout reference, which also key it. A flop's delay runs from the clock, and its
        reference is the settled clock-to-Q with the release far ahead, so it takes the kit's slowest release ramp
        whatever the point's, after which the flop has settled when the clock comes. A latch's runs from the
        release, whose ramp lengthens it, so the latch takes the point's own."""
        return clock_ramp, release_ramp if self.role.storage == "latch" else self.settled_ramp

    def reference_bench(self):
        """The bench that the pushout reference is taken on: this one from the DC start, else its DC twin, because a
        latch's conditioning cycle would put its last GATE edge on the reference's release (hd dlrtp_1: 196.9 ps
        against 63.9 ps)."""
        if not self.initial:
            return self
        level = plan.level_of(self.variant)
        return Bench(*self.arguments, variant=plan.variant_name(level, "dc"))

    def reference(self, simulator, ramps, gate=None):
        """The delay to Q with the release far ahead of the clock, for every pushout verdict at these ramps. The
        simulator must run this bench's reference_bench."""
        run = self.run(simulator, *ramps, REFERENCE_SKEW_PS, gate)
        if run.delay < 0:
            raise search.SearchError(f"the reference run at ramps {ramps[0]:g} and {ramps[1]:g} ps did not store the data")
        return run.delay


def ended(output):
    (last,) = figures(output, "end", 1)
    return last


def run_transient(simulator, settings, step_ps, stop_ps, need_ps, where):
    """One transient of a pipe-mode session after its alterparam lines. ngspice can stop with "timestep too small"
    where a step lands a hair before a ramp corner, so the run is taken once more at 0.9 of the step (DR-10 holds 1
    and 0.7 ps to 0.2 ps); a second stop short of need_ps fails."""
    step = step_ps * 1e-12
    ending = ["let lirem_last = time[length(time)-1]", "echo lirem end $&lirem_last"]
    output = simulator.command(settings + ["reset", f"tran {decks.number(step)} {stop_ps}e-12 0 {decks.number(step)}"] + ending)
    if ended(output) < need_ps * 1e-12:
        retry = decks.number(0.9 * step)
        output = simulator.command(["destroy all", f"tran {retry} {stop_ps}e-12 0 {retry}"] + ending)
        if ended(output) < need_ps * 1e-12:
            raise search.SearchError(f"the transient {where} stopped at {ended(output):g} s, short of {need_ps * 1e-12:g} s")


def stored_crossing(simulator, where, after=None):
    """The time in ps at which the normalised output qn of the last transient first crosses half (after the time in
    s, where given), or None where it falls back through half after that. meas keeps tq to 7 digits, so a sample
    between the rounded and the true crossing would read as a fall back; samples within a millionth of tq count as
    before the crossing."""
    start = f" td={decks.number(after)}" if after is not None else ""
    output = simulator.command([f"meas tran tq when qn=0.5 rise=1{start}", "let tail = qn + 2*(time lt tq*(1 + 1e-6))",
                                "let lirem_low = vecmin(tail)", "echo lirem crossing $&lirem_low"], measures="tq")
    (low,) = figures(output, "crossing", 1)
    found = [value for name, value in output.measures if name == "tq"]
    if len(found) != 1:
        raise search.SearchError(f"the run {where} stored the data but gave no crossing time")
    return found[0] * 1e12 if low >= search.HALF_SWING else None


def figures(output, kind, count):
    found = output.of(kind)
    if len(found) != 1 or len(found[0]) != count:
        raise search.SearchError(f"expected one '{kind}' line of {count} figures from ngspice, got {found}")
    try:
        return [float(value) for value in found[0]]
    except ValueError:
        raise search.SearchError(f"garbled '{kind}' line: {' '.join(found[0])}") from None


class Task:
    """One table point and the requests of every table at it."""

    def __init__(self, x, y, ramps):
        self.x, self.y = x, y
        self.clock_ramp, self.release_ramp = ramps
        self.requests = []


class Runs:
    """The runs of one bench, kept by table point, and the sessions that make them. A point's runs stay for every
    later request at it, and a request reads all of them, so a point's results do not depend on which session
    ran it or on how many sessions there are."""

    def __init__(self, bench, folder, workers=1, gate=None, say=None, label=""):
        self.bench, self.folder, self.workers, self.gate = bench, folder, max(1, workers), gate
        self.say, self.label = say or (lambda text: None), label
        self.by_point, self.references = {}, {}
        self.idle, self.started = [], 0
        self.lock = threading.Lock()
        self.reference_locks = {}
        self.reference_idle, self.reference_started = [], 0
        self.transients = 0

    def simulator(self):
        with self.lock:
            if self.idle:
                return self.idle.pop()
            self.started += 1
            number = self.started
        return self.bench.start(self.folder / f"session{number}", self.gate)

    def reference(self, simulator, ramps):
        with self.lock:
            guard = self.reference_locks.setdefault(ramps, threading.Lock())
        with guard:
            if ramps not in self.references:
                self.references[ramps] = (self.conditioned_reference(ramps) if self.bench.initial
                                          else self.bench.reference(simulator, ramps, self.gate))
                self.count(1)
            return self.references[ramps]

    def conditioned_reference(self, ramps):
        """A conditioned bench's reference, run in a session of its DC twin; each worker that needs one takes an
        idle session or starts its own."""
        with self.lock:
            simulator = self.reference_idle.pop() if self.reference_idle else None
            if simulator is None:
                self.reference_started += 1
                number = self.reference_started
        if simulator is None:
            simulator = self.bench.reference_bench().start(self.folder / f"reference{number}", self.gate)
        try:
            value = self.bench.reference(simulator, ramps, self.gate)
        except Exception:
            simulator.kill()
            raise
        with self.lock:
            self.reference_idle.append(simulator)
        return value

    def count(self, number):
        with self.lock:
            self.transients += number

    def settle(self, simulator, task):
        runs = self.by_point.setdefault(grid.key(task.x, task.y), [])
        ramps = self.bench.reference_ramps(task.clock_ramp, task.release_ramp)

        def simulate(skew):
            self.count(1)
            return self.bench.run(simulator, task.clock_ramp, task.release_ramp, skew, self.gate)

        try:
            search.settle(task.requests, runs, simulate, lambda: self.reference(simulator, ramps), self.bench.limits)
        except search.SearchError as error:
            raise search.SearchError(f"{self.label} at ({task.x:.6g}, {task.y:.6g}): {error}") from None
        for request in task.requests:
            if request.verdict.uses_reference:
                request.reference = self.references[ramps]

    def stage(self, name, tasks, tables=""):
        """Settle every task, in as many sessions as there are workers; each session stays for later stages."""
        if not tasks:
            return
        work = queue.Queue()
        for task in tasks:
            work.put(task)
        total, failures, done = len(tasks), [], [0]
        every = max(1, total // 4)
        self.say(f"{self.label}: {name}: {total} points for {tables}")

        def worker():
            simulator = None
            try:
                simulator = self.simulator()
                while not failures:
                    try:
                        task = work.get_nowait()
                    except queue.Empty:
                        break
                    self.settle(simulator, task)
                    with self.lock:
                        done[0] += 1
                        left = total - done[0]
                    if left and left % every == 0:
                        self.say(f"{self.label}: {name}: {left} of {total} points left, {self.transients} transients so far")
            except Exception as error:
                failures.append(error)
                if simulator:
                    simulator.kill()
                return
            with self.lock:
                self.idle.append(simulator)

        threads = [threading.Thread(target=worker) for _ in range(min(self.workers, total))]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if failures:
            raise failures[0]

    def close(self):
        found = None
        for simulator in self.idle + self.reference_idle:
            try:
                simulator.close()
            except session.SessionError as error:
                found = found or error
        self.idle, self.reference_idle = [], []
        if found:
            raise found

    def kill(self):
        for simulator in self.idle + self.reference_idle:
            simulator.kill()
        self.idle, self.reference_idle = [], []


def halved(axis):
    """An axis with the geometric midpoint of each interval. Every table of dfrtp_1 missed all such midpoints of the
    kit's 3-point axes, so the refinement starts from them instead of checking them first (DR-19)."""
    return sorted(set(axis) | {grid.midpoint(low, high) for low, high in zip(axis, axis[1:])})


class Table:
    """The refinement of one table: its measured axes, its values and the record of its rounds."""

    def __init__(self, job, verdict, kit_axes, start, unit, offset):
        self.job, self.verdict, self.unit, self.offset = job, verdict, unit, offset
        self.kit_axes = [list(axis) for axis in kit_axes]
        xs, ys = halved(self.kit_axes[0]), halved(self.kit_axes[1])
        if start:
            if not (set(self.kit_axes[0]) <= set(start[0]) and set(self.kit_axes[1]) <= set(start[1])):
                raise plan.PlanError(f"{job.label()}: a start grid must hold the kit's index values")
            xs, ys = sorted(start[0]), sorted(start[1])
        self.xs, self.ys = list(xs), list(ys)
        self.measured = {}
        self.summary = {"kit_axes": self.kit_axes, "start_axes": [self.xs, self.ys], "rounds": []}
        self.status, self.full, self.done = "misses", False, False
        self.requests = {}

    def skew(self, value_ps):
        return -value_ps if self.verdict.sense > 0 else value_ps

    def values(self):
        return {point: row[2] * self.unit for point, row in self.measured.items()}

    def ask(self, x, y, mode, centre, half):
        request = search.Request(self.verdict, mode, centre, half)
        self.requests[grid.key(x, y)] = request
        return x, y, request

    def searched(self, name):
        """Take the results of this table's search requests of a stage."""
        for point, request in self.requests.items():
            if request.mode != "search":
                continue
            passing, failing = request.outcome
            value_ps = self.skew(passing)
            row = [point[0], point[1], value_ps / self.unit, passing, failing, request.steps, request.runs, request.reference, name]
            self.measured[point] = row
        self.spent()

    def spent(self):
        self.summary["transients"] = self.summary.get("transients", 0) + sum(request.runs for request in self.requests.values())
        self.requests = {}

    def result(self):
        on_grid = {grid.key(x, y) for x in self.xs for y in self.ys}
        missing = [point for point in on_grid if point not in self.measured]
        if missing:
            raise plan.PlanError(f"{self.job.label()}: grid points {missing[:3]} were never measured")
        self.summary.update({"status": self.status, "axes": [self.xs, self.ys],
                             "worst_miss_ps": max([record.get("worst_miss_ps", 0.0) for record in self.summary["rounds"][-1:]])})
        return [row + [int(point in on_grid)] for point, row in sorted(self.measured.items())], self.summary


def run_group(jobs, context, folder, say=None, gate=None, workers=1, start=None, make_bench=None, initial=None):
    """Measure the recovery and removal tables of one cell together: every run narrows the bracket of each table
    that it falls in, and each table keeps its own verdicts and refinement. start maps a job to a start grid that
    holds the kit's; initial holds the node voltages of a conditioned start. Returns {job: (rows, summary)}."""
    say = say or (lambda text: None)
    variant = jobs[0].variant
    if any(job.variant != variant for job in jobs):
        raise plan.PlanError("the tables of one group share a bench, so they must share its data levels and start")
    bench = (make_bench or Bench)(context.header, context.cell, os.path.relpath(folder / "cell.spice", folder / "session1"),
                                  context.ports, variant=variant, initial=initial)
    label = " ".join(filter(None, (jobs[0].kit, jobs[0].corner, jobs[0].short, variant)))
    runs = Runs(bench, folder, workers, gate, say, label)
    unit = context.header.time_unit / 1e-12
    offset = grid.OFFSET_NS * 1e-9 / context.header.time_unit
    tables = []
    for job in sorted(jobs, key=lambda job: verdict_of(job).rank):
        timing_type, kit_table = constraint_table(context.cell, bench.role, job.arc)
        table = Table(job, verdict_of(job), [kit_table["index_1"], kit_table["index_2"]], (start or {}).get(job), unit, offset)
        table.summary["timing_type"] = timing_type
        tables.append(table)
    limits = bench.limits

    def stage(name, asked):
        """asked: (table, [(x, y, request)]) pairs; one task per point holds every table's request at it."""
        tasks = {}
        for _, requests in asked:
            for x, y, request in requests:
                point = grid.key(x, y)
                if point not in tasks:
                    tasks[point] = Task(x, y, bench.ramps(x, y))
                tasks[point].requests.append(request)
        names = ", ".join(table.verdict.describe() for table, requests in asked if requests)
        runs.stage(name, [tasks[point] for point in sorted(tasks)], names or "no table")

    try:
        # the kit's grid: its first point from a wide bracket, then its first row and column around that value,
        # then the rest around the sum of their row's and column's change
        stage("round 0, first point", [(table, [table.ask(table.xs[0], table.ys[0], "search", limits["first_centre_ps"],
                                                          limits["first_half_ps"])]) for table in tables])
        for table in tables:
            table.searched("round0")
        asked = []
        for table in tables:
            first = table.values()[grid.key(table.xs[0], table.ys[0])]
            edge = [(x, table.ys[0]) for x in table.xs[1:]] + [(table.xs[0], y) for y in table.ys[1:]]
            asked.append((table, [table.ask(x, y, "search", table.skew(first), limits["next_half_ps"]) for x, y in edge]))
        stage("round 0, first row and column", asked)
        for table in tables:
            table.searched("round0")
        asked = []
        for table in tables:
            known = table.values()
            corner = known[grid.key(table.xs[0], table.ys[0])]
            inner = [(x, y) for x in table.xs[1:] for y in table.ys[1:]]
            asked.append((table, [table.ask(x, y, "search", table.skew(known[grid.key(x, table.ys[0])] + known[grid.key(table.xs[0], y)]
                                                                        - corner), SEED_HALF_PS) for x, y in inner]))
        stage("round 0, the rest", asked)
        for table in tables:
            table.searched("round0")

        for number in range(1, MAX_ROUNDS + 1):
            active = [table for table in tables if not table.done]
            if not active:
                break
            say(f"{label}: round {number} of at most {MAX_ROUNDS}: {len(active)} of {len(tables)} tables refining")
            stage(f"round {number} checks", [(table, check_requests(table)) for table in active])
            missing_stage = [(table, after_checks(table, number)) for table in active]
            stage(f"round {number} midpoints", [(table, requests) for table, requests in missing_stage if requests])
            for table, requests in missing_stage:
                if requests:
                    table.searched(f"round{number}/missing")
                    after_missing(table)
            growing = [table for table in active if not table.done]
            asked = [(table, measure_requests(table)) for table in growing]
            stage(f"round {number} new grid points", asked)
            for table in growing:
                table.searched(f"round{number}/measure")
                after_measure(table)
        runs.close()
    except Exception:
        runs.kill()
        raise

    found = {}
    for table in tables:
        table.summary["stopped"] = ({"agrees": "every midpoint agrees"}.get(table.status, "an axis would pass its cap" if table.full
                                    else "rounds"))
        table.summary["shared_with"] = [other.job.criterion.name + " " + other.job.arc for other in tables if other is not table]
        if table.verdict.uses_reference:
            table.summary["references"] = len(runs.references)
            table.summary["transients"] += len(runs.references)
        found[table.job] = table.result()
    say(f"{label}: {runs.transients} transients for {len(tables)} tables")
    return found


# One round of a table

def check_requests(table):
    """Check the midpoints of the grid that the table has not measured, against the fit's prediction."""
    known = table.values()
    table_ps = [[known[grid.key(x, y)] for y in table.ys] for x in table.xs]
    table.checks = grid.candidates(table.xs, table.ys)
    table.predicted = {grid.key(x, y): grid.predict(table.xs, table.ys, table_ps, x, y, kind, table.offset)
                       for x, y, kind in table.checks}
    table.table_ps = table_ps
    return [table.ask(x, y, "check", table.skew(table.predicted[grid.key(x, y)]), grid.AGREE_PS)
            for x, y, _ in table.checks if grid.key(x, y) not in known]


def after_checks(table, number):
    """Record the checks; a table whose midpoints all agree is done. Returns the searches of the missing midpoints
    where the grid would pass its cap."""
    known = table.values()
    agree = {point: abs(known[point] - table.predicted[point]) <= grid.AGREE_PS for point in table.predicted if point in known}
    for point, request in table.requests.items():
        agree[point] = request.outcome[0]
    checked = len(table.requests)
    table.spent()
    table.missing = [(x, y, kind) for x, y, kind in table.checks if not agree[grid.key(x, y)]]
    table.record = {"axes": [table.xs, table.ys], "checks": len(table.checks), "checked": checked, "missing": len(table.missing)}
    table.summary["rounds"].append(table.record)
    if not table.missing:
        table.status, table.done = "agrees", True
        return []

    # the grid grows by every missing midpoint; where an axis would pass its cap, the missing midpoints are
    # measured first and the axis takes those that miss most until it is full
    table.new_xs, table.new_ys = grid.grown(table.xs, table.ys, table.missing)
    table.capped = len(table.new_xs) > grid.MEASURED_CAP or len(table.new_ys) > grid.MEASURED_CAP
    if not table.capped:
        return []
    return [table.ask(x, y, "search", table.skew(table.predicted[grid.key(x, y)]), SEED_HALF_PS)
            for x, y, _ in table.missing if grid.key(x, y) not in table.measured]


def after_missing(table):
    known = table.values()
    misses = {grid.key(x, y): abs(known[grid.key(x, y)] - table.predicted[grid.key(x, y)]) for x, y, _ in table.missing}
    table.record["worst_miss_ps"] = max(misses.values())
    xs, ys, new_xs, new_ys = table.xs, table.ys, table.new_xs, table.new_ys
    table.full = (len(xs) >= grid.MEASURED_CAP and len(new_xs) > len(xs)) or (len(ys) >= grid.MEASURED_CAP and len(new_ys) > len(ys))
    if table.full:
        table.done = True
        return
    table.new_xs, table.new_ys = grid.trimmed(xs, ys, table.missing, misses, grid.MEASURED_CAP)
    table.record["trimmed_to_cap"] = True


def measure_requests(table):
    targets = [(x, y) for x in table.new_xs for y in table.new_ys if grid.key(x, y) not in table.measured]
    fit = grid.fit(table.xs, table.ys, table.table_ps, table.offset)
    return [table.ask(x, y, "search", table.skew(table.predicted.get(grid.key(x, y), fit(x, y))), SEED_HALF_PS)
            for x, y in targets]


def after_measure(table):
    known = table.values()
    misses = [abs(known[grid.key(x, y)] - table.predicted[grid.key(x, y)]) for x, y, _ in table.missing if grid.key(x, y) in known]
    table.record["worst_miss_ps"] = max(misses, default=0.0)
    table.xs, table.ys = table.new_xs, table.new_ys


# Direct searches at given points, for the replay and the tests

def search_points(job, header, cell, netlist_file, ports, points, folder, seeds=None, checks=(), method=None, limits=None,
                  gate=None, make_bench=None, initial=None):
    """Search or check one table at points [(x, y)] in one session. seeds maps a point's index to (centre, half)
    in ps of skew, else the first point starts wide and each later one around its predecessor's result; a point in
    checks is only checked against its seed. initial holds the node voltages of a conditioned start, whose pushout
    references come from a second session on the DC start. Returns one Request a point, with its outcome, steps and
    runs."""
    bench = (make_bench or Bench)(header, cell, netlist_file, ports, limits, variant=job.variant, initial=initial)
    verdict = verdict_of(job, method)
    simulator = bench.start(folder, gate)
    found, references, sessions = [], {}, [simulator]
    try:
        centre, half = bench.limits["first_centre_ps"], bench.limits["first_half_ps"]
        for number, (x, y) in enumerate(points):
            if seeds and number in seeds:
                centre, half = seeds[number]
            request = search.Request(verdict, "check" if number in checks else "search", centre, half)
            clock_ramp, release_ramp = bench.ramps(x, y)

            ramps = bench.reference_ramps(clock_ramp, release_ramp)

            def reference():
                if ramps not in references:
                    if bench.initial and len(sessions) == 1:
                        sessions.append(bench.reference_bench().start(Path(f"{folder}-reference"), gate))
                    references[ramps] = bench.reference(sessions[-1], ramps, gate)
                return references[ramps]

            runs = []
            search.settle([request], runs, lambda skew: bench.run(simulator, clock_ramp, release_ramp, skew, gate), reference,
                          bench.limits)
            request.point, request.history = (x, y), runs
            if verdict.uses_reference:
                request.reference = references[ramps]
            found.append(request)
            if request.mode == "search":
                centre, half = request.outcome[0], bench.limits["next_half_ps"]
    except Exception:
        for started in sessions:
            started.kill()
        raise
    for started in sessions:
        started.close()
    return found


def conditioning(header, cell, netlist_file, netlist_text, ports, variant, limits=None):
    """The conditioning cycle of a recovery and removal bench: the asynchronous pin asserted and the data at the
    variant's levels while the clock makes one cycle, ending at the bench's own start levels with Q forced."""
    limits = condition.checked_limits(limits)
    role = plan.role(cell)
    data = plan.constraint_data(role, variant)
    _, table = constraint_table(cell, role, "recovery")
    fast = min(table["index_1"])
    busy = 1 if role.clock_edge == "rise" else 0
    ramps = tuple(float(decks.number(header.ramp(fast, edge) / 1e-12)) for edge in (("rise", "fall") if busy else ("fall", "rise")))
    points, end = condition.cycle(1 - busy, busy, ramps, limits["high_phase_ns"] * 1000, limits["idle_phase_ns"] * 1000,
                                  limits["lead_ps"])
    waves = {role.clock: points, role.async_pin: [(0.0, 0)]}
    waves.update({pin: [(0.0, level)] for pin, level in data.items()})
    level = plan.level_of(variant)
    title = (f"{cell['name']} conditioning with {role.async_pin} asserted: {role.clock} {'high' if busy else 'low'} for "
             f"{limits['high_phase_ns']:g} ns, then {limits['idle_phase_ns']:g} ns at rest" + (f", {level}" if level else ""))
    return condition.Conditioning(header, cell, netlist_file, netlist_text, ports, waves, end, role.forced,
                                  lowest_load(cell, role) * header.load_unit, title, limits)


def start_state(header, cell, netlist_file, netlist_text, ports, variant, folder, gate=None, limits=None, say=None):
    """The node voltages that a variant's bench starts from: None for the DC start, else its conditioning's end,
    simulated in folder unless a result with the same digest is there."""
    if plan.start_of(variant) == "dc":
        return None
    found = conditioning(header, cell, netlist_file, netlist_text, ports, variant, limits)
    return found.run(folder, gate, say)


def value_of(job, header, request):
    """A searched request's constraint in library time units."""
    passing = request.outcome[0]
    return (-passing if job.arc == "recovery" else passing) * 1e-12 / header.time_unit
