"""Cell netlists for ngspice"""

import hashlib
import re
from pathlib import Path

from . import kit

# The combined models start nfet_01v8 at this width (um); the kit's SPICE names narrower devices special_nfet_01v8.
NARROW_NFET_UM = 0.42

# CDL parameters that the conversion drops. topography, area and perim are layout notes that the model
# subcircuits do not take. Every device of both kits' CDL carries the same stress values (sa=0.265 sb=0.265
# sd=0.28), which the kit's hd SPICE never carries; kept, they moved hd dfrtp_1's pass-fail boundary from
# 171.2 to 161.5 ps against the hd SPICE, so they are dropped too.
CDL_ONLY = ("topography", "area", "perim", "sa", "sb", "sd")

SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.I)


class NetlistError(Exception):
    pass


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt_lines(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    found, inside = [], False
    for line in join_lines(text):
        head = SUBCKT.match(line)
        if head and head[1] == name:
            inside = True
        if inside:
            found.append(line)
            if re.match(r"^\.ends\b", line, re.I):
                return found
    raise NetlistError(f"{name}: no such subcircuit")


def ports(lines):
    return SUBCKT.match(lines[0])[2].split()


def extract_spice(text, name):
    """hd: the kit's SPICE already names sky130_fd_pr models, so the subcircuit is taken as it is."""
    return "\n".join(subckt_lines(text, name)) + "\n"


def convert_device(line):
    """One CDL M line as an X instance of a sky130_fd_pr model subcircuit."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short device line: {line}")
    name, nodes, model = fields[0], fields[1:5], fields[5]
    parameters = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"parameter without a value in: {line}")
        key, value = item.split("=", 1)
        parameters[key.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"device without w or l: {line}")
    try:
        width = float(parameters["w"])
        float(parameters["l"])
    except ValueError:
        raise NetlistError(f"w or l is not a number in: {line}") from None
    # The model subcircuits scale nothing but mismatch by mult, so m parallel devices are written out one by
    # one, as the kit's hd SPICE does, and a mult other than 1 stops the conversion.
    try:
        count = float(parameters.pop("m", "1"))
    except ValueError:
        raise NetlistError(f"m is not a number in: {line}") from None
    if count < 1 or count != int(count):
        raise NetlistError(f"m is not a whole number of devices in: {line}")
    if parameters.pop("mult", "1") not in ("1", "1.0"):
        raise NetlistError(f"mult other than 1 in: {line}")
    if model == "nfet_01v8" and width < NARROW_NFET_UM:
        model = "special_nfet_01v8"
    if not model.startswith("sky130_fd_pr__"):
        model = "sky130_fd_pr__" + model
    kept = " ".join(f"{key}={value}" for key, value in parameters.items() if key not in CDL_ONLY)
    names = [f"X{name}"] if count == 1 else [f"X{name}_{number}" for number in range(1, int(count) + 1)]
    return "\n".join(f"{instance} {' '.join(nodes)} {model} {kept}" for instance in names)


def convert_cdl(text, name):
    lines = subckt_lines(text, name)
    out = []
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            out.append(stripped)
        elif SUBCKT.match(stripped):
            out.append(".subckt" + stripped[len(".subckt"):])
        elif re.match(r"^\.ends\b", stripped, re.I):
            out.append(".ends")
        elif stripped[0] in "Mm":
            out.append(convert_device(stripped))
        else:
            raise NetlistError(f"{name}: element the converter does not handle: {stripped}")
    return "\n".join(out) + "\n"


def cell_netlist(kit_name, name, source_text=None):
    text = source_text if source_text is not None else kit.read_text(kit.netlist_source(kit_name))
    if kit_name == "hd":
        body = extract_spice(text, name)
        origin = "taken from the kit's SPICE"
    else:
        body = convert_cdl(text, name)
        origin = "converted from the kit's CDL by lirem/netlist.py"
    return f"* {name}, {origin}\n" + body


def devices(netlist_text):
    """{name: (model, w, l)} of the X devices of a netlist, in microns."""
    found = {}
    for line in join_lines(netlist_text):
        fields = line.split()
        if not fields or fields[0][0] not in "XxMm" or len(fields) < 6:
            continue
        parameters = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
        found[fields[0][1:]] = (fields[5], to_microns(parameters.get("w")), to_microns(parameters.get("l")))
    return found


def internal_nodes(lines):
    """The nodes of a subcircuit's devices that are not its ports, as ngspice names them (lower case)."""
    outside = {port.lower() for port in ports(lines)}
    found = set()
    for line in lines[1:]:
        fields = [field for field in line.split() if "=" not in field]
        if not fields or fields[0][0] not in "XxMm" or len(fields) < 3:
            continue
        found.update(node.lower() for node in fields[1:-1] if node.lower() not in outside)
    if not found:
        raise NetlistError(f"{ports(lines)}: the subcircuit has no internal node")
    return sorted(found)


def to_microns(value):
    if value is None:
        return None
    if value.endswith("u"):
        return float(value[:-1]) * 1e-6
    return float(value)


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def write(kit_name, name, folder, source_text=None):
    text = cell_netlist(kit_name, name, source_text)
    path = Path(folder) / kit_name / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path
