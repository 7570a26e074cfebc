"""Recovery and removal by search in one ngspice session"""

import os

from .. import decks, kit, plan
from . import grid

RESOLUTION_PS = 0.1
MAX_STEPS = 24
MAX_GROW = 6
FIRST_HALF_PS = 500.0
NEXT_HALF_PS = 50.0
STEP_PS = 1.0
LEAD_PS = 200.0             # before the first edge
TAIL_PS = 1500.0            # after the later edge ends, many times the flop's resolution time

LIMITS = {"resolution_ps": RESOLUTION_PS, "max_steps": MAX_STEPS, "max_grow": MAX_GROW, "first_centre_ps": 0.0,
          "first_half_ps": FIRST_HALF_PS, "next_half_ps": NEXT_HALF_PS, "step_ps": STEP_PS, "lead_ps": LEAD_PS,
          "tail_ps": TAIL_PS}

COLUMNS = ["index_1", "index_2", "value", "pass_skew_ps", "fail_skew_ps", "steps", "runs", "reference_ps"]


def snake(rows, columns):
    """Grid points row by row, every other row reversed, so each point follows a neighbour."""
    order = []
    for i in range(rows):
        span = range(columns) if i % 2 == 0 else reversed(range(columns))
        order.extend((i, j) for j in span)
    return order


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


def render(job, header, cell, netlist_file, ports, points=None, method=None, limits=None, seeds=None, checks=()):
    """The search deck of one table; points overrides the kit's grid as [(i, j, related, constrained)], and
    seeds gives some points a bracket of their own as {(i, j): (centre ps, half width ps)}. Points in checks
    are not searched: the session only says whether their seed ends give opposite verdicts."""
    unknown = set(limits or {}) - set(LIMITS)
    if unknown:
        raise plan.PlanError(f"unknown search limits: {', '.join(sorted(unknown))}")
    limits = {**LIMITS, **(limits or {})}
    role = plan.role(cell)
    timing_type, table = constraint_table(cell, role, job.arc)
    if method is None:
        method = "secant" if job.criterion.kind == "pushout" else "bisection"
    if points is None:
        points = [(i, j, table["index_1"][i], table["index_2"][j]) for i, j in snake(len(table["index_1"]), len(table["index_2"]))]
    clock_ramps = [header.ramp(related, role.clock_edge) / 1e-12 for _, _, related, _ in points]
    release_ramps = [header.ramp(constrained, "rise") / 1e-12 for _, _, _, constrained in points]
    if min(clock_ramps + release_ramps) <= 0:
        raise decks.DeckError("every ramp must be longer than zero")
    vdd = header.vdd
    if role.clock_edge == "rise":
        clock_from, clock_to, clock_threshold = "0", "{vdd}", header.threshold("input", "rise")
    else:
        clock_from, clock_to, clock_threshold = "{vdd}", "0", 1 - header.threshold("input", "fall")
    stored = f"v({role.output.lower()})/{vdd:g}" if role.forced == 0 else f"1 - v({role.output.lower()})/{vdd:g}"
    static = "\n".join(f"v{pin.lower()} {decks.node(pin)} 0 {{vdd}}" if level else f"v{pin.lower()} {decks.node(pin)} 0 0"
                       for pin, level in sorted(role.data.items()))
    load = lowest_load(cell, role) * header.load_unit
    text = decks.render(
        "constraint",
        title=f"{job.short} {job.kit} {job.corner} {timing_type} of {role.async_pin} against {role.clock}, {job.criterion.describe()}",
        models=str(kit.MODELS), section=header["model_section"], netlist=netlist_file, temp=f"{header.temperature:g}",
        vdd=f"{vdd:g}", rclk0=decks.number(clock_ramps[0]), rrel0=decks.number(release_ramps[0]),
        clock_threshold=decks.number(clock_threshold), release_threshold=decks.number(header.threshold("input", "rise")),
        clock_node=decks.node(role.clock), release_node=decks.node(role.async_pin),
        clock_from=clock_from, clock_to=clock_to, static_sources=static,
        instance=decks.instance(cell["name"], ports), output_node=decks.node(role.output), load=decks.number(load),
        ilist=" ".join(str(i) for i, _, _, _ in points), jlist=" ".join(str(j) for _, j, _, _ in points),
        rclist=decks.spice_list(clock_ramps), rrlist=decks.spice_list(release_ramps), npoints=len(points),
        clist=decks.spice_list([(seeds or {}).get((i, j), (0.0, 0.0))[0] for i, j, _, _ in points]),
        hlist=decks.spice_list([(seeds or {}).get((i, j), (0.0, 0.0))[1] for i, j, _, _ in points]),
        mlist=" ".join("1" if (i, j) in checks else "0" for i, j, _, _ in points),
        sense=1 if job.arc == "recovery" else -1, pushout=int(job.criterion.kind == "pushout"),
        fraction=decks.number(job.criterion.fraction if job.criterion.kind == "pushout" else 0),
        secant=int(method == "secant"), resolution=decks.number(limits["resolution_ps"]), max_steps=int(limits["max_steps"]),
        max_grow=int(limits["max_grow"]), first_centre=decks.number(limits["first_centre_ps"]),
        first_half=decks.number(limits["first_half_ps"]), next_half=decks.number(limits["next_half_ps"]),
        step=decks.number(limits["step_ps"] * 1e-12), retry_step=decks.number(0.9 * limits["step_ps"] * 1e-12),
        lead=decks.number(limits["lead_ps"]), tail=decks.number(limits["tail_ps"]),
        reference_ramp=decks.number(header.ramp(min(table["index_2"]), "rise") / 1e-12),
        stored_level=stored)
    settings = {**limits, "method": method, "criterion": job.criterion.name, "fraction": job.criterion.fraction,
                "refinement": {"max_rounds": MAX_ROUNDS, "seed_half_ps": SEED_HALF_PS, "parts": PARTS,
                               "agree_ps": grid.AGREE_PS, "measured_cap": grid.MEASURED_CAP, "offset_ns": grid.OFFSET_NS}}
    return text, points, settings


MEASURES = "tq"


def verdicts(output):
    """{(i, j): True where a checked point's seed ends bracket the boundary, False where they do not}."""
    found = {}
    for kind in ("agree", "disagree"):
        for fields in output.of(kind):
            if len(fields) != 4:
                raise plan.PlanError(f"garbled {kind} line: {' '.join(fields)}")
            found[int(fields[0]), int(fields[1])] = kind == "agree"
    return found


def rows(job, header, output, points):
    """result.csv rows from the session's point lines, in library time units."""
    found = {}
    for fields in output.of("point"):
        if len(fields) != 7:
            raise plan.PlanError(f"garbled point line: {' '.join(fields)}")
        i, j = int(fields[0]), int(fields[1])
        passing, failing, steps, runs, reference = (float(value) for value in fields[2:])
        found[i, j] = (passing, failing, int(steps), int(runs), reference)
    rows = []
    for i, j, related, constrained in points:
        if (i, j) not in found:
            raise plan.PlanError(f"{job.label()}: point {i} {j} is missing from the session's output")
        passing, failing, steps, runs, reference = found[i, j]
        value_ps = -passing if job.arc == "recovery" else passing
        rows.append([related, constrained, value_ps * 1e-12 / header.time_unit, passing, failing, steps, runs, reference])
    return rows


# Refinement of the measured grid

MAX_ROUNDS = 12            # each round adds a point to an axis or ends, so the caps bound it first
SEED_HALF_PS = 2.0
# Each round runs as this many sessions side by side. It is fixed, not the core count, because the split
# decides where a search starts, and the tables must come out the same on every machine.
PARTS = 2

REFINED_COLUMNS = COLUMNS + ["round", "grid"]


def chunks(points, count):
    """points cut into count runs of neighbours, none empty."""
    count = max(1, min(count, len(points)))
    size, extra = divmod(len(points), count)
    found, start = [], 0
    for number in range(count):
        end = start + size + (number < extra)
        found.append(points[start:end])
        start = end
    return found


def run_job(job, context, folder, progress=None, run_session=None, start=None):
    """Measure the kit's grid, or a start grid that holds it, then rounds of midpoint checks, until every
    midpoint agrees with the fit through the grid or an axis would pass its cap. A midpoint is checked by two
    runs at its prediction +-0.6 ps, and measured in full only where it misses or joins the grid. Each round
    runs as PARTS sessions. Returns (rows, summary)."""
    from concurrent.futures import ThreadPoolExecutor

    from .. import session

    run_session = run_session or session.run
    role = plan.role(context.cell)
    timing_type, table = constraint_table(context.cell, role, job.arc)
    xs, ys = list(table["index_1"]), list(table["index_2"])
    kit_axes = [list(xs), list(ys)]
    if start:
        if not (set(xs) <= set(start[0]) and set(ys) <= set(start[1])):
            raise plan.PlanError(f"{job.label()}: a start grid must hold the kit's index values")
        xs, ys = sorted(start[0]), sorted(start[1])
    offset = grid.OFFSET_NS * 1e-9 / context.header.time_unit
    unit = context.header.time_unit / 1e-12
    measured, counter = {}, iter(range(1_000_000))

    def run_part(name, points, seeds, checks):
        netlist = os.path.relpath(folder / "cell.spice", folder / name)
        deck, points, _ = render(job, context.header, context.cell, netlist, context.ports, points=points, seeds=seeds, checks=checks)
        output = run_session(deck, folder / name, MEASURES, progress)
        searched = [point for point in points if (point[0], point[1]) not in checks]
        return searched, rows(job, context.header, output, searched), verdicts(output)

    def run_round(name, points, seeds=None, checks=()):
        """Search or check points in PARTS sessions; returns the checks' verdicts by point."""
        parts = chunks(points, PARTS)
        with ThreadPoolExecutor(len(parts)) as pool:
            done = list(pool.map(lambda number: run_part(f"{name}/part{number}", parts[number], seeds, checks), range(len(parts))))
        found = {}
        for searched, results, checked in done:
            for row, (_, _, x, y) in zip(results, searched):
                measured[grid.key(x, y)] = row + [name]
            found.update(checked)
        return found

    def skew(value_ps):
        return -value_ps if job.arc == "recovery" else value_ps

    def values():
        return {point: row[2] * unit for point, row in measured.items()}

    def search(name, targets, half):
        """Full searches of (x, y, predicted ps), seeded at the prediction. A midpoint that an earlier round measured
        is not searched again, so there may be none."""
        if not targets:
            return
        points = [(next(counter), 0, x, y, predicted) for x, y, predicted in sorted(targets)]
        run_round(name, [point[:4] for point in points], {point[:2]: (skew(point[4]), half) for point in points})

    # kit grid, then rounds of midpoints
    run_round("round0", [(i, j, xs[i], ys[j]) for i, j in snake(len(xs), len(ys))])
    summary = {"timing_type": timing_type, "kit_axes": kit_axes, "start_axes": [xs, ys], "rounds": []}
    status, full = "misses", False
    for number in range(1, MAX_ROUNDS + 1):
        known = values()
        table_ps = [[known[grid.key(x, y)] for y in ys] for x in xs]
        checks = grid.candidates(xs, ys)
        predicted = {grid.key(x, y): grid.predict(xs, ys, table_ps, x, y, kind, offset) for x, y, kind in checks}

        # check the midpoints that no earlier round measured
        agree = {point: abs(known[point] - predicted[point]) <= grid.AGREE_PS for point in predicted if point in known}
        # sorted by clock slew, so that a session takes each pushout reference once
        unknown = [(next(counter), 0, x, y) for x, y, _ in sorted(checks) if grid.key(x, y) not in known]
        if unknown:
            seeds = {(i, j): (skew(predicted[grid.key(x, y)]), grid.AGREE_PS) for i, j, x, y in unknown}
            found = run_round(f"round{number}/check", unknown, seeds, {(i, j) for i, j, _, _ in unknown})
            for i, j, x, y in unknown:
                if (i, j) not in found:
                    raise plan.PlanError(f"{job.label()}: the check of ({x:.6g}, {y:.6g}) is missing from the session")
                agree[grid.key(x, y)] = found[i, j]
        missing = [(x, y, kind) for x, y, kind in checks if not agree[grid.key(x, y)]]
        record = {"axes": [xs, ys], "checks": len(checks), "checked": len(unknown), "missing": len(missing)}
        summary["rounds"].append(record)
        if not missing:
            status = "agrees"
            break

        # the grid grows by every missing midpoint; where an axis would pass its cap, the missing midpoints are
        # measured first and the axis takes those that miss most until it is full
        new_xs, new_ys = grid.grown(xs, ys, missing)
        if len(new_xs) > grid.MEASURED_CAP or len(new_ys) > grid.MEASURED_CAP:
            search(f"round{number}/missing", [(x, y, predicted[grid.key(x, y)]) for x, y, _ in missing
                                              if grid.key(x, y) not in measured], 2 * SEED_HALF_PS)
            known = values()
            misses = {grid.key(x, y): abs(known[grid.key(x, y)] - predicted[grid.key(x, y)]) for x, y, _ in missing}
            record["worst_miss_ps"] = max(misses.values())
            full = (len(xs) >= grid.MEASURED_CAP and len(new_xs) > len(xs)) or (len(ys) >= grid.MEASURED_CAP and len(new_ys) > len(ys))
            if full:
                break
            new_xs, new_ys = grid.trimmed(xs, ys, missing, misses, grid.MEASURED_CAP)
            record["trimmed_to_cap"] = True
        targets = [(x, y) for x in new_xs for y in new_ys if grid.key(x, y) not in measured]
        search(f"round{number}/measure", [(x, y, predicted.get(grid.key(x, y), nearest(xs, ys, table_ps, x, y, offset)))
                                          for x, y in targets], 2 * SEED_HALF_PS)
        known = values()
        misses = [abs(known[grid.key(x, y)] - predicted[grid.key(x, y)]) for x, y, _ in missing if grid.key(x, y) in known]
        record["worst_miss_ps"] = max(misses, default=0.0)
        xs, ys = new_xs, new_ys
    summary["stopped"] = {"agrees": "every midpoint agrees"}.get(status, "an axis would pass its cap" if full else "rounds")
    summary.update({"status": status, "axes": [xs, ys],
                    "worst_miss_ps": max([record.get("worst_miss_ps", 0.0) for record in summary["rounds"][-1:]])})
    on_grid = {grid.key(x, y) for x in xs for y in ys}
    missing = [point for point in on_grid if point not in measured]
    if missing:
        raise plan.PlanError(f"{job.label()}: grid points {missing[:3]} were never measured")
    result = [row + [int(point in on_grid)] for point, row in sorted(measured.items())]
    return result, summary


def nearest(xs, ys, table_ps, x, y, offset):
    """The fit's value at a point of the grown grid that was no midpoint of the last one."""
    return grid.fit(xs, ys, table_ps, offset)(x, y)
