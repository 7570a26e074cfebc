"""Cells, criteria and jobs"""

import json
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit

BUILD = Path("build")

DEFAULT_FRACTION = 0.10


class PlanError(Exception):
    pass


@dataclass(frozen=True)
class Criterion:
    kind: str                  # passfail or pushout
    fraction: float = DEFAULT_FRACTION

    @property
    def name(self):
        if self.kind == "passfail":
            return "passfail"
        return f"pushout{round(self.fraction * 100):02d}"

    def describe(self):
        if self.kind == "passfail":
            return "pass-fail"
        return f"clock-to-Q pushout, fraction {self.fraction:.2f}"


def criterion(name, fraction=DEFAULT_FRACTION):
    if name == "passfail":
        return Criterion("passfail")
    found = re.fullmatch(r"pushout(\d+)?", name)
    if not found:
        raise PlanError(f"unknown criterion {name!r} (passfail or pushout)")
    if found[1]:
        fraction = int(found[1]) / 100
    if not 0 < fraction < 1:
        raise PlanError(f"pushout fraction {fraction} must lie between 0 and 1")
    return Criterion("pushout", fraction)


# Cell roles, read from the kit's ff or latch group

@dataclass(frozen=True)
class Role:
    clock: str                 # CLK, CLK_N or GATE
    clock_edge: str            # rise or fall: the edge the constraints are checked against
    async_pin: str             # RESET_B or SET_B
    action: str                # clear or preset
    storage: str               # ff or latch
    data: dict                 # static input levels (1 or 0) while the constraint is measured
    output: str = "Q"

    @property
    def forced(self):
        return 0 if self.action == "clear" else 1

    @property
    def timing_suffix(self):
        return "rising" if self.clock_edge == "rise" else "falling"


@dataclass(frozen=True)
class Buffer:
    input: str
    output: str
    function: str
    storage: str = "combinational"


def combinational(cell):
    """Whether a cell read by kit.read_cell is a buffer, with no ff or latch group."""
    return cell["storage"] is None


def role(cell):
    """The Role of a flop or latch; a buffer's Buffer."""
    if combinational(cell):
        found = cell.get("combinational")
        if not found:
            raise PlanError(f"{cell['name']}: no ff or latch group and no buffer pins: run the kit stage again (make kit)")
        return Buffer(found["input"], found["output"], found["function"])
    storage = cell["storage"]
    attributes = storage["attributes"]
    if storage["kind"] == "ff":
        clocked = attributes.get("clocked_on", "")
        found = re.fullmatch(r"(!?)(\w+)", clocked.strip())
        if not found:
            raise PlanError(f"{cell['name']}: clocked_on {clocked!r} is not a single pin")
        clock, edge = found[2], "fall" if found[1] else "rise"
    else:
        enable = attributes.get("enable", "")
        found = re.fullmatch(r"(!?)(\w+)", enable.strip())
        if not found:
            raise PlanError(f"{cell['name']}: enable {enable!r} is not a single pin")
        # The latch closes on the edge that ends its enable.
        clock, edge = found[2], "rise" if found[1] else "fall"
    actions = [(name, attributes[name]) for name in ("clear", "preset") if name in attributes]
    if len(actions) != 1:
        raise PlanError(f"{cell['name']}: expected exactly one of clear and preset")
    action, condition = actions[0]
    found = re.fullmatch(r"!(\w+)", condition.strip())
    if not found:
        raise PlanError(f"{cell['name']}: {action} {condition!r} is not an active-low pin")
    async_pin = found[1]
    stored = 1 if action == "clear" else 0
    inputs = [name for name, pin in cell["pins"].items() if pin.get("direction") == "input" and name not in (clock, async_pin)]
    data = {}
    for name in inputs:
        if name in ("D", "SCD"):
            data[name] = stored
        elif name == "SCE":
            data[name] = 0
        else:
            raise PlanError(f"{cell['name']}: input {name} has no level for the constraint decks")
    outputs = [name for name, pin in cell["pins"].items() if pin.get("direction") == "output"]
    if outputs != ["Q"]:
        raise PlanError(f"{cell['name']}: outputs {outputs} where Q alone was expected")
    return Role(clock, edge, async_pin, action, storage["kind"], data)


# Jobs

CONSTRAINT_ARCS = ("recovery", "removal")
PULSE_ARC = "pulse"             # every min_pulse_width table of a cell, under one criterion
RELEASING_ARC = "releasing"     # the asynchronous pin's releasing-level min_pulse_width, under one criterion
SHARED_ARCS = ("delay", "capacitance")


@dataclass(frozen=True)
class Job:
    kit: str
    corner: str
    cell: str
    arc: str
    criterion: Criterion = None
    variant: str = None        # a constraint's start (dc, conditioned), for a scan flop after its SCE level (sce0-dc)

    @property
    def short(self):
        return self.cell.split("__", 1)[1]

    @property
    def folder(self):
        # Delay and capacitance do not depend on the criterion, so both criteria read one run of them.
        middle = self.criterion.name if self.criterion else "any"
        return BUILD / "runs" / self.kit / self.corner / middle / self.cell / (self.arc + (f"-{self.variant}" if self.variant else ""))

    def label(self):
        return " ".join(filter(None, (self.kit, self.corner, self.short, self.arc, self.criterion.name if self.criterion else "",
                                      self.variant)))


def full_name(kit_name, short):
    return f"{kit.LIBRARY[kit_name]}__{short}"


def twins_path():
    return BUILD / "kit" / "twins.json"


def cells_in(kit_name, shorts):
    """The cells of shorts that the kit has, as the kit stage paired them: a cell with no twin is only in one kit."""
    path = twins_path()
    if not path.exists():
        raise PlanError(f"{path} is missing: run the kit stage first (make kit)")
    unpaired = json.loads(path.read_text())["unpaired"]
    return [short for short in shorts if unpaired.get(short, kit_name) == kit_name]


def passed_over(kit_name, corner, cell_name, stage):
    """Whether a stage that serves only flops and latches passes over the cell, a buffer, which it says."""
    if not combinational(read_json(kit_cell_path(kit_name, corner, cell_name))):
        return False
    print(f"{stage} {kit_name} {corner} {cell_name.split('__', 1)[-1]}: a combinational cell, passed over", flush=True)
    return True


def sequential(kit_name, corner, shorts, stage):
    """The cells of shorts that the kit has and that store, each buffer passed over with a line that says so."""
    return [short for short in cells_in(kit_name, shorts) if not passed_over(kit_name, corner, full_name(kit_name, short), stage)]


VARIANTS = {"sce0": 0, "sce1": 1}

# The cell's state before the measured edge: the DC operating point, and the state that a clock cycle under the
# forced level leaves, whose floating stack nodes hold charge (hd dfrtp_1: a_639_47 at 1.09 V against 0 V)
STARTS = ("dc", "conditioned")


def variant_name(level, start):
    return f"{level}-{start}" if level else start


def level_of(variant):
    """The SCE level of a variant (sce0 or sce1), or None."""
    if variant is None:
        return None
    parts = variant.split("-")
    if len(parts) > 2 or parts[-1] not in STARTS or (len(parts) == 2 and parts[0] not in VARIANTS):
        raise PlanError(f"unknown variant {variant!r}: a start ({', '.join(STARTS)}), after sce0- or sce1- for a scan flop")
    return parts[0] if len(parts) == 2 else None


def start_of(variant):
    """The start of a variant; a bench given none starts from the DC operating point."""
    if variant is None:
        return "dc"
    level_of(variant)
    return variant.split("-")[-1]


def variants(role):
    """Every state that a constraint is measured in, each its own refined table, the library taking the larger at
    every point: both starts, and for a scan flop both with SCE low, D carrying the value, and with SCE high, SCD
    carrying it."""
    levels = sorted(VARIANTS) if "SCE" in role.data else [None]
    return [variant_name(level, start) for level in levels for start in STARTS]


def constraint_data(role, variant):
    """The static data levels of a constraint deck: the selected input holds the value to be stored and the other
    one its opposite, so that a wrong selection shows as a failure to store."""
    level = level_of(variant)
    if level is None:
        if "SCE" in role.data:
            raise PlanError("a scan flop's constraint needs SCE = 0 or SCE = 1 (variant sce0 or sce1)")
        return dict(role.data)
    if "SCE" not in role.data:
        raise PlanError(f"variant {variant!r} applies only to a scan flop, as sce0 or sce1")
    stored, other = role.data["D"], 1 - role.data["D"]
    if VARIANTS[level]:
        return {"SCE": 1, "SCD": stored, "D": other}
    return {"SCE": 0, "D": stored, "SCD": other}


def jobs(kits, corners, shorts, criteria, starts=STARTS):
    """Every job of the selection; starts narrows the constraint variants measured (the rest are taken from the
    committed measurements by make model with FILL)."""
    unknown = set(starts) - set(STARTS)
    if unknown or not starts:
        raise PlanError(f"unknown starts {sorted(unknown)}: choose from {', '.join(STARTS)}")
    found = []
    for kit_name in kits:
        for corner in corners:
            for short in cells_in(kit_name, shorts):
                cell = full_name(kit_name, short)
                found_role = role(read_json(kit_cell_path(kit_name, corner, cell)))
                for arc in SHARED_ARCS:
                    found.append(Job(kit_name, corner, cell, arc))
                # a buffer has its delay and capacitance only
                if found_role.storage == "combinational":
                    continue
                kinds = variants(found_role)
                for chosen in criteria:
                    for arc in CONSTRAINT_ARCS:
                        found += [Job(kit_name, corner, cell, arc, chosen, variant) for variant in kinds
                                  if start_of(variant) in starts]
                    found.append(Job(kit_name, corner, cell, PULSE_ARC, chosen))
                    found.append(Job(kit_name, corner, cell, RELEASING_ARC, chosen))
    return found


# Kit stage outputs

def header_path(kit_name, corner):
    return BUILD / "kit" / kit_name / corner / "header.json"


def kit_cell_path(kit_name, corner, cell):
    return BUILD / "kit" / kit_name / corner / "cells" / f"{cell}.json"


def netlist_path(kit_name, cell):
    return BUILD / "netlists" / kit_name / f"{cell}.spice"


# Libraries and what is committed beside them

COMMITTED = Path("lib")
REMODEL = BUILD / "remodel"


def library_path(kit_name, corner, chosen, root=BUILD):
    return root / "lib" / corner / f"lirem_{kit_name}__{corner}__{chosen.name}.lib"


def committed_path(kit_name, corner, chosen):
    return COMMITTED / corner / library_path(kit_name, corner, chosen).name


def grids_path(library):
    """The measured and written grids of a library's constraint tables, and the arcs it leaves out."""
    return Path(library).with_suffix(".grids.json")


def measured_path(library):
    """The measurements that a library was modelled from, so that it can be modelled again without ngspice."""
    return Path(library).with_suffix(".measured.json")


def releasing_replayed_path(library):
    """The full replay of a library's releasing-level widths, which make publish writes beside it."""
    return Path(library).with_suffix(".releasing.json")


def replayed_path(library):
    """The full replay of a committed library's constraint tables, which publish writes beside it."""
    return Path(library).with_suffix(".replay.json")


def read_json(path):
    path = Path(path)
    if not path.exists():
        raise PlanError(f"{path} is missing: run the kit stage first (make kit)")
    return json.loads(path.read_text())
