"""Cell reports: own tables beside the kit's"""

import json
import subprocess
from datetime import datetime, timezone
from pathlib import Path

from .. import kit, measure, plan
from ..liberty import table

REPORTS = Path("reports")


def own_table(kit_name, corner, cell, chosen, arc):
    rows = measure.read_result(plan.Job(kit_name, corner, cell, arc, chosen).folder)
    index_1 = sorted({float(row["index_1"]) for row in rows})
    index_2 = sorted({float(row["index_2"]) for row in rows})
    values = {(float(row["index_1"]), float(row["index_2"])): float(row["value"]) for row in rows}
    steps = {(float(row["index_1"]), float(row["index_2"])): int(row["runs"]) for row in rows}
    return index_1, index_2, values, steps


def kit_constraint(cell, role, arc):
    found = kit.find_arc(cell, role.async_pin, role.clock, f"{arc}_{role.timing_suffix}")[0]["tables"]["rise_constraint"]
    return found["index_1"], found["index_2"], found["values"]


def kit_delay(cell, role, edge):
    arcs = kit.find_arc(cell, role.output, role.clock, f"{role.timing_suffix}_edge")
    for arc in arcs:
        if f"cell_{edge}" in arc["tables"]:
            found = arc["tables"][f"cell_{edge}"]
            return found["index_1"], found["index_2"], found["values"]
    raise plan.PlanError(f"{cell['name']}: the kit has no cell_{edge} table of {role.output} against {role.clock}")


def own_delay(kit_name, corner, cell, column):
    rows = measure.read_result(plan.Job(kit_name, corner, cell, "delay").folder)
    index_1 = sorted({float(row["index_1"]) for row in rows})
    index_2 = sorted({float(row["index_2"]) for row in rows})
    found = {(float(row["index_1"]), float(row["index_2"])): float(row[column]) for row in rows}
    return index_1, index_2, [[found[a, b] for b in index_2] for a in index_1]


def signoff_figures(chosen):
    path = Path("build/signoff") / f"lirem-{chosen.name}" / "report.json"
    if not path.exists():
        return None, path
    report = json.loads(path.read_text())
    return report, path


def git_commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"


def ps(value_ns, unit):
    return value_ns * unit / 1e-12


def constraint_section(kit_name, corner, cell_name, chosen):
    cell = plan.read_json(plan.kit_cell_path(kit_name, corner, cell_name))
    role = plan.role(cell)
    header = kit.load_header(plan.header_path(kit_name, corner))
    unit = header.time_unit
    load = min(min(arc["tables"][name]["index_2"]) for arc in cell["arcs"] if arc["pin"] == role.output
               for name in ("cell_rise", "cell_fall") if name in arc["tables"])
    edge = "rise" if role.forced == 0 else "fall"
    own_clock = own_delay(kit_name, corner, cell_name, "clock_stored_delay")
    kit_clock = kit_delay(cell, role, edge)
    lines = [f"#### {chosen.describe()}", ""]
    offsets = {}
    for arc in plan.CONSTRAINT_ARCS:
        index_1, index_2, values, runs = own_table(kit_name, corner, cell_name, chosen, arc)
        kit_1, kit_2, kit_values = kit_constraint(cell, role, arc)
        lines += [f"{arc}_{role.timing_suffix} of {role.async_pin} against {role.clock} (ps): own / kit / own minus kit, "
                  f"rows by {role.clock} transition, columns by {role.async_pin} transition (ns)", ""]
        lines.append("| | " + " | ".join(f"{b:g}" for b in index_2) + " |")
        lines.append("|---|" + "---|" * len(index_2))
        for a in index_1:
            cells = []
            for b in index_2:
                own = ps(values[a, b], unit)
                theirs = ps(table.bilinear(kit_1, kit_2, kit_values, a, b), unit)
                offsets.setdefault((a, b), {})[arc] = own - theirs
                cells.append(f"{own:.1f} / {theirs:.1f} / {own - theirs:+.1f}")
            lines.append(f"| {a:g} | " + " | ".join(cells) + " |")
        lines += ["", f"Transients per point (search and reference): " + ", ".join(f"{runs[a, b]}" for a in index_1 for b in index_2), ""]
    lines += [f"Each constraint offset beside the clock-to-Q offset at the same {role.clock} transition and the lowest load "
              f"({load:g} pF), all own minus kit in ps:", "",
              f"| {role.clock} transition | {role.async_pin} transition | recovery | removal | clock-to-Q |", "|---|---|---|---|---|"]
    for (a, b), found in sorted(offsets.items()):
        clock = ps(table.bilinear(*own_clock, a, load) - table.bilinear(*kit_clock, a, load), unit)
        lines.append(f"| {a:g} | {b:g} | {found['recovery']:+.1f} | {found['removal']:+.1f} | {clock:+.1f} |")
    lines.append("")
    return lines


def write(arguments):
    criteria = [plan.criterion(name, arguments.fraction) for name in arguments.criteria]
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    for corner in arguments.corners:
        for short in arguments.cells:
            lines = [f"# {short} at {corner}: recovery and removal against the kit", ""]
            lines += [f"This report was written by `make report` on {stamp} at commit {git_commit()}, from the results in "
                      f"build/runs/ that `make lib` measured with ngspice on the kits' plain netlists. "
                      f"The pushout fraction is a setting; this run used {arguments.fraction:.2f}.", ""]
            lines += ["Under pass-fail, recovery and removal are one boundary seen from its two sides, so the pass-fail "
                      "library states recovery = -removal and has no window between them. Under pushout, recovery is where "
                      "clock-to-Q reaches (1 + f) times its reference and removal is where the forced output first glitches by f of the swing.", ""]
            lines += ["The plain netlists carry no wiring parasitics, and their clock-to-Q is far below the kit's. "
                      "Where a constraint offset follows the clock-to-Q offset, the plain netlist is the first cause; "
                      "a verdict on the kit's own method waits for the extracted-netlist run.", ""]
            for kit_name in arguments.kits:
                cell_name = plan.full_name(kit_name, short)
                lines += [f"## {kit_name} ({cell_name})", ""]
                for chosen in criteria:
                    lines += constraint_section(kit_name, corner, cell_name, chosen)
            lines += ["## Sign-off", ""]
            for chosen in criteria:
                report, path = signoff_figures(chosen)
                if report is None:
                    lines.append(f"- {chosen.describe()}: no signoff report at {path}; `make check` writes it.")
                    continue
                figures = report.get("figures", {})
                median = {name: value for name, value in figures.items() if name.startswith("kit_median_error")}
                when = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
                lines.append(f"- {chosen.describe()}: signoff verdict {report.get('verdict', 'missing')} in the run of {when} "
                             f"({path}); " + ", ".join(f"{name} = {value:.1f}%" for name, value in sorted(median.items())))
            lines.append("")
            path = REPORTS / f"{short}_{corner}.md"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("\n".join(lines))
            print(f"report: {path}")
