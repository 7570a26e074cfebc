"""Per-cell Liberty from measured results"""

import hashlib
import json
import re
from typing import NamedTuple

import numpy as np

from .. import kit, measure, plan
from ..measure import between, delay
from ..measure import grid as grids
from . import axis

INDENT = "    "


def format_number(value):
    return f"{value:.10f}".rstrip("0").rstrip(".") if abs(value) >= 1e-4 or value == 0 else f"{value:.6e}"


def joined(values):
    return ", ".join(format_number(value) for value in values)


def table(name, template, index_1, index_2, values, depth):
    pad = INDENT * depth
    lines = [f'{pad}{name} ("{template}") {{', f'{pad}{INDENT}index_1("{joined(index_1)}");']
    if index_2:
        lines.append(f'{pad}{INDENT}index_2("{joined(index_2)}");')
    rows = [f'"{joined(row)}"' for row in values]
    if len(rows) == 1:
        lines.append(f"{pad}{INDENT}values({rows[0]});")
    else:
        lines.append(f"{pad}{INDENT}values({rows[0]}, \\")
        for row in rows[1:-1]:
            lines.append(f"{pad}{INDENT * 2}{row}, \\")
        lines.append(f"{pad}{INDENT * 2}{rows[-1]});")
    lines.append(f"{pad}}}")
    return lines


def grid(rows, value):
    """(index_1, index_2, values[i][j]) from result rows with index_1, index_2 and a value column."""
    index_1 = sorted({float(row["index_1"]) for row in rows})
    index_2 = sorted({float(row["index_2"]) for row in rows})
    found = {(float(row["index_1"]), float(row["index_2"])): float(row[value]) for row in rows}
    missing = [(a, b) for a in index_1 for b in index_2 if (a, b) not in found]
    if missing:
        raise plan.PlanError(f"the measured grid has holes at {missing[:3]}")
    return index_1, index_2, [[found[a, b] for b in index_2] for a in index_1]


def delay_template(index_1, index_2):
    return f"del_1_{len(index_1)}_{len(index_2)}"


def constraint_template(index_1, index_2):
    return f"vio_{len(index_1)}_{len(index_2)}_1"


def measured_runs(kit_name, corner, cell_name, chosen, fill=None):
    """The cell's measurements as the measure stage left them in build/runs, every row as csv reads it. With
    fill, an arc that build/runs lacks is taken from those measurements (the committed ones), and said so."""

    def missing(arc, variant=None):
        if fill is None:
            raise plan.PlanError(f"{plan.Job(kit_name, corner, cell_name, arc, chosen, variant).folder} holds no result: "
                                 "run the measure stage first (make measure)")
        print(f"model {kit_name} {corner} {cell_name} {chosen.name}: {arc}" + (f" {variant}" if variant else "")
              + " taken from the committed measurements")

    found = {"shared": {}, "constraints": {}}
    role = plan.role(plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name)))
    for arc in plan.SHARED_ARCS:
        folder = plan.Job(kit_name, corner, cell_name, arc).folder
        if (folder / "result.csv").exists():
            found["shared"][arc] = measure.read_result(folder)
        else:
            missing(arc)
            found["shared"][arc] = fill["shared"][arc]
    if role.storage == "combinational":
        # the worst of the checks between the buffer's grid points, written beside its delay rows, for each figure
        folder = plan.Job(kit_name, corner, cell_name, "delay").folder
        if (folder / "result.csv").exists():
            found["shared"]["between"] = between.summary(measure.read_result(folder, "between.csv"))
        elif "between" in fill["shared"]:
            found["shared"]["between"] = fill["shared"]["between"]
        else:
            raise plan.PlanError(f"the committed measurements of {cell_name} hold no checks between its grid points: run make measure")
        return {"shared": found["shared"]}
    kinds = plan.variants(role)
    for arc in plan.CONSTRAINT_ARCS:
        parts = {}
        for variant in kinds:
            folder = plan.Job(kit_name, corner, cell_name, arc, chosen, variant).folder
            if (folder / "summary.json").exists() and (folder / "result.csv").exists():
                parts[variant] = {"rows": measure.read_result(folder), "summary": json.loads((folder / "summary.json").read_text())}
                continue
            missing(arc, variant)
            committed = variant_parts(fill["constraints"][arc])
            if variant not in committed:
                raise plan.PlanError(f"the committed measurements of {cell_name} hold no {arc} {variant}: run make measure")
            parts[variant] = committed[variant]
        found["constraints"][arc] = {"variants": parts}
    folder = plan.Job(kit_name, corner, cell_name, plan.PULSE_ARC, chosen).folder
    if (folder / "summary.json").exists() and (folder / "result.csv").exists():
        found["pulses"] = {"rows": measure.read_result(folder), "summary": json.loads((folder / "summary.json").read_text())}
    else:
        missing(plan.PULSE_ARC)
        if "pulses" not in fill:
            raise plan.PlanError(f"{folder} holds no result, and the committed measurements of {cell_name} hold no pulse widths: "
                                 "run make measure")
        found["pulses"] = fill["pulses"]
    folder = plan.Job(kit_name, corner, cell_name, plan.RELEASING_ARC, chosen).folder
    if (folder / "summary.json").exists() and (folder / "result.csv").exists():
        found["releasing"] = {"rows": measure.read_result(folder), "summary": json.loads((folder / "summary.json").read_text())}
    elif fill is not None and "releasing" not in fill:
        # a cell whose releasing-level width is not measured yet is written without it, and its record says so
        print(f"model {kit_name} {corner} {cell_name} {chosen.name}: no releasing-level width measured yet")
    else:
        missing(plan.RELEASING_ARC)
        found["releasing"] = fill["releasing"]
    return found


def variant_parts(data):
    """{variant: {rows, summary}} of one measured constraint arc: its two starts (for a scan flop at each SCE
    level), or None alone in a measurement of one state."""
    return data["variants"] if "variants" in data else {None: data}


def fingerprint(data):
    """A short digest of one measured constraint arc (rows and summary), which a replay record names."""
    return hashlib.sha256(json.dumps(data, sort_keys=True).encode()).hexdigest()[:16]


def replayed_tables(kit_name, corner, chosen, cell_name):
    """{timing type: record} of the cell in the full replay committed beside the library, where there is one."""
    path = plan.replayed_path(plan.committed_path(kit_name, corner, chosen))
    if not path.exists():
        return {}
    return json.loads(path.read_text())["cells"].get(cell_name, {}).get("tables", {})


def releasing_replayed(kit_name, corner, chosen, cell_name):
    """{record key: record} of the cell's releasing-level width in the full replay committed beside the library."""
    path = plan.releasing_replayed_path(plan.committed_path(kit_name, corner, chosen))
    if not path.exists():
        return {}
    return json.loads(path.read_text())["cells"].get(cell_name, {}).get("tables", {})


def constraint_tables(kit_name, corner, measured, role, replayed=None):
    """{arc: table or None} and {timing type: record} of the cell's constraint arcs. A table that the committed
    replay found wrong is left out, as long as the replay judged this very measurement."""
    header = kit.load_header(plan.header_path(kit_name, corner))
    tables, records = {}, {}
    for arc in plan.CONSTRAINT_ARCS:
        data = measured["constraints"][arc]
        timing_type = f"{arc}_{role.timing_suffix}"
        tables[arc], records[timing_type] = constraint_model(data, header.time_unit)
        judged = (replayed or {}).get(timing_type, {})
        if tables[arc] is not None and judged.get("fingerprint") == fingerprint(data) and not judged["pass"]:
            worst = max(judged["points"], key=lambda point: abs(point["error_ps"]))
            records[timing_type]["left_out"] = (f"the replay misses by {abs(worst['error_ps']):.1f} ps at "
                                                f"({worst['point'][0]:.4g}, {worst['point'][1]:.4g}) ns")
            tables[arc] = None
    return tables, records


def cell_group(kit_name, corner, cell_name, chosen, measured):
    """(the cell group of one cell and criterion as lines, the records of its constraint arcs)."""
    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    role = plan.role(cell)
    if role.storage == "combinational":
        return buffer_group(cell_name, cell, role, measured), {}
    tables, records = constraint_tables(kit_name, corner, measured, role, replayed_tables(kit_name, corner, chosen, cell_name))
    pulses, pulse_records = pulse_tables(kit_name, corner, measured, chosen, replayed_tables(kit_name, corner, chosen, cell_name))
    records.update(pulse_records)
    key = (role.async_pin, True)
    pulses[key], records[pulse_key(*key)] = releasing_table(kit_name, corner, measured, chosen, role,
                                                            releasing_replayed(kit_name, corner, chosen, cell_name))
    measured = measured["shared"]
    capacitance = {row["pin"]: row for row in measured["capacitance"]}
    storage = cell["storage"]
    delay_rows = measured["delay"]

    lines = [f'{INDENT}cell ("{cell_name}") {{', f"{INDENT * 2}area : {format_number(cell['area'])};"]
    names = ", ".join(f'"{name}"' for name in storage["names"])
    lines.append(f"{INDENT * 2}{storage['kind']} ({names}) {{")
    for key, value in storage["attributes"].items():
        lines.append(f'{INDENT * 3}{key} : "{value}";')
    lines.append(f"{INDENT * 2}}}")
    lines += pg_pins()

    for pin in sorted(cell["pins"]):
        details = cell["pins"][pin]
        lines.append(f'{INDENT * 2}pin ("{pin}") {{')
        if details["direction"] == "input":
            lines += input_lines(cell_name, pin, capacitance, delay_rows, clock=pin == role.clock)
            if pin == role.async_pin:
                lines += constraint_groups(role, tables, chosen)
            lines += pulse_group(pin, pulses, chosen)
        else:
            lines += output_lines(details["function"], role, delay_rows)
        lines.append(f"{INDENT * 2}}}")
    lines.append(f"{INDENT}}}")
    return lines, records


def buffer_group(cell_name, cell, role, measured):
    """The cell group of a buffer: its input's capacitance and the output's one combinational arc."""
    capacitance = {row["pin"]: row for row in measured["shared"]["capacitance"]}
    delay_rows = measured["shared"]["delay"]
    lines = [f'{INDENT}cell ("{cell_name}") {{', f"{INDENT * 2}area : {format_number(cell['area'])};"] + pg_pins()
    lines.append(f'{INDENT * 2}pin ("{role.input}") {{')
    lines += input_lines(cell_name, role.input, capacitance, delay_rows)
    lines += [f"{INDENT * 2}}}", f'{INDENT * 2}pin ("{role.output}") {{']
    lines += output_lines(role.function, role, delay_rows)
    lines += [f"{INDENT * 2}}}", f"{INDENT}}}"]
    return lines


def pg_pins():
    lines = []
    for pin, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")):
        lines.append(f'{INDENT * 2}pg_pin ("{pin}") {{')
        lines.append(f'{INDENT * 3}pg_type : "{kind}";')
        if bias:
            lines.append(f'{INDENT * 3}related_bias_pin : "{bias}";')
        else:
            lines.append(f'{INDENT * 3}physical_connection : "device_layer";')
        lines.append(f'{INDENT * 3}voltage_name : "{pin}";')
        lines.append(f"{INDENT * 2}}}")
    return lines


def input_lines(cell_name, pin, capacitance, delay_rows, clock=False):
    """An input pin's attributes, up to its timing groups."""
    if pin not in capacitance:
        raise plan.PlanError(f"{cell_name}: no capacitance measured on {pin}")
    row = capacitance[pin]
    lines = [f"{INDENT * 3}capacitance : {format_number(float(row['capacitance']))};"]
    if clock:
        lines.append(f'{INDENT * 3}clock : "true";')
    lines.append(f'{INDENT * 3}direction : "input";')
    lines.append(f"{INDENT * 3}fall_capacitance : {format_number(float(row['fall_capacitance']))};")
    lines.append(f"{INDENT * 3}max_transition : {format_number(max(float(row['index_1']) for row in delay_rows))};")
    lines.append(f'{INDENT * 3}related_ground_pin : "VGND";')
    lines.append(f'{INDENT * 3}related_power_pin : "VPWR";')
    lines.append(f"{INDENT * 3}rise_capacitance : {format_number(float(row['rise_capacitance']))};")
    return lines


def output_lines(function, role, delay_rows):
    return [f'{INDENT * 3}direction : "output";', f'{INDENT * 3}function : "{function}";',
            f"{INDENT * 3}max_capacitance : {format_number(max(float(row['index_2']) for row in delay_rows))};",
            f'{INDENT * 3}related_ground_pin : "VGND";', f'{INDENT * 3}related_power_pin : "VPWR";'] + delay_groups(role, delay_rows)


def delay_groups(role, rows):
    """The output's timing groups, one for each of the cell kind's arcs."""
    lines = []
    for timing in delay.arcs(role):
        lines.append(f"{INDENT * 3}timing () {{")
        for name in sorted(timing.tables):
            index_1, index_2, values = grid(rows, timing.tables[name])
            lines += table(name, delay_template(index_1, index_2), index_1, index_2, values, 4)
        lines += [f'{INDENT * 4}related_pin : "{timing.related}";', f'{INDENT * 4}timing_sense : "{timing.timing_sense}";',
                  f'{INDENT * 4}timing_type : "{timing.timing_type}";', f"{INDENT * 3}}}"]
    return lines


def fits(data, time_unit):
    """{variant: the fit in ps of its measured grid} of one measured constraint arc."""
    found = {}
    for variant, part in variant_parts(data).items():
        xs, ys = part["summary"]["axes"]
        values = {grids.key(float(row["index_1"]), float(row["index_2"])): float(row["value"]) * time_unit / 1e-12
                  for row in part["rows"] if row["grid"] == "1"}
        table_ps = [[values[grids.key(x, y)] for y in ys] for x in xs]
        found[variant] = grids.Surface(xs, ys, table_ps, grids.OFFSET_NS * 1e-9 / time_unit)
    return found


def part_record(summary):
    return {"status": summary["status"], "measured_axes": summary["axes"], "worst_miss_ps": summary["worst_miss_ps"],
            "rounds": len(summary["rounds"])}


def constraint_model(data, time_unit):
    """(table or None, record) of one refined constraint arc: the written grid of the fit, or why it is left out.
    The arc is the largest of its variants' fits at every point (the two starts, for a scan flop at both SCE
    levels): the larger lead for recovery and the larger lag for removal. It is left out where any variant misses."""
    parts = variant_parts(data)
    records = {variant: part_record(part["summary"]) for variant, part in parts.items()}
    if None in records:
        record = records[None]
    else:
        every = list(records.values())
        record = {"status": "misses" if any(part["status"] == "misses" for part in every) else "agrees",
                  "measured_axes": [sorted({x for part in every for x in part["measured_axes"][0]}),
                                    sorted({y for part in every for y in part["measured_axes"][1]})],
                  "worst_miss_ps": max(part["worst_miss_ps"] for part in every),
                  "rounds": max(part["rounds"] for part in every), "variants": records}
    missed = [(variant, records[variant]) for variant in sorted(parts, key=str) if records[variant]["status"] == "misses"]
    if missed:
        variant, worst = max(missed, key=lambda found: found[1]["worst_miss_ps"])
        record["left_out"] = (f"a midpoint misses its prediction by {worst['worst_miss_ps']:.1f} ps with the measured grid full"
                              + (f" ({variant})" if variant else ""))
        return None, record
    kit_axes = [part["summary"]["kit_axes"] for part in parts.values()]
    if any(axes != kit_axes[0] for axes in kit_axes):
        raise plan.PlanError("the variants of one constraint arc were measured on different kit grids")
    kit_axes = kit_axes[0]
    surfaces = list(fits(data, time_unit).values())
    surface = surfaces[0] if len(surfaces) == 1 else grids.Largest(surfaces)
    xs, ys = record["measured_axes"]
    try:
        written_xs, written_ys, error = grids.written_axes(xs, ys, surface, fixed=kit_axes)
    except grids.GridError as problem:
        record["left_out"] = str(problem)
        return None, record
    record.update({"written_axes": [written_xs, written_ys], "written_error_ps": error})
    values = surface.lattice(written_xs, written_ys) * 1e-12 / time_unit
    if len(surfaces) > 1:
        record["binding"] = binding(parts, fits(data, time_unit), written_xs, written_ys)
    return (written_xs, written_ys, values.tolist()), record


def binding(parts, fitted, xs, ys):
    """{variant: the written points where its fit is the largest}, ties to the first variant in name order."""
    names = sorted(parts, key=str)
    chosen = np.argmax(np.array([fitted[name].lattice(xs, ys) for name in names]), axis=0)
    return {name: int((chosen == number).sum()) for number, name in enumerate(names)}


# Minimum pulse width

def pulse_key(pin, high):
    """The record of a pin's pulse-width table of one level, as the grids file and the omitted check name it."""
    return f"min_pulse_width:{pin}:{'rise' if high else 'fall'}_constraint"


class Curve(NamedTuple):
    """One state's widths of a pin's pulse under one criterion: its measured axis and the widths there (ps), the
    refinement's status, the kit's axis, the rounds of the refinement, and {transition: (passing, failing) ps} at
    every transition that the state was searched at, its midpoints included."""
    name: str
    axis: list
    values: list
    status: str
    kit_axis: list
    rounds: list
    searched: dict = None


def state_curves(rows, summary, chosen):
    """{(pin, high): [Curve]} of one criterion's measured pulse widths."""
    found = {}
    for table in summary["tables"]:
        key = (table["pin"], bool(table["high"]))
        for state in table["states"]:
            # result.csv keeps nine significant digits, and so does the axis as read here
            axis = [float(f"{x:.9g}") for x in state["axis"]]
            searched = {float(row["index_1"]): (float(row["pass_ps"]), float(row["fail_ps"])) for row in rows
                        if row["state"] == state["state"] and row["criterion"] == chosen.name}
            values = {float(row["index_1"]): float(row["pass_ps"]) for row in rows
                      if row["state"] == state["state"] and row["criterion"] == chosen.name and row["grid"] == "1"}
            missing = [x for x in axis if x not in values]
            if missing:
                raise plan.PlanError(f"{state['state']}: no {chosen.name} width at {missing[:3]} ns of its axis")
            found.setdefault(key, []).append(Curve(state["state"], axis, [values[x] for x in axis], state["status"],
                                                   state["kit_axis"], state["rounds"], searched))
    if not found:
        raise plan.PlanError(f"the measured pulse widths hold no table under {chosen.name}")
    return found


def worst_miss(curve):
    """The largest distance (ps) between a width that the refinement searched at a midpoint of its axis and the fit
    through that axis, over every round, under the curve's own criterion; None where no midpoint was searched."""
    worst, searched = None, curve.searched or {}
    for number, record in enumerate(curve.rounds):
        points = [float(f"{x:.9g}") for x in record["axis"]]
        missing = [x for x in points if x not in searched]
        if missing:
            raise plan.PlanError(f"{curve.name}: round {number + 1} of the refinement names {missing[0]:.6g} ns, which "
                                 "no row holds")
        fitted = axis.curve(points, [searched[x][0] for x in points])
        for low, high in zip(points, points[1:]):
            middle = float(f"{grids.midpoint(low, high):.9g}")
            if middle in searched:
                miss = abs(searched[middle][0] - float(fitted([middle])[0]))
                worst = miss if worst is None else max(worst, miss)
    return worst


def missed(curve, worst):
    return (f"{curve.name}: a midpoint misses its prediction" + (f" by {worst:.1f} ps at worst" if worst is not None else "")
            + " with the measured axis full")


def set_aside(curve, written, truth):
    """(record, None) where a state whose refinement missed lies below the linear reading of the written table by
    more than its worst miss at every transition that it was searched at; else (None, the reason)."""
    worst = worst_miss(curve)
    if worst is None:
        return None, missed(curve, worst)
    outside = [x for x in curve.searched if not written[0] <= x <= written[-1]]
    if outside:
        return None, missed(curve, worst) + f", and it was searched at {outside[0]:.4g} ns, outside the written axis"
    reading = np.interp(list(curve.searched), written, truth(written))
    margins = {x: float(read) - passing for (x, (passing, _)), read in zip(curve.searched.items(), reading)}
    closest = min(margins, key=lambda x: (margins[x], x))
    if margins[closest] <= worst:
        return None, (missed(curve, worst) + f", and it comes within {margins[closest]:.1f} ps of the written width at "
                      f"{closest:.4g} ns")
    return {"worst_miss_ps": worst, "least_margin_ps": margins[closest], "at_ns": closest, "transitions": len(margins)}, None


def pulse_model(curves, time_unit):
    """(table or None, record) of one pin and level: the largest of its states at every transition, written on the
    kit's index with points added until linear reading stays within 0.6 ps of it. A state whose refinement missed
    with its axis full is set aside where the written width lies above it by more than its worst miss at every
    transition it was searched at (the replay at unseen transitions searches it as well); else the table is left out."""
    curves = [Curve(*curve) for curve in curves]
    record = {"states": {curve.name: {"axis": curve.axis, "status": curve.status, "values_ps": curve.values} for curve in curves}}
    agreeing = [curve for curve in curves if curve.status == "agrees"]
    others = [curve for curve in curves if curve.status != "agrees"]
    if not agreeing:
        record["left_out"] = "; ".join(missed(curve, worst_miss(curve)) for curve in others)
        return None, record
    low = max(curve.axis[0] for curve in agreeing)
    high = min(curve.axis[-1] for curve in agreeing)
    fitted = [axis.curve(curve.axis, curve.values) for curve in agreeing]
    truth = axis.largest(fitted)
    fixed = sorted({x for curve in agreeing for x in curve.kit_axis})
    try:
        written, error = axis.written_axis(fixed, low, high, fitted)
    except grids.GridError as problem:
        record["left_out"] = str(problem)
        return None, record
    reasons = []
    for curve in others:
        found, reason = set_aside(curve, written, truth)
        if found is None:
            reasons.append(reason)
        else:
            record.setdefault("set_aside", {})[curve.name] = found
    if reasons:
        record["left_out"] = "; ".join(reasons)
        return None, record
    record.update({"written_axis": written, "written_error_ps": error})
    return (written, (truth(written) * 1e-12 / time_unit).tolist()), record


def pulse_tables(kit_name, corner, measured, chosen, replayed=None):
    """{(pin, high): table or None} and {record key: record} of a cell's pulse widths under one criterion. A table
    that the committed replay found wrong is left out, as long as the replay judged this very measurement."""
    header = kit.load_header(plan.header_path(kit_name, corner))
    data = measured["pulses"]
    tables, records = {}, {}
    for key, curves in state_curves(data["rows"], data["summary"], chosen).items():
        name = pulse_key(*key)
        tables[key], records[name] = pulse_model(curves, header.time_unit)
        judged = (replayed or {}).get(name, {})
        if tables[key] is not None and judged.get("fingerprint") == fingerprint(data) and not judged["pass"]:
            worst = max(judged["points"], key=lambda point: abs(point["error_ps"]))
            records[name]["left_out"] = f"the replay misses by {abs(worst['error_ps']):.1f} ps at {worst['point'][0]:.4g} ns"
            tables[key] = None
    return tables, records


def releasing_curves(rows, summary, chosen):
    """[Curve] of one criterion's releasing-level widths, one a state (start and clock transition), and
    {state: {transition: [lead, lag, method]}} of their placements."""
    curves, placements = [], {}
    for table in summary["tables"]:
        for state in table["states"]:
            axis = [float(f"{x:.9g}") for x in state["axis"]]
            mine = [row for row in rows if row["state"] == state["state"] and row["criterion"] == chosen.name]
            searched = {float(row["index_1"]): (float(row["width_ps"]), None) for row in mine}
            values = {float(row["index_1"]): float(row["width_ps"]) for row in mine if row["grid"] == "1"}
            missing = [x for x in axis if x not in values]
            if missing:
                raise plan.PlanError(f"{state['state']}: no {chosen.name} releasing-level width at {missing[:3]} ns of its axis")
            curves.append(Curve(state["state"], axis, [values[x] for x in axis], state["status"], state["kit_axis"],
                                state["rounds"], searched))
            placements[state["state"]] = {"variant": state["variant"], "clock_ns": state["clock_ns"], "kit_axis": state["kit_axis"],
                                          "placements": [[float(row["index_1"]), float(row["lead_ps"]), float(row["lag_ps"]),
                                                          row["method"]] for row in mine]}
    if not curves:
        raise plan.PlanError(f"the measured releasing-level widths hold no state under {chosen.name}")
    return curves, placements


def releasing_table(kit_name, corner, measured, chosen, role, replayed=None):
    """(table or None, record) of the asynchronous pin's releasing-level width under one criterion: the largest of
    its states at every transition, written as the other pulse widths, each state's placements kept in the record.
    A cell whose width is not measured yet is left out, and its record says so."""
    if "releasing" not in measured:
        return None, {"left_out": "not measured yet: the releasing-level width of this cell has no measurement"}
    header = kit.load_header(plan.header_path(kit_name, corner))
    data = measured["releasing"]
    curves, placements = releasing_curves(data["rows"], data["summary"], chosen)
    found, record = pulse_model(curves, header.time_unit)
    for name, entry in placements.items():
        record["states"][name].update(entry)
    judged = (replayed or {}).get(pulse_key(role.async_pin, True), {})
    if found is not None and judged.get("fingerprint") == fingerprint(data) and not judged["pass"]:
        worst = max(judged["points"], key=lambda point: abs(point["error_ps"]))
        record["left_out"] = f"the replay misses by {abs(worst['error_ps']):.1f} ps at {worst['point'][0]:.4g} ns"
        found = None
    return found, record


def pulse_group(pin, tables, chosen):
    """The min_pulse_width timing group of a pin: rise_constraint for the high pulse, fall_constraint for the low."""
    found = {high: tables.get((pin, high)) for high in (True, False)}
    if all(table is None for table in found.values()):
        return []
    lines = [f"{INDENT * 3}timing () {{"]
    for high, name in ((False, "fall_constraint"), (True, "rise_constraint")):
        if found[high] is not None:
            index, values = found[high]
            lines += table(name, pulse_template(index), index, None, [values], 4)
    lines.append(f'{INDENT * 4}related_pin : "{pin}";')
    lines.append(f'{INDENT * 4}timing_type : "min_pulse_width";')
    if chosen.kind == "pushout":
        lines.append(f"{INDENT * 4}violation_delay_degrade_pct : {format_number(chosen.fraction * 100)};")
    lines.append(f"{INDENT * 3}}}")
    return lines


def pulse_template(index):
    return f"mpw_{len(index)}"


def constraint_groups(role, tables, chosen):
    lines = []
    for arc in plan.CONSTRAINT_ARCS:
        if tables.get(arc) is None:
            continue
        index_1, index_2, values = tables[arc]
        lines.append(f"{INDENT * 3}timing () {{")
        lines.append(f'{INDENT * 4}related_pin : "{role.clock}";')
        lines += table("rise_constraint", constraint_template(index_1, index_2), index_1, index_2, values, 4)
        lines.append(f'{INDENT * 4}timing_type : "{arc}_{role.timing_suffix}";')
        if chosen.kind == "pushout":
            lines.append(f"{INDENT * 4}violation_delay_degrade_pct : {format_number(chosen.fraction * 100)};")
        lines.append(f"{INDENT * 3}}}")
    return lines


def measured_starts(measured):
    """{"constraints": {(start, high phase ns, idle phase ns)}, "pulses": {...}} of {cell: measurements}; a
    measurement that does not state its start fails."""
    found = {"constraints": set(), "pulses": set()}
    for cell in measured.values():
        for data in cell.get("constraints", {}).values():
            for part in variant_parts(data).values():
                start = part["summary"].get("start")
                if start is None:
                    raise plan.PlanError("a constraint measurement does not state its start: measure it again")
                found["constraints"].add((start["name"], start.get("high_phase_ns"), start.get("idle_phase_ns")))
        for table in cell.get("pulses", {}).get("summary", {}).get("tables", []):
            for state in table["states"]:
                start = state.get("start")
                if start is None:
                    raise plan.PlanError(f"the pulse state {state.get('state')} does not state its start: measure it again")
                found["pulses"].add((start["name"], start.get("high_phase_ns"), start.get("idle_phase_ns")))
    return found


def start_lines(starts):
    """The comment that states the starts of every constraint and pulse width, with the conditioning cycle's phases."""
    lines = []
    for kind, what, alone in (("constraints", "constraint", "the DC operating point"),
                              ("pulses", "pulse width", "the first clock edge after the DC operating point")):
        found = starts.get(kind, set())
        if not found:
            continue
        conditioned = sorted({(high, idle) for name, high, idle in found if name == "conditioned"})
        if len(conditioned) > 1:
            raise plan.PlanError(f"the {kind} of one library were conditioned with different phases: {conditioned}")
        if not conditioned:
            lines.append(f"/* starts: every {what} from {alone} alone */")
            continue
        high, idle = conditioned[0]
        lines.append(f"/* starts: every {what} is the worse of {alone} and a conditioned start, after one clock cycle "
                     + ("under the asserted pin " if kind == "constraints" else "")
                     + f"whose active phase lasts {high:g} ns and whose rest {idle:g} ns */")
    return lines


def header_lines(kit_name, corner, chosen, templates, name=None, starts=()):
    header = kit.load_header(plan.header_path(kit_name, corner))
    values = header.values
    conditions = values["operating_conditions"]
    name = name or f"lirem_{kit_name}__{conditions['name']}__{chosen.name}"
    scale, unit = values["capacitive_load_unit"]
    lines = [
        f"/* {name}: written by Lirem (lirem/liberty) from its own ngspice runs on the kit's plain netlists. */",
        f"/* criterion: {chosen.describe()}; pushout fraction: "
        + (f"{chosen.fraction:.2f}" if chosen.kind == "pushout" else "not used (pass-fail)") + " */",
    ]
    lines += start_lines(starts)
    if chosen.kind == "passfail":
        lines.append("/* Under pass-fail each start has one boundary, seen from its two sides. The library takes recovery and removal as the "
                     "worse of the two starts, so its window between them is the distance between the starts' boundaries. */")
    lines += [f'library ("{name}") {{']
    if chosen.kind == "pushout":
        lines.append(f"{INDENT}define(violation_delay_degrade_pct,timing,float);")
    lines += [
        f'{INDENT}technology("cmos");',
        f'{INDENT}delay_model : "table_lookup";',
        f'{INDENT}time_unit : "{values["time_unit"]}";',
        f'{INDENT}voltage_unit : "{values["voltage_unit"]}";',
        f'{INDENT}capacitive_load_unit({format_number(scale)}, "{unit}");',
        f'{INDENT}default_operating_conditions : "{conditions["name"]}";',
        f'{INDENT}operating_conditions ("{conditions["name"]}") {{',
        f"{INDENT * 2}process : {format_number(conditions['process'])};",
        f"{INDENT * 2}temperature : {format_number(conditions['temperature'])};",
        f"{INDENT * 2}voltage : {format_number(conditions['voltage'])};",
        f"{INDENT}}}",
    ]
    for attribute in kit.HEADER_ATTRIBUTES:
        lines.append(f"{INDENT}{attribute} : {format_number(values[attribute])};")
    for pin, volts in (("VGND", 0.0), ("VNB", 0.0), ("VPB", conditions["voltage"]), ("VPWR", conditions["voltage"])):
        lines.append(f'{INDENT}voltage_map("{pin}", {format_number(volts)});')
    for template in sorted(templates):
        kind, *counts = template.split("_")
        if kind == "del":
            variables, sizes = ["input_net_transition", "total_output_net_capacitance"], [int(count) for count in counts[1:]]
        elif kind == "mpw":
            variables, sizes = ["related_pin_transition"], [int(counts[0])]
        else:
            variables, sizes = ["related_pin_transition", "constrained_pin_transition"], [int(count) for count in counts[:2]]
        lines.append(f'{INDENT}lu_table_template ("{template}") {{')
        for number, variable in enumerate(variables, start=1):
            lines.append(f'{INDENT * 2}variable_{number} : "{variable}";')
        for number, size in enumerate(sizes, start=1):
            lines.append(f'{INDENT * 2}index_{number}("{", ".join(str(k) for k in range(1, size + 1))}");')
        lines.append(f"{INDENT}}}")
    return lines


def templates_of(lines):
    return {found[1] for line in lines for found in [re.search(r'^\s*\w+ \("((?:del|vio|mpw)_[\d_]+)"\) \{', line)] if found}


def cell_path(kit_name, corner, chosen, cell_name, root=plan.BUILD):
    return root / "cells" / kit_name / corner / chosen.name / f"{cell_name}.lib"


def write_cell(kit_name, corner, cell_name, chosen, measured=None, root=plan.BUILD, fill=None):
    """The cell's Liberty, its constraint records (.json) and the measurements it was modelled from (.measured.json)."""
    measured = measured or measured_runs(kit_name, corner, cell_name, chosen, fill)
    group, records = cell_group(kit_name, corner, cell_name, chosen, measured)
    text = "\n".join(header_lines(kit_name, corner, chosen, templates_of(group), starts=measured_starts({cell_name: measured}))
                     + group + ["}", ""])
    path = cell_path(kit_name, corner, chosen, cell_name, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    measure.write_atomic(path, text)
    measure.write_atomic(path.with_suffix(".json"), json.dumps(records, indent=1) + "\n")
    measure.write_atomic(path.with_suffix(".measured.json"), json.dumps(measured, sort_keys=True) + "\n")
    for arc, record in records.items():
        if "left_out" in record:
            print(f"model {kit_name} {corner} {cell_name} {chosen.name}: {arc} left out: {record['left_out']}")
    return path
