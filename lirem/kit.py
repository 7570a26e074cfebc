"""Kit inputs: Liberty headers, cell groups and twins"""

import gzip
import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty


class KitError(Exception):
    pass


PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

KITS = ("hd", "hdll")
LIBRARY = {"hd": "sky130_fd_sc_hd", "hdll": "sky130_fd_sc_hdll"}

# Corner names of the CLI and the Liberty file each one reads; both kits ship these three.
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_n40C_1v44", "ff": "ff_100C_1v95"}

# The cells of the specification, by name after the library prefix
CELLS = ("dfrtp_1", "dfrtp_4", "dfstp_2", "dfrtn_1", "dlrtp_1", "sdfrtp_1")

HEADER_ATTRIBUTES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
)

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}
VOLT_UNITS = {"1mV": 1e-3, "10mV": 1e-2, "100mV": 1e-1, "1V": 1.0}


def known(kit, corner=None):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}: Lirem serves {', '.join(KITS)}")
    if corner is not None and corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}: Lirem serves {', '.join(CORNERS)}")


def liberty_path(kit, corner):
    known(kit, corner)
    name = f"{LIBRARY[kit]}__{CORNERS[corner]}"
    if kit == "hd":
        return PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"{name}.lib"
    return PDK_ROOT / "sky130_fd_sc_hdll/nldm" / f"{name}.lib.gz"


def netlist_source(kit):
    known(kit)
    if kit == "hd":
        return PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return PDK_ROOT / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"


def lef_path(kit):
    known(kit)
    if kit == "hd":
        return PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    return PDK_ROOT / "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"


MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"


def read_text(path):
    path = Path(path)
    if not path.exists():
        raise KitError(f"{path}: no such file")
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as stream:
            return stream.read()
    return path.read_text()


# Text slicing

CELL_START = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)


def split_header(text):
    found = CELL_START.search(text)
    if not found:
        raise KitError("no cell group found")
    return text[:found.start()]


def group_text(text, start):
    """The text of the group whose opening brace is the first one at or after start."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise KitError("unbalanced braces in a cell group")


def cell_names(text):
    return [found[1] for found in CELL_START.finditer(text)]


def cell_text(text, name):
    for found in CELL_START.finditer(text):
        if found[1] == name:
            return group_text(text, found.start())
    raise KitError(f"cell {name} not found")


def parse(text, where):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"{where}: Liberty does not parse: {error}") from None


# Header

def unquote(value):
    return str(value).strip().strip('"')


def number(value, name, where):
    try:
        return float(unquote(value))
    except (TypeError, ValueError):
        raise KitError(f"{where}: {name} = {value!r} is not a number") from None


def read_header(path):
    """Every attribute that defines a measurement, as a dict ready for header.json."""
    text = read_text(path)
    where = Path(path).name
    library = parse(split_header(text) + "\n}\n", where)
    attributes = {attribute.name: attribute.value for attribute in library.attributes}

    def need(name):
        if name not in attributes:
            raise KitError(f"{where}: header attribute {name} is missing")
        return attributes[name]

    header = {"library": unquote(library.args[0]) if library.args else "", "source": str(path)}
    for name in HEADER_ATTRIBUTES:
        header[name] = number(need(name), name, where)
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        for edge in ("rise", "fall"):
            if not 0 < header[f"{name}_{edge}"] < 100:
                raise KitError(f"{where}: {name}_{edge} = {header[f'{name}_{edge}']} is outside 0 to 100")
    for edge in ("rise", "fall"):
        if header[f"slew_upper_threshold_pct_{edge}"] <= header[f"slew_lower_threshold_pct_{edge}"]:
            raise KitError(f"{where}: slew thresholds of the {edge} edge are not in order")
    if header["slew_derate_from_library"] <= 0:
        raise KitError(f"{where}: slew_derate_from_library must be positive")

    # Units
    units = {"time_unit": TIME_UNITS, "voltage_unit": VOLT_UNITS}
    for name, table in units.items():
        value = unquote(need(name))
        if value not in table:
            raise KitError(f"{where}: {name} = {value!r} is not a unit Lirem reads")
        header[name] = value
        header[name + "_si"] = table[value]
    load = need("capacitive_load_unit")
    try:
        scale, unit = float(load[0]), unquote(load[1]).lower()
        header["capacitive_load_unit"] = [scale, unquote(load[1])]
        header["capacitive_load_unit_si"] = scale * CAP_UNITS[unit]
    except (TypeError, ValueError, IndexError, KeyError):
        raise KitError(f"{where}: capacitive_load_unit = {load!r} does not parse") from None
    if scale <= 0:
        raise KitError(f"{where}: capacitive_load_unit scale {scale:g} must be positive")

    # Operating conditions
    default = unquote(need("default_operating_conditions"))
    groups = library.get_groups("operating_conditions", default)
    if len(groups) != 1:
        raise KitError(f"{where}: operating_conditions {default} is missing")
    conditions = {attribute.name: attribute.value for attribute in groups[0].attributes}
    header["operating_conditions"] = {"name": default}
    for name in ("voltage", "temperature", "process"):
        if name not in conditions:
            raise KitError(f"{where}: operating_conditions {default} has no {name}")
        header["operating_conditions"][name] = number(conditions[name], name, where)
    section = default[:2]
    if section not in ("tt", "ss", "ff"):
        raise KitError(f"{where}: operating condition {default} names no model section")
    header["model_section"] = section

    # Templates
    header["templates"] = {}
    for group in library.get_groups("lu_table_template"):
        found = {attribute.name: unquote(attribute.value) for attribute in group.attributes if attribute.name.startswith("variable_")}
        header["templates"][unquote(group.args[0])] = found
    if not header["templates"]:
        raise KitError(f"{where}: header attribute lu_table_template is missing")
    return header


@dataclass
class Header:
    values: dict

    def __getitem__(self, name):
        return self.values[name]

    @property
    def vdd(self):
        return self.values["operating_conditions"]["voltage"]

    @property
    def temperature(self):
        return self.values["operating_conditions"]["temperature"]

    @property
    def time_unit(self):
        return self.values["time_unit_si"]

    @property
    def load_unit(self):
        return self.values["capacitive_load_unit_si"]

    def ramp(self, transition, edge="rise"):
        """Rail-to-rail length in seconds of a straight ramp whose table transition is given in library units."""
        lower = self.values[f"slew_lower_threshold_pct_{edge}"]
        upper = self.values[f"slew_upper_threshold_pct_{edge}"]
        return transition * self.time_unit * self.values["slew_derate_from_library"] * 100.0 / (upper - lower)

    def threshold(self, kind, edge):
        return self.values[f"{kind}_threshold_pct_{edge}"] / 100.0


def load_header(path):
    return Header(json.loads(Path(path).read_text()))


# Cells

@dataclass
class Table:
    template: str
    index_1: list
    index_2: list = field(default_factory=list)
    values: list = field(default_factory=list)


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    tables: dict


def floats(text):
    return [float(item) for item in unquote(text).replace("\\", " ").split(",") if item.strip()]


def read_table(group):
    attributes = {attribute.name: attribute.value for attribute in group.attributes}
    index_1 = floats(attributes["index_1"][0]) if "index_1" in attributes else []
    index_2 = floats(attributes["index_2"][0]) if "index_2" in attributes else []
    rows = [floats(row) for row in attributes.get("values", [])]
    return Table(unquote(group.args[0]) if group.args else "", index_1, index_2, rows)


TABLE_GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")


def read_cell(text, name):
    """Function, storage, pins and timing arcs of one cell of a kit Liberty."""
    where = name
    library = parse("library (slice) {\n" + cell_text(text, name) + "\n}\n", where)
    group = library.get_group("cell", name)
    cell = {"name": name, "pins": {}, "arcs": [], "storage": None}
    for kind in ("ff", "latch"):
        for found in group.get_groups(kind):
            cell["storage"] = {"kind": kind, "names": [unquote(arg) for arg in found.args],
                               "attributes": {attribute.name: unquote(attribute.value) for attribute in found.attributes}}
    if cell["storage"] is None:
        raise KitError(f"{where}: no ff or latch group")
    for pin in group.get_groups("pin"):
        pin_name = unquote(pin.args[0])
        attributes = {attribute.name: unquote(attribute.value) for attribute in pin.attributes}
        cell["pins"][pin_name] = {key: attributes[key] for key in ("direction", "function", "clock", "max_capacitance") if key in attributes}
        for timing in pin.get_groups("timing"):
            attributes = {attribute.name: unquote(attribute.value) for attribute in timing.attributes}
            tables = {}
            for table_name in TABLE_GROUPS:
                for table in timing.get_groups(table_name):
                    tables[table_name] = read_table(table).__dict__
            cell["arcs"].append(Arc(pin_name, attributes.get("related_pin", ""), attributes.get("timing_type", "combinational"),
                                    attributes.get("timing_sense", ""), attributes.get("when", ""), tables).__dict__)
    return cell


def find_arc(cell, pin, related, timing_type):
    found = [arc for arc in cell["arcs"] if arc["pin"] == pin and arc["related_pin"] == related and arc["timing_type"] == timing_type]
    if not found:
        raise KitError(f"{cell['name']}: no {timing_type} arc of {pin} against {related} in the kit")
    return found


# Twins

def twins(hd_cells, hdll_cells, wanted=CELLS):
    """(pairs, unpaired): pairs as {short: (hd name, hdll name)}, unpaired as {short: kit that has it}."""
    pairs, unpaired = {}, {}
    for short in wanted:
        names = {kit: f"{LIBRARY[kit]}__{short}" for kit in KITS}
        have = {kit: names[kit] in cells for kit, cells in (("hd", hd_cells), ("hdll", hdll_cells))}
        if all(have.values()):
            pairs[short] = (names["hd"], names["hdll"])
        elif any(have.values()):
            unpaired[short] = [kit for kit, present in have.items() if present][0]
        else:
            raise KitError(f"{short} is in neither kit")
    return pairs, unpaired


# Area from the LEF

def lef_area(kit, name):
    text = read_text(lef_path(kit))
    found = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not found:
        raise KitError(f"{name}: not in {lef_path(kit).name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", found[1], re.M)
    if not size:
        raise KitError(f"{name}: no SIZE in the LEF")
    return round(float(size[1]) * float(size[2]), 6)
