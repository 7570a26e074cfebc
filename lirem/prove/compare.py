"""Own tables against the kit's, twin by twin"""

import csv
import math
from pathlib import Path

from .. import kit, plan
from ..liberty.table import bilinear
from ..measure import delay
from . import replay, report

REPORTS = Path("reports")
CSV = REPORTS / "kit_comparison.csv"
BIN_PS = 20.0
COLUMNS = ["kit", "cell", "criterion", "arc", "index_1", "index_2", "own_ps", "kit_ps", "offset_ps"]


BUFFER_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arcs_of(role):
    """(name, pin, related pin, timing type, table) of every arc compared: the constraints, clock-to-Q towards the
    stored level, and the clear or preset arc; a buffer's four tables of A to X."""
    if role.storage == "combinational":
        return [(f"buffer_{table}", role.output, role.input, "combinational", table) for table in BUFFER_TABLES]
    stored_edge, forced_edge = ("rise", "fall") if role.forced == 0 else ("fall", "rise")
    found = [(arc, role.async_pin, role.clock, f"{arc}_{role.timing_suffix}", "rise_constraint") for arc in plan.CONSTRAINT_ARCS]
    # clock to Q, for a latch GATE opening to Q
    found.append(("clock_to_q", role.output, role.clock, delay.arcs(role)[0].timing_type, f"cell_{stored_edge}"))
    found.append((role.action, role.output, role.async_pin, role.action, f"cell_{forced_edge}"))
    # the open latch's output back to the stored data as the asynchronous pin releases
    if role.storage == "latch":
        found.append((f"{role.action}_release", role.output, role.async_pin, role.action, f"cell_{stored_edge}"))
    return found


def kit_table(cell, pin, related, timing_type, name):
    for arc in kit.find_arc(cell, pin, related, timing_type):
        if name in arc["tables"]:
            return arc["tables"][name]
    raise plan.PlanError(f"{cell['name']}: the kit has no {name} of {pin} against {related}")


def rows_of(kit_name, corner, cell_name, chosen, delays=True):
    """Rows at the kit's own grid points, own minus kit in ps. Delays do not depend on the criterion, so they are
    taken once. An arc that the library leaves out has no rows."""
    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    role = plan.role(cell)
    unit = kit.load_header(plan.header_path(kit_name, corner)).time_unit / 1e-12
    tables = replay.library_tables(plan.committed_path(kit_name, corner, chosen), cell_name)
    found = []
    for name, pin, related, timing_type, table_name in arcs_of(role):
        if name not in plan.CONSTRAINT_ARCS and not delays:
            continue
        key = (pin, related, timing_type, table_name)
        if key not in tables:
            continue
        theirs = kit_table(cell, pin, related, timing_type, table_name)
        for first in theirs["index_1"]:
            for second in theirs["index_2"]:
                own = bilinear(*tables[key], first, second) * unit
                other = bilinear(theirs["index_1"], theirs["index_2"], theirs["values"], first, second) * unit
                found.append([kit_name, cell_name, chosen.name, name, first, second, own, other, own - other])
    if role.storage == "combinational":
        return found
    return found + pulse_rows(kit_name, cell_name, cell, role, chosen, tables, unit)


PULSES = ("mpw_clock_high", "mpw_clock_low", "mpw_async")
NAMES = ("recovery", "removal", "clock_to_q", "clear", "preset", "clear_release") + PULSES + tuple(f"buffer_{table}" for table in BUFFER_TABLES)


def pulse_rows(kit_name, cell_name, cell, role, chosen, tables, unit):
    """Rows of the min_pulse_width tables at the kit's index values: the clock pin's high and low pulses and the
    asynchronous pin's asserting pulse. A table that the library or the kit lacks has no rows."""
    import numpy as np

    found = []
    for pin, name in ((role.clock, "rise_constraint"), (role.clock, "fall_constraint"), (role.async_pin, "fall_constraint")):
        key = (pin, pin, "min_pulse_width", name)
        theirs = [arc["tables"][name] for arc in kit.find_arc(cell, pin, pin, "min_pulse_width") if name in arc["tables"]]
        if key not in tables or not theirs:
            continue
        label = "mpw_async" if pin == role.async_pin else f"mpw_clock_{'high' if name == 'rise_constraint' else 'low'}"
        index, _, values = tables[key]
        for first, other in zip(theirs[0]["index_1"], theirs[0]["values"][0]):
            own = float(np.interp(first, index, values[0])) * unit
            found.append([kit_name, cell_name, chosen.name, label, first, 0.0, own, other * unit, own - other * unit])
    return found


def clock_offsets(kit_name, corner, cell_name, chosen, slews):
    """{clock transition: own minus kit clock-to-Q in ps, towards the stored level, at the kit's smallest load}."""
    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    role = plan.role(cell)
    unit = kit.load_header(plan.header_path(kit_name, corner)).time_unit / 1e-12
    tables = replay.library_tables(plan.committed_path(kit_name, corner, chosen), cell_name)
    _, pin, related, timing_type, table_name = arcs_of(role)[2]
    theirs = kit_table(cell, pin, related, timing_type, table_name)
    load = min(theirs["index_2"])
    own = tables[(pin, related, timing_type, table_name)]
    return {slew: (bilinear(*own, slew, load) - bilinear(theirs["index_1"], theirs["index_2"], theirs["values"], slew, load)) * unit
            for slew in slews}


def start_moves(kit_name, corner, cell_name, chosen):
    """{arc: [written minus the DC start alone, in ps, at each kit grid point]} and the pass-fail window (recovery plus
    removal) at each kit grid point, from the fits committed beside the library. The DC start alone is what a
    library measured from one start held, the larger over SCE levels for a scan flop."""
    import json

    from ..liberty import writer

    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    role = plan.role(cell)
    header = kit.load_header(plan.header_path(kit_name, corner))
    library = plan.committed_path(kit_name, corner, chosen)
    tables = replay.library_tables(library, cell_name)
    measured = json.loads(plan.measured_path(library).read_text())[cell_name]["constraints"]
    unit = header.time_unit / 1e-12
    moves, written = {}, {}
    for arc in plan.CONSTRAINT_ARCS:
        timing_type = f"{arc}_{role.timing_suffix}"
        key = (role.async_pin, role.clock, timing_type, "rise_constraint")
        if key not in tables:
            continue
        fitted = writer.fits(measured[arc], header.time_unit)
        alone = [surface for variant, surface in fitted.items() if plan.start_of(variant) == "dc"]
        if not alone or len(alone) == len(fitted):
            raise plan.PlanError(f"{plan.measured_path(library)}: {cell_name} {arc} is not measured from both starts")
        theirs = kit_table(cell, role.async_pin, role.clock, timing_type, "rise_constraint")
        for first in theirs["index_1"]:
            for second in theirs["index_2"]:
                own = bilinear(*tables[key], first, second) * unit
                written.setdefault((first, second), {})[arc] = own
                moves.setdefault(arc, []).append(own - max(surface(first, second) for surface in alone))
    window = [found["recovery"] + found["removal"] for found in written.values() if len(found) == 2]
    return moves, window


def bins(offsets):
    """{bin start in ps: count} in BIN_PS wide bins, each holding [start, start + BIN_PS)."""
    counts = {}
    for offset in offsets:
        start = math.floor(offset / BIN_PS) * BIN_PS
        counts[start] = counts.get(start, 0) + 1
    return dict(sorted(counts.items()))


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise plan.PlanError("a median of no values")
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])


def follows(pairs):
    """Whether constraint offsets follow the clock-to-Q offsets: the same sign at every point."""
    return bool(pairs) and all(constraint * clock > 0 for constraint, clock in pairs)


def plot(rows, kit_name, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = [name for name in NAMES if any(row[3] == name for row in rows)]
    figure, axes = pyplot.subplots(1, len(names), figsize=(2.4 * len(names), 2.3), squeeze=False)
    for axis, name in zip(axes[0], names):
        offsets = [row[8] for row in rows if row[3] == name]
        low = math.floor(min(offsets) / BIN_PS) * BIN_PS
        high = math.floor(max(offsets) / BIN_PS) * BIN_PS + BIN_PS
        axis.hist(offsets, bins=[low + BIN_PS * k for k in range(int(round((high - low) / BIN_PS)) + 1)], color="0.4")
        axis.set_title(name.replace("_", " "), fontsize=8)
        axis.set_xlabel("own - kit (ps)", fontsize=7)
        axis.tick_params(labelsize=7)
    figure.suptitle(f"{kit_name}: own minus kit at the kit's grid points", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=72, metadata={"Software": None})
    pyplot.close(figure)


def start_section(kit_name, corner, cells, criteria):
    """How far the second start moved each written constraint from the DC start alone, and the pass-fail window."""
    lines = [f"How far the conditioned start moved each written table from the DC start alone, in ps at the kit's grid points "
             f"(written minus DC start; median, least and most), and the window between the written recovery and removal "
             f"(recovery plus removal). Under pass-fail each start alone has no window, so there the two starts open all of it:", "",
             "| cell | criterion | recovery moved | removal moved | window |", "|---|---|---|---|---|"]
    for cell_name in cells:
        for chosen in criteria:
            moves, window = start_moves(kit_name, corner, cell_name, chosen)
            shown = [f"{median(moves[arc]):+.1f} ({min(moves[arc]):+.1f} to {max(moves[arc]):+.1f})" if arc in moves else "left out"
                     for arc in plan.CONSTRAINT_ARCS]
            lines.append(f"| {cell_name.split('__')[1]} | {chosen.name} | {' | '.join(shown)} | "
                         + (f"{median(window):.1f} ({min(window):.1f} to {max(window):.1f})" if window else "left out") + " |")
    return lines + [""]


def write(arguments):
    criteria = [plan.criterion(name, arguments.fraction) for name in arguments.criteria]
    corner = arguments.corners[0]
    rows = []
    for kit_name in arguments.kits:
        for short in plan.cells_in(kit_name, arguments.cells):
            for number, chosen in enumerate(criteria):
                rows += rows_of(kit_name, corner, plan.full_name(kit_name, short), chosen, delays=number == 0)
    if not rows:
        raise plan.PlanError("nothing to compare: no committed library holds the selected cells")
    REPORTS.mkdir(exist_ok=True)
    with open(CSV, "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(COLUMNS)
        out.writerows([row[:4] + [f"{row[4]:g}", f"{row[5]:g}", f"{row[6]:.3f}", f"{row[7]:.3f}", f"{row[8]:.3f}"] for row in rows])

    lines = ["# Own tables against the kit's", "",
             f"Written by `make compare` at commit {report.git_commit()} from the committed libraries in lib/{corner}/ and the kits' "
             f"Liberty, for {', '.join(arguments.cells)} at {corner}. `make lib` measured the libraries with ngspice on the "
             f"kits' plain netlists. Every figure is own minus kit in ps, read at the kit's own grid points, which are points "
             f"of every written table. The criteria are " + " and ".join(chosen.describe() for chosen in criteria)
             + f", with a pushout fraction of {arguments.fraction:.2f}; delays do not depend on the criterion and are counted "
             f"once. The rows are in {CSV.name}.", "",
             "The plain netlists carry no wiring parasitics, so their clock-to-Q lies well below the kit's. Where a cell's "
             "recovery or removal offsets have the sign of its clock-to-Q offset at every kit grid point, the lists below name the "
             "plain netlist as the first cause, and a verdict on the kit's own method waits for the extracted-netlist run.", "",
             "The pulse widths (mpw) are read at the kit's index of the pin's transition: the clock pin's high and low "
             "pulses and the asynchronous pin's asserting pulse. The kit's entries at 0.5 and 1.5 ns equal the transition "
             "divided by 0.6, the full length of one ramp, while Lirem's short pulses are two ramps that meet where they "
             "cross, with the width taken between the input thresholds, so the slow entries differ by design.", "",
             "The buffers (buffer) have one arc, A to X, whose delay and transition tables are read at every point of the "
             "kit's 7 x 7 grid.", ""]
    for kit_name in arguments.kits:
        mine = [row for row in rows if row[0] == kit_name]
        if not mine:
            continue
        picture = REPORTS / f"kit_comparison_{kit_name}.png"
        plot(mine, kit_name, picture)
        lines += [f"## {kit_name}", "", f"![{kit_name} histograms]({picture.name})", "",
                  f"| arc | criterion | points | median | worst | bins of {BIN_PS:g} ps (start: count) |", "|---|---|---|---|---|---|"]
        for name in NAMES:
            for chosen in sorted({row[2] for row in mine if row[3] == name}):
                offsets = [row[8] for row in mine if row[3] == name and row[2] == chosen]
                worst = max(offsets, key=abs)
                label = chosen if name in plan.CONSTRAINT_ARCS + PULSES else "any"
                lines.append(f"| {name.replace('_', ' ')} | {label} | {len(offsets)} | {median(offsets):+.1f} | {worst:+.1f} | "
                             + ", ".join(f"{start:+g}: {count}" for start, count in bins(offsets).items()) + " |")
        lines += ["", "Each constraint offset beside the clock-to-Q offset of the same cell at the same clock transition and "
                  "the kit's smallest load, in ps:", "",
                  "| cell | criterion | clock transition | release transition | recovery | removal | clock-to-Q |", "|---|---|---|---|---|---|---|"]
        causes = []
        for cell_name in sorted({row[1] for row in mine}):
            for chosen in sorted({row[2] for row in mine if row[1] == cell_name and row[3] in plan.CONSTRAINT_ARCS}):
                constraints = {}
                for row in mine:
                    if row[1] == cell_name and row[2] == chosen and row[3] in plan.CONSTRAINT_ARCS:
                        constraints.setdefault((row[4], row[5]), {})[row[3]] = row[8]
                clock = clock_offsets(kit_name, corner, cell_name, plan.criterion(chosen), sorted({first for first, _ in constraints}))
                pairs = {arc: [] for arc in plan.CONSTRAINT_ARCS}
                for (first, second), found in sorted(constraints.items()):
                    shown = [f"{found[arc]:+.1f}" if arc in found else "left out" for arc in plan.CONSTRAINT_ARCS]
                    lines.append(f"| {cell_name.split('__')[1]} | {chosen} | {first:g} | {second:g} | {' | '.join(shown)} | {clock[first]:+.1f} |")
                    for arc in found:
                        pairs[arc].append((found[arc], clock[first]))
                for arc in plan.CONSTRAINT_ARCS:
                    if pairs[arc]:
                        causes.append(f"{cell_name.split('__')[1]} {chosen} {arc}: "
                                      + ("follows the clock-to-Q offset, so the plain netlist is the first cause" if follows(pairs[arc])
                                         else "does not follow the clock-to-Q offset at every point"))
        lines += ["", *[f"- {cause}" for cause in causes], ""]
        lines += start_section(kit_name, corner, sorted({row[1] for row in mine if not row[3].startswith("buffer_")}), criteria)
    path = REPORTS / "kit_comparison.md"
    path.write_text("\n".join(lines))
    print(f"compare: {path}, {CSV}, {len(rows)} rows")
