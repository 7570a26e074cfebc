"""Every constraint and pulse-width arc is in its committed library, or left out with its reason and pending row"""

import json
import re
from pathlib import Path

from .. import kit, plan

PENDING = Path("signoff/pending")
LIBRARIES = Path("lib")


class OmittedError(Exception):
    pass


def library_arcs(path):
    """{cell: set of constraint timing types} of a written library."""
    text = Path(path).read_text()
    found = {}
    for name in kit.cell_names(text):
        cell = kit.read_cell(text, name)
        found[name] = {arc["timing_type"] for arc in cell["arcs"] if arc["timing_type"] != "min_pulse_width"
                       and ("rise_constraint" in arc["tables"] or "fall_constraint" in arc["tables"])}
        found[name] |= {f"min_pulse_width:{arc['pin']}:{table}" for arc in cell["arcs"] if arc["timing_type"] == "min_pulse_width"
                        for table in arc["tables"]}
    return found


def planned_pulses(kit_name, corner, cell):
    """The record keys of the pulse-width tables that the plan names for a cell: its states' pins and levels, and
    the asynchronous pin's releasing level."""
    from ..measure import pulse
    role = plan.role(plan.read_json(plan.kit_cell_path(kit_name, corner, cell)))
    keys = set(pulse.states(role)) | {(role.async_pin, True)}
    return {f"min_pulse_width:{pin}:{'rise' if high else 'fall'}_constraint" for pin, high in keys}


def left_out(libraries=LIBRARIES):
    """{key: reason} of every arc that a committed library leaves out. Fails where a library lacks an arc that
    the plan names and its record gives no reason, or holds an arc that its record says was left out."""
    found, problems = {}, []
    paths = sorted(Path(libraries).glob("*/*.grids.json"))
    if not paths:
        raise OmittedError(f"no grids file under {libraries}/: make publish writes them beside the libraries")
    for path in paths:
        library = path.name.removesuffix(".grids.json")
        parts = re.fullmatch(r"lirem_(\w+?)__(\w+?)__(\w+)", library)
        if not parts:
            raise OmittedError(f"{path}: the name does not read as lirem_KIT__CORNER__CRITERION")
        liberty = path.with_name(library + ".lib")
        if not liberty.exists():
            raise OmittedError(f"{path}: {liberty} is missing")
        written = library_arcs(liberty)
        records = json.loads(path.read_text())
        if set(written) != set(records):
            problems.append(f"{liberty} holds cells {sorted(written)} and its grids {sorted(records)}")
        for cell, arcs in sorted(records.items()):
            if plan.combinational(plan.read_json(plan.kit_cell_path(parts[1], parts[2], cell))):
                if arcs or written.get(cell):
                    problems.append(f"{path}: {cell} is a buffer, and its library holds {sorted(written.get(cell, ()))} "
                                    f"and its record {sorted(arcs)}, where the plan names no constraint or pulse width")
                else:
                    print(f"omitted: {cell} of {liberty.name} is a buffer, with no constraint or pulse width planned")
                continue
            for arc in plan.CONSTRAINT_ARCS:
                named = [timing_type for timing_type in arcs if timing_type.startswith(arc + "_")]
                if len(named) != 1:
                    problems.append(f"{path}: {cell} has {len(named)} records of {arc}, where the plan names one")
            planned = planned_pulses(parts[1], parts[2], cell)
            recorded = {name for name in arcs if name.startswith("min_pulse_width:")}
            if planned != recorded:
                problems.append(f"{path}: {cell} records the pulse widths {sorted(recorded)}, where the plan names {sorted(planned)}")
            for timing_type, record in sorted(arcs.items()):
                present = timing_type in written.get(cell, set())
                key = f"left-out:{parts[2]}:{parts[1]}/{parts[3]}/{cell}/{timing_type}"
                if present and "left_out" in record:
                    problems.append(f"{liberty} holds {cell} {timing_type}, which its record says was left out")
                elif not present and "left_out" not in record:
                    problems.append(f"{liberty} lacks {cell} {timing_type}, and its record gives no reason")
                elif not present:
                    found[key] = record["left_out"]
    if problems:
        raise OmittedError("; ".join(problems))
    return found


def rows(text):
    return {line.split(None, 1)[0]: (line.split(None, 1) + [""])[1] for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def check(libraries=LIBRARIES, pending=PENDING):
    """Fail unless each left-out arc has its row, whose reason carries the figure that left it out."""
    if not Path(pending).exists():
        raise OmittedError(f"{pending} is missing")
    listed = rows(Path(pending).read_text())
    found = left_out(libraries)
    problems = [f"{key} stands in {pending}, but the arc is written" for key in listed
                if key.startswith("left-out:") and key not in found]
    for key, reason in found.items():
        figures = re.findall(r"\d+\.\d+ ps", reason)
        if key not in listed:
            problems.append(f"{key} is left out ({reason}) and has no row in {pending}")
        elif figures and not all(figure in listed[key] for figure in figures):
            problems.append(f"{key}: its row must give the measured {', '.join(figures)}")
        else:
            print(f"left out and listed: {key}: {reason}")
    if problems:
        raise OmittedError("; ".join(problems))
    print(f"every constraint arc and pulse-width table of {libraries}/ is written, or left out and listed in {pending}")
