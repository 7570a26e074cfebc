"""Recovery and removal by search in one ngspice session"""

from .. import decks, kit, plan

RESOLUTION_PS = 0.1
MAX_STEPS = 24
MAX_GROW = 6
FIRST_HALF_PS = 500.0
NEXT_HALF_PS = 50.0
STEP_PS = 1.0

LIMITS = {"resolution_ps": RESOLUTION_PS, "max_steps": MAX_STEPS, "max_grow": MAX_GROW, "first_centre_ps": 0.0,
          "first_half_ps": FIRST_HALF_PS, "next_half_ps": NEXT_HALF_PS, "step_ps": STEP_PS}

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


def render(job, header, cell, netlist_file, ports, points=None, method=None, limits=None):
    """The search deck of one table; points overrides the kit's grid as [(i, j, related, constrained)]."""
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
        sense=1 if job.arc == "recovery" else -1, pushout=int(job.criterion.kind == "pushout"),
        fraction=decks.number(job.criterion.fraction if job.criterion.kind == "pushout" else 0),
        secant=int(method == "secant"), resolution=decks.number(limits["resolution_ps"]), max_steps=int(limits["max_steps"]),
        max_grow=int(limits["max_grow"]), first_centre=decks.number(limits["first_centre_ps"]),
        first_half=decks.number(limits["first_half_ps"]), next_half=decks.number(limits["next_half_ps"]),
        step=decks.number(limits["step_ps"] * 1e-12), retry_step=decks.number(0.9 * limits["step_ps"] * 1e-12),
        stored_level=stored)
    settings = {**limits, "method": method, "criterion": job.criterion.name, "fraction": job.criterion.fraction}
    return text, points, settings


MEASURES = "tq"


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
