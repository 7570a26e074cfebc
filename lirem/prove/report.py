"""Cell reports: own tables beside the kit's, grids, replay and error budget"""

import json
import subprocess
from datetime import datetime, timezone
from pathlib import Path

from .. import kit, plan
from ..liberty import writer
from ..liberty.table import bilinear
from ..measure import constraint, delay, grid
from . import replay

REPORTS = Path("reports")
SCE_LEVELS = {"sce0": "SCE = 0", "sce1": "SCE = 1"}
STARTS = {"dc": "DC start", "conditioned": "conditioned start"}


def variant_label(variant):
    """A variant as the reports name it: its SCE level, if any, and its start."""
    level = plan.level_of(variant)
    return (f"{SCE_LEVELS[level]}, " if level else "") + STARTS[plan.start_of(variant)]


def kit_table(cell, pin, related, timing_type, name):
    for arc in kit.find_arc(cell, pin, related, timing_type):
        if name in arc["tables"]:
            found = arc["tables"][name]
            return found["index_1"], found["index_2"], found["values"]
    raise plan.PlanError(f"{cell['name']}: the kit has no {name} table of {pin} against {related}")


def git_commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"


def stamp(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def runs_of(rows):
    """(transients, points searched, widest final bracket in ps) of a measured table, from its committed rows."""
    return (sum(int(row["runs"]) for row in rows), len(rows),
            max(abs(float(row["pass_skew_ps"]) - float(row["fail_skew_ps"])) for row in rows))


def replay_figures(library):
    """The full replay committed beside a library."""
    path = plan.replayed_path(library)
    if not path.exists():
        raise plan.PlanError(f"{path} is missing: make publish writes it")
    found = json.loads(path.read_text())
    if found.get("scope") != "full":
        raise plan.PlanError(f"{path} holds a replay of scope {found.get('scope')}, where the report needs the full one")
    return found


def constraint_section(kit_name, corner, cell_name, chosen):
    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    role = plan.role(cell)
    header = kit.load_header(plan.header_path(kit_name, corner))
    unit = header.time_unit / 1e-12
    library = plan.committed_path(kit_name, corner, chosen)
    tables = replay.library_tables(library, cell_name)
    grids = replay.library_grids(library).get(cell_name, {})
    measured = json.loads(plan.measured_path(library).read_text())[cell_name]["constraints"]
    replayed = replay_figures(library)["cells"].get(cell_name, {})
    load = min(min(arc["tables"][name]["index_2"]) for arc in cell["arcs"] if arc["pin"] == role.output
               for name in ("cell_rise", "cell_fall") if name in arc["tables"])
    edge = "rise" if role.forced == 0 else "fall"
    # the first delay arc: clock to Q, for a latch GATE opening to Q
    clock_type = delay.arcs(role)[0].timing_type
    own_clock = tables[(role.output, role.clock, clock_type, f"cell_{edge}")]
    kit_clock = kit_table(cell, role.output, role.clock, clock_type, f"cell_{edge}")
    lines, offsets, budget = [f"### {chosen.describe()}", ""], {}, {"written": [], "search": [], "step": []}

    for arc in plan.CONSTRAINT_ARCS:
        timing_type = f"{arc}_{role.timing_suffix}"
        record = grids.get(timing_type, {})
        key = (role.async_pin, role.clock, timing_type, "rise_constraint")
        lines += [f"#### {timing_type} of {role.async_pin} against {role.clock}", ""]
        if key not in tables:
            if "left_out" not in record:
                raise plan.PlanError(f"{library}: {cell_name} {timing_type} is missing and its record gives no reason")
            lines += [f"Left out of the library: {record['left_out']}.", ""]
            continue
        index_1, index_2, values = tables[key]
        kit_1, kit_2, kit_values = kit_table(cell, role.async_pin, role.clock, timing_type, "rise_constraint")
        lines += [f"Own / kit / own minus kit in ps, rows by {role.clock} transition and columns by {role.async_pin} transition (ns):", ""]
        lines.append("| | " + " | ".join(f"{b:g}" for b in kit_2) + " |")
        lines.append("|---|" + "---|" * len(kit_2))
        for a in kit_1:
            cells = []
            for b in kit_2:
                own = bilinear(index_1, index_2, values, a, b) * unit
                theirs = bilinear(kit_1, kit_2, kit_values, a, b) * unit
                offsets.setdefault((a, b), {})[arc] = own - theirs
                cells.append(f"{own:.1f} / {theirs:.1f} / {own - theirs:+.1f}")
            lines.append(f"| {a:g} | " + " | ".join(cells) + " |")
        measured_axes, written_axes = record["measured_axes"], record["written_axes"]
        budget["written"].append(record["written_error_ps"])
        lines += ["", f"Measured grid ({record['status']}, {record['rounds']} rounds of midpoint checks): "
                  f"{len(measured_axes[0])} by {len(measured_axes[1])}; {role.clock} "
                  + ", ".join(f"{x:.4g}" for x in measured_axes[0]) + f"; {role.async_pin} " + ", ".join(f"{y:.4g}" for y in measured_axes[1]) + ".",
                  f"Written grid: {len(written_axes[0])} by {len(written_axes[1])}, bilinear reading within "
                  f"{record['written_error_ps']:.2f} ps of the fit; {role.clock} " + ", ".join(f"{x:.4g}" for x in written_axes[0])
                  + f"; {role.async_pin} " + ", ".join(f"{y:.4g}" for y in written_axes[1]) + "."]
        parts = writer.variant_parts(measured[arc])
        if None in parts:
            raise plan.PlanError(f"{plan.measured_path(library)}: {cell_name} {arc} gives no start of its own: measure it again")
        names = sorted(parts)
        lines.append("The written table is the largest of the " + ", ".join(variant_label(variant) for variant in names)
                     + " fits at every point; each was measured and refined on its own.")
        fitted = writer.fits(measured[arc], header.time_unit)
        lines += ["", "Each variant at the kit's grid points, ps, and the one that binds:", "",
                  f"| {role.clock} transition | {role.async_pin} transition | " + " | ".join(variant_label(variant) for variant in names)
                  + " | written | binds |", "|---|---|" + "---|" * (len(names) + 2)]
        for a in kit_1:
            for b in kit_2:
                found = {variant: fitted[variant](a, b) for variant in names}
                bound = max(names, key=lambda variant: found[variant])
                lines.append(f"| {a:g} | {b:g} | " + " | ".join(f"{found[variant]:.2f}" for variant in names)
                             + f" | {bilinear(index_1, index_2, values, a, b) * unit:.2f} | {variant_label(bound)} |")
        lines.append("")
        for variant, part in sorted(parts.items()):
            rows, summary = part["rows"], part["summary"]
            runs = runs_of(rows)
            budget["search"].append(runs[2])
            if "transients" not in summary:
                raise plan.PlanError(f"{plan.measured_path(library)}: {cell_name} {arc} does not count its transients")
            start = summary.get("start", {})
            lines.append(f"Measurement from the {variant_label(variant)} ({len(summary['axes'][0])} by {len(summary['axes'][1])}, "
                         f"{summary['status']})"
                         + (f", conditioned by {start['high_phase_ns']:g} ns of the clock's active phase and {start['idle_phase_ns']:g} ns "
                            "of its rest" if "high_phase_ns" in start else "")
                         + f": {runs[1]} points searched in {runs[0]} transients ({runs[0] / runs[1]:.1f} a point), "
                         f"and {summary['transients']} transients chosen for this table in all, midpoint checks and references included"
                         + (f". Its runs also served {', '.join(summary['shared_with'])}, and theirs served it." if summary.get("shared_with") else "."))
        entries = replayed.get("tables", {}).get(timing_type, {}).get("points")
        if not entries:
            raise plan.PlanError(f"{plan.replayed_path(library)} holds no replay of {cell_name} {timing_type}")
        lines += ["", f"Replay at unseen slews ({role.clock}, {role.async_pin}), ps, every variant searched directly and the largest "
                  "taken as the direct value:", "",
                  f"| {role.clock} transition | {role.async_pin} transition | "
                  + "".join(f"{variant_label(variant)} | " for variant in names) + "direct | library | error |",
                  "|---|---|" + "---|" * len(names) + "---|---|---|"]
        for entry in entries:
            if set(entry.get("levels_ps", {})) != set(names):
                raise plan.PlanError(f"{plan.replayed_path(library)}: a replay point of {cell_name} {timing_type} does not give "
                                     "every variant")
            lines.append(f"| {entry['point'][0]:.5g} | {entry['point'][1]:.5g} | "
                         + "".join(f"{entry['levels_ps'][variant]:.2f} | " for variant in names)
                         + f"{entry['direct_ps']:.2f} | {entry['library_ps']:.2f} | {entry['error_ps']:+.2f} |")
        lines.append("")
    if "step" in replayed:
        budget["step"].append(replayed["step"]["difference_ps"])

    if offsets:
        lines += [f"Each constraint offset beside the clock-to-Q offset at the same {role.clock} transition and the lowest load "
                  f"({load:g} pF), all own minus kit in ps:", "",
                  f"| {role.clock} transition | {role.async_pin} transition | recovery | removal | clock-to-Q |", "|---|---|---|---|---|"]
        for (a, b), found in sorted(offsets.items()):
            clock = (bilinear(*own_clock, a, load) - bilinear(*kit_clock, a, load)) * unit
            shown = [f"{found[arc]:+.1f}" if arc in found else "left out" for arc in plan.CONSTRAINT_ARCS]
            lines.append(f"| {a:g} | {b:g} | {' | '.join(shown)} | {clock:+.1f} |")
        lines.append("")
    return lines, budget


def pulse_section(kit_name, corner, cell_name, chosen):
    """The cell's pulse-width tables under one criterion beside the kit's, each state's width, the grids and the
    replay."""
    import numpy as np

    from ..liberty import axis, writer

    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    role = plan.role(cell)
    unit = kit.load_header(plan.header_path(kit_name, corner)).time_unit / 1e-12
    library = plan.committed_path(kit_name, corner, chosen)
    tables = replay.library_tables(library, cell_name)
    grids = replay.library_grids(library).get(cell_name, {})
    measured = json.loads(plan.measured_path(library).read_text())[cell_name]
    if "pulses" not in measured:
        raise plan.PlanError(f"{plan.measured_path(library)}: {cell_name} holds no pulse widths")
    curves = writer.state_curves(measured["pulses"]["rows"], measured["pulses"]["summary"], chosen)
    replayed = replay_figures(library)["cells"].get(cell_name, {}).get("tables", {})
    lines = [f"#### min_pulse_width ({chosen.describe()})", ""]
    for (pin, high), found in sorted(curves.items()):
        name = "rise_constraint" if high else "fall_constraint"
        key = writer.pulse_key(pin, high)
        record = grids.get(key)
        if record is None:
            raise plan.PlanError(f"{library}: {cell_name} has no record of {key}")
        lines += [f"{pin} {'high' if high else 'low'} pulse ({name}):", ""]
        if (pin, pin, "min_pulse_width", name) not in tables:
            if "left_out" not in record:
                raise plan.PlanError(f"{library}: {cell_name} {key} is missing and its record gives no reason")
            lines += [f"Left out of the library: {record['left_out']}.", ""]
            continue
        index, _, values = tables[(pin, pin, "min_pulse_width", name)]
        theirs = [arc["tables"][name] for arc in kit.find_arc(cell, pin, pin, "min_pulse_width") if name in arc["tables"]]
        states = [entry[0] for entry in found]
        lines += [f"| {pin} transition (ns) | " + " | ".join(states) + " | written | binds | kit | written minus kit |",
                  "|---|" + "---|" * (len(states) + 4)]
        kit_index = theirs[0]["index_1"] if theirs else index
        for x in kit_index:
            own = float(np.interp(x, index, values[0])) * unit
            widths = [float(axis.curve(curve.axis, curve.values)([x])[0]) for curve in found]
            other = float(np.interp(x, theirs[0]["index_1"], theirs[0]["values"][0])) * unit if theirs else None
            bound = states[max(range(len(widths)), key=lambda number: widths[number])]
            lines.append(f"| {x:g} | " + " | ".join(f"{width:.1f}" for width in widths) + f" | {own:.1f} | {bound} | "
                         + (f"{other:.1f} | {own - other:+.1f} |" if other is not None else "none | |"))
        summaries = {state["state"]: state for table in measured["pulses"]["summary"]["tables"] for state in table["states"]}
        for state in states:
            for island in summaries[state].get("islands", []):
                if island["criterion"] == chosen.name:
                    lines.append("")
                    lines.append(f"{state} at {island['index_1']:.4g} ns passed at "
                                 + ", ".join(f"{width:.2f}" for width in island["passing_ps"])
                                 + f" ps, below a failure at {island['failing_ps']:.2f} ps; the width lies above the failure.")
        for state, aside in sorted(record.get("set_aside", {}).items()):
            lines += ["", f"{state} missed its fit with the measured axis full (a midpoint {aside['worst_miss_ps']:.1f} ps "
                      f"off the fit at worst under this criterion) and is set aside: at each of its {aside['transitions']} searched "
                      f"transitions the written width lies above it by more than that, least by "
                      f"{aside['least_margin_ps']:.1f} ps at {aside['at_ns']:.4g} ns, so the table does not read its fit."]
        lines += ["", "Measured axes: " + "; ".join(f"{curve.name} {len(curve.axis)} points" for curve in found)
                  + f". Written axis: {len(record['written_axis'])} points, linear reading within "
                  f"{record['written_error_ps']:.2f} ps of the largest state's fit: " + ", ".join(f"{x:.4g}" for x in record["written_axis"]) + "."]
        entries = replayed.get(key, {}).get("points")
        if not entries:
            raise plan.PlanError(f"{plan.replayed_path(library)} holds no replay of {cell_name} {key}")
        lines += ["", f"Replay at unseen transitions, every state from the kit's own netlist, ps:", "",
                  f"| {pin} transition | " + " | ".join(states) + " | direct (largest) | library | error |",
                  "|---|" + "---|" * (len(states) + 3)]
        for entry in entries:
            lines.append(f"| {entry['point'][0]:.5g} | " + " | ".join(f"{entry['states_ps'][state]:.2f}" for state in states)
                         + f" | {entry['direct_ps']:.2f} | {entry['library_ps']:.2f} | {entry['error_ps']:+.2f} |")
        lines.append("")
    return lines


def figure(values, empty="left out"):
    return f"{max(values):.2f} ps" if values else empty


def write(arguments):
    criteria = [plan.criterion(name, arguments.fraction) for name in arguments.criteria]
    for corner in arguments.corners:
        for short in arguments.cells:
            kits = [name for name in arguments.kits if plan.cells_in(name, [short])]
            if kits and all(plan.passed_over(name, corner, plan.full_name(name, short), "report") for name in kits):
                continue
            replays = sorted({stamp(plan.replayed_path(plan.committed_path(kit_name, corner, chosen)))
                              for kit_name in arguments.kits for chosen in criteria
                              if plan.replayed_path(plan.committed_path(kit_name, corner, chosen)).exists()})
            lines = [f"# {short} at {corner}: recovery, removal and pulse widths against the kit", ""]
            lines += [f"Written by `make report` at commit {git_commit()} from the committed libraries in lib/{corner}/ with "
                      f"the measurements and the full replay committed beside them (the replay files last written {', '.join(replays) or 'none'}), "
                      f"and the kit stage's tables in build/kit/. `make lib` measured them with ngspice on the kits' plain netlists"
                      + f". The pushout fraction is a setting; "
                      f"this run used {arguments.fraction:.2f}.", ""]
            lines += ["Every table is measured from two starts: the DC operating point with the asynchronous pin asserted, and "
                      "the state that one clock cycle under the asserted pin leaves, whose floating stack nodes hold charge. The "
                      "library takes the worse of the two at every point. Under pass-fail each start has one boundary seen from "
                      "its two sides, so the window between the written recovery and removal is the distance between the "
                      "starts' boundaries. Under pushout, recovery is where clock-to-Q (for a latch, release-to-Q) reaches "
                      "(1 + f) times its reference, taken from the DC start, and removal is where the forced output first "
                      "glitches by f of the swing.", ""]
            lines += ["The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. "
                      "Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause, "
                      "and a verdict on the kit's own method waits for the extracted-netlist run.", ""]
            budget = {"written": [], "search": [], "step": []}
            worst = {}
            for kit_name in [name for name in arguments.kits if plan.cells_in(name, [short])]:
                cell_name = plan.full_name(kit_name, short)
                lines += [f"## {kit_name} ({cell_name})", ""]
                for chosen in criteria:
                    found, parts = constraint_section(kit_name, corner, cell_name, chosen)
                    lines += found + pulse_section(kit_name, corner, cell_name, chosen)
                    for name in budget:
                        budget[name] += parts[name]
                    for name, table in replay_figures(plan.committed_path(kit_name, corner, chosen))["cells"].get(cell_name, {}).get("tables", {}).items():
                        kind = "pulse" if name.startswith("min_pulse_width") else "constraint"
                        for point in table.get("points", []):
                            worst[kind] = max(worst.get(kind, 0.0), abs(point["error_ps"]))
            if not budget["step"]:
                raise plan.PlanError(f"no replay of {short} at {corner} holds the step check: run make publish")

            # Error budget
            lines += ["## Error budget", "",
                      "The 2 ps bound of the replay is spent on four parts. Each is stated as measured for the tables written.", "",
                      "| part | allowed | measured |", "|---|---|---|",
                      f"| fit between measured points | {grid.AGREE_PS:g} ps | every midpoint of the last grid agreed with the fit within "
                      f"{grid.AGREE_PS:g} ps, checked by a run on each side |",
                      f"| written grid against the fit | {grid.AGREE_PS:g} ps | {figure(budget['written'])} |",
                      f"| search resolution | {constraint.RESOLUTION_PS:g} ps | {figure(budget['search'])} (widest final bracket) |",
                      f"| time step, 1 ps against 0.7 ps | 0.2 ps | "
                      + (figure(budget["step"]) if max(budget["step"]) >= constraint.RESOLUTION_PS else
                         f"below the {constraint.RESOLUTION_PS:g} ps search resolution: both searches ended on the same bracket")
                      + " |",
                      "", "Worst replay error of the written constraint tables: "
                      + (f"{worst['constraint']:.2f} ps." if "constraint" in worst else "none, every table is left out."),
                      "Worst replay error of the written pulse-width tables: "
                      + (f"{worst['pulse']:.2f} ps." if "pulse" in worst else "none, every table is left out."), ""]
            path = REPORTS / f"{short}_{corner}.md"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("\n".join(lines))
            print(f"report: {path}")
