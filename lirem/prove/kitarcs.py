"""Timing arcs of the written cells against the kit's"""

import json
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from .omitted import LIBRARIES, PENDING, OmittedError, rows

PREFIX = "kit-arc"


@dataclass(frozen=True)
class Difference:
    arc: tuple          # (pin, related pin, timing type)
    kind: str           # missing, extra, sense or tables
    table: str = ""     # the table that one side lacks, for kind tables
    detail: str = ""

    def key(self, corner, kit_name, cell):
        return f"{PREFIX}:{corner}:{kit_name}/{cell}/{':'.join(self.arc)}" + (f":{self.table}" if self.table else "")


def one_sense(senses):
    """The sense of arcs taken together: a kit's arcs split by `when` into positive and negative unate make one
    non_unate arc."""
    found = {sense for sense in senses if sense}
    if len(found) > 1:
        return "non_unate"
    return found.pop() if found else ""


def arc_groups(cell):
    """{(pin, related pin, timing type): (sense, tables)} of a cell read by kit.read_cell, its arcs under each
    `when` taken together."""
    grouped = {}
    for arc in cell["arcs"]:
        senses, tables = grouped.setdefault((arc["pin"], arc["related_pin"], arc["timing_type"]), (set(), set()))
        senses.add(arc["timing_sense"])
        tables.update(arc["tables"])
    found = {}
    for key, (senses, tables) in grouped.items():
        if not tables:
            raise OmittedError(f"{cell['name']}: the {key[2]} arc of {key[0]} against {key[1]} holds no table")
        found[key] = (one_sense(senses), frozenset(tables))
    return found


def planned_extras(kit_cell):
    """(timing type, pin, table) of what the plan writes beyond the kit's arcs: the asynchronous pin's releasing-level
    min_pulse_width, which the kits do not give. A buffer has none."""
    from .. import plan
    if plan.combinational(kit_cell):
        return set()
    return {("min_pulse_width", plan.role(kit_cell).async_pin, "rise_constraint")}


def compare(kit_cell, written_cell, left_out=(), planned=()):
    """Every difference between the arcs of the kit's cell and the written one, by pin, related pin, timing type,
    sense and table. left_out holds (timing type, pin, table) of what the written library's record leaves out, pin
    and table None where it leaves out every one; those are not differences here, because their own rows list them.
    planned holds the tables of the same form that the plan writes beyond the kit's, which are not differences either."""
    kit_arcs, written = arc_groups(kit_cell), arc_groups(written_cell)

    def dropped(arc, table):
        pin, _, timing_type = arc
        return bool({(timing_type, None, None), (timing_type, pin, None), (timing_type, pin, table)} & set(left_out))

    found = []
    for arc in sorted(set(kit_arcs) | set(written)):
        if arc not in written:
            if not all(dropped(arc, table) for table in kit_arcs[arc][1]):
                found.append(Difference(arc, "missing", detail=f"the kit has {', '.join(sorted(kit_arcs[arc][1]))}"))
            continue
        if arc not in kit_arcs:
            found.append(Difference(arc, "extra", detail=f"the written cell has {', '.join(sorted(written[arc][1]))}"))
            continue
        (kit_sense, kit_tables), (sense, tables) = kit_arcs[arc], written[arc]
        if kit_sense != sense:
            found.append(Difference(arc, "sense", detail=f"{sense or 'none'} where the kit has {kit_sense or 'none'}"))
        for table in sorted(kit_tables - tables):
            if not dropped(arc, table):
                found.append(Difference(arc, "tables", table, "the kit has it and the written cell does not"))
        for table in sorted(tables - kit_tables):
            if (arc[2], arc[0], table) in set(planned):
                continue
            found.append(Difference(arc, "tables", table, "the written cell has it and the kit does not"))
    return found


def left_out_arcs(record):
    """(timing type, pin, table) of what a cell's grids record leaves out: constraint arcs whole, pulse widths by
    pin and table."""
    found = set()
    for name, entry in record.items():
        if "left_out" not in entry:
            continue
        if name.startswith("min_pulse_width:"):
            _, pin, table = name.split(":")
            found.add(("min_pulse_width", pin, table))
        else:
            found.add((name, None, None))
    return found


def differences(libraries=LIBRARIES):
    """{key: [(library, difference)]} over every committed library and cell."""
    found = {}
    paths = sorted(Path(libraries).glob("*/lirem_*.lib"))
    if not paths:
        raise OmittedError(f"no library under {libraries}/")
    kits = {}
    for path in paths:
        parts = re.fullmatch(r"lirem_(\w+?)__(\w+?)__(\w+)\.lib", path.name)
        if not parts:
            raise OmittedError(f"{path}: the name does not read as lirem_KIT__CORNER__CRITERION.lib")
        kit_name, corner = parts[1], parts[2]
        if (kit_name, corner) not in kits:
            kits[kit_name, corner] = kit.read_text(kit.liberty_path(kit_name, corner))
        grids = path.with_name(path.name.removesuffix(".lib") + ".grids.json")
        if not grids.exists():
            raise OmittedError(f"{path}: {grids} is missing")
        records = json.loads(grids.read_text())
        text = path.read_text()
        for name in kit.cell_names(text):
            written = kit.read_cell(text, name)
            try:
                kit_cell = kit.read_cell(kits[kit_name, corner], name)
            except kit.KitError as error:
                raise OmittedError(f"{path}: the kit's {name} cannot be read: {error}") from None
            skipped = left_out_arcs(records.get(name, {}))
            for difference in compare(kit_cell, written, skipped, planned_extras(kit_cell)):
                found.setdefault(difference.key(corner, kit_name, name), []).append((path.name, difference))
    return found


def check(libraries=LIBRARIES, pending=PENDING):
    """Fail unless every difference between a written cell and the kit's has its row, and every row of this kind
    names a difference that still stands."""
    if not Path(pending).exists():
        raise OmittedError(f"{pending} is missing")
    listed = rows(Path(pending).read_text())
    found = differences(libraries)
    problems = [f"{key} stands in {pending}, but no written library differs from the kit there" for key in listed
                if key.startswith(PREFIX + ":") and key not in found]
    for key, where in sorted(found.items()):
        difference = where[0][1]
        libraries_named = ", ".join(name for name, _ in where)
        if key not in listed:
            problems.append(f"{key}: {difference.kind}, {difference.detail} ({libraries_named}), and no row in {pending}")
        else:
            print(f"kit arc listed: {key}: {difference.kind}, {difference.detail} ({libraries_named})")
    if problems:
        raise OmittedError("; ".join(problems))
    print(f"every kit arc of the cells of {libraries}/ is written with the kit's sense and tables, or listed in {pending}")
