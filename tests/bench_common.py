"""Shared parts of the second testbenches"""

import re
import string
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from lirem import kit, netlist

CORNER = "tt"
STARTS = ("dc", "conditioned")

# One cell of every kind, in each kit that has it
KINDS = ("dfrtp_1", "dfstp_2", "dfrtn_1", "dlrtp_1", "sdfrtp_1")
CELLS = {"hd": KINDS, "hdll": ("dfrtp_1", "dfstp_2", "dlrtp_1", "sdfrtp_1")}
WRITTEN = [(kit_name, short) for kit_name, shorts in CELLS.items() for short in shorts]

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$")
TROUBLE = re.compile(r"error|failed|abort|too small|singular|warning", re.I)
# One device of sdfrtp_1 gets an Eta0 a rounding error below zero, which BSIM4 warns about; that warning alone passes
BENIGN = re.compile(r"^Warning: Eta0 = -\d\.\d+e-1[5-9] is negative\.$")


class BenchError(Exception):
    pass


def cell_name(kit_name, short):
    return f"{kit.LIBRARY[kit_name]}__{short}"


def committed(kit_name, criterion):
    path = Path("lib") / CORNER / f"lirem_{kit_name}__{CORNER}__{criterion}.lib"
    if not path.exists():
        raise BenchError(f"{path} is missing")
    return path


# Starts stated by the library

PHASE = r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
LIBRARY_GROUP = re.compile(r"^\s*library\s*\(", re.M)
COMMENT = re.compile(r"/\*(.*?)\*/", re.S)


@dataclass(frozen=True)
class Phases:
    active_ns: float
    rest_ns: float


@dataclass(frozen=True)
class StartsComment:
    subject: str             # the tables after "starts: every", e.g. "constraint"
    sentence: str            # pattern of the rest, the two phases in ns as its groups
    owner: str               # the tables as the messages name them
    unknown: str             # what a library without the comment leaves open


def read_phases(text, where, starts):
    """The conditioning cycle that the header comment of a written library states for one kind of table."""
    group = LIBRARY_GROUP.search(text)
    if not group:
        raise BenchError(f"{where}: no library group")

    # refuse a comment that is never closed, because it would go unread
    header = text[:group.start()]
    if "/*" in COMMENT.sub("", header):
        raise BenchError(f"{where}: a comment ahead of the library group is not closed")

    # gather every comment ahead of the group, so that a second statement is seen wherever it stands
    opening = re.compile(rf"starts:\s*every {starts.subject}\b\s*")
    found = []
    for body in COMMENT.findall(header):
        comment = " ".join(body.split())
        match = opening.match(comment)
        if match:
            found.append(comment[match.end():])
    if not found:
        raise BenchError(f"{where}: the header states no starts of {starts.owner}, so {starts.unknown}")
    if len(found) > 1:
        raise BenchError(f"{where}: the header states the starts of {starts.owner} {len(found)} times")

    stated = f"every {starts.subject} {found[0]}"
    match = re.fullmatch(starts.sentence, found[0])
    if not match:
        raise BenchError(f"{where}: the starts comment of {starts.owner} states no conditioned start with its phases: "
                         f"'{stated}'")
    phases = Phases(float(match[1]), float(match[2]))
    if not (phases.active_ns > 0 and phases.rest_ns > 0):
        raise BenchError(f"{where}: the phases of the conditioning cycle must be longer than zero: '{stated}'")
    return phases


# Cell roles from the kit's ff or latch group

SCAN_FUNCTION = "(D&!SCE)|(SCD&SCE)"


@dataclass(frozen=True)
class Role:
    clock: str
    busy: int                # the flop's clock level after its capture edge, the latch's open level
    pin: str                 # asynchronous pin, asserted low
    forced: int              # Q while the pin is asserted
    latch: bool
    data: tuple              # D, or D, SCD and SCE


def read_role(cell, kind=Role):
    """Clock, asynchronous pin and data inputs of a cell, as a kind of Role."""
    storage = cell["storage"]
    attributes = storage["attributes"]
    name = cell["name"]
    latch = storage["kind"] == "latch"
    clocking = attributes.get("enable" if latch else "clocked_on", "")
    found = re.fullmatch(r"(!?)(\w+)", clocking.strip())
    if not found:
        raise BenchError(f"{name}: clock {clocking!r} is not a single pin")
    clock, busy = found[2], 0 if found[1] else 1
    actions = [action for action in ("clear", "preset") if action in attributes]
    if len(actions) != 1:
        raise BenchError(f"{name}: expected exactly one of clear and preset")
    found = re.fullmatch(r"!(\w+)", attributes[actions[0]].strip())
    if not found:
        raise BenchError(f"{name}: {actions[0]} {attributes[actions[0]]!r} is not an active-low pin")
    pin, forced = found[1], 0 if actions[0] == "clear" else 1

    # read the data inputs and the function that picks among them
    inputs = sorted(entry for entry, values in cell["pins"].items()
                    if values.get("direction") == "input" and entry not in (clock, pin))
    function = "".join(attributes.get("data_in" if latch else "next_state", "").split())
    if not ((inputs == ["D"] and function == "D") or (inputs == ["D", "SCD", "SCE"] and function == SCAN_FUNCTION)):
        raise BenchError(f"{name}: inputs {inputs} with function {function!r} have no levels here")
    outputs = [entry for entry, values in cell["pins"].items() if values.get("direction") == "output"]
    if outputs != ["Q"] or cell["pins"]["Q"].get("function") != storage["names"][0]:
        raise BenchError(f"{name}: Q alone must give the stored value {storage['names'][0]}")
    return kind(clock, busy, pin, forced, latch, tuple(inputs))


# Kit inputs

@dataclass
class KitCell:
    kit_name: str
    short: str
    header: dict
    cell: dict
    netlist: Path
    ports: list
    role: Role

    @property
    def vdd(self):
        return self.header["operating_conditions"]["voltage"]

    def ramp(self, transition_ns, edge):
        """Rail-to-rail length in seconds of a ramp ("rise" or "fall") with this transition."""
        header = self.header
        span = header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]
        return transition_ns * 1e-9 * header["slew_derate_from_library"] * 100.0 / span

    def threshold(self, edge):
        return self.header[f"input_threshold_pct_{edge}"] / 100

    def crossing(self, edge):
        """Fraction of a ramp that passes before it crosses its input threshold."""
        return self.threshold(edge) if edge == "rise" else 1 - self.threshold(edge)

    def delay_tables(self):
        tables = [table for arc in self.cell["arcs"] if arc["pin"] == "Q"
                  for name, table in arc["tables"].items() if name in ("cell_rise", "cell_fall")]
        if not tables:
            raise BenchError(f"{self.cell['name']}: no delay table of Q in the kit")
        return tables

    def load(self):
        """Lowest load index of Q's delay tables, in farads."""
        return min(min(table["index_2"]) for table in self.delay_tables()) * self.header["capacitive_load_unit_si"]

    def slowest_release(self):
        """The largest transition (ns) of the asynchronous pin in the kit's recovery tables, which a flop's pushout
        reference takes, because after it the flop has settled when the clock comes."""
        found = [value for arc in self.cell["arcs"] if arc["pin"] == self.role.pin and arc["related_pin"] == self.role.clock
                 and arc["timing_type"].startswith("recovery") for value in arc["tables"]["rise_constraint"]["index_2"]]
        if not found:
            raise BenchError(f"{self.cell['name']}: the kit has no recovery table of {self.role.pin}")
        return max(found) * self.header["time_unit_si"] / 1e-9


@lru_cache(maxsize=None)
def kit_text(kit_name):
    return kit.read_text(kit.liberty_path(kit_name, CORNER))


@lru_cache(maxsize=None)
def kit_header(kit_name):
    return kit.read_header(kit.liberty_path(kit_name, CORNER))


def load_kit(kit_name, short, folder, kind, role):
    """One cell of a kit as an instance of kind, its role read as an instance of role. The hdll netlist is converted
    and written into folder."""
    name = cell_name(kit_name, short)
    cell = kit.read_cell(kit_text(kit_name), name)
    if kit_name == "hd":
        source = kit.netlist_source("hd")
        text = kit.read_text(source)
    else:
        text = netlist.cell_netlist("hdll", name)
        source = Path(folder) / f"{name}.spice"
        source.parent.mkdir(parents=True, exist_ok=True)
        source.write_text(text)
    ports = netlist.ports(netlist.subckt_lines(text, name))
    return kind(kit_name, short, kit_header(kit_name), cell, Path(source).resolve(), ports, read_role(cell, role))


# Decks

def pwl(points):
    """Text of a PWL source's points (s, V)."""
    points = list(points)
    times = [moment for moment, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"PWL times do not increase: {times}")
    return " ".join(f"{moment:.12e} {value:.9g}" for moment, value in points)


def port_nodes(kit_cell, nodes):
    """The nodes of one instance in the order of the subcircuit's ports; nodes maps its signal pins."""
    nodes = {**SUPPLIES, **nodes}
    missing = [port for port in kit_cell.ports if port not in nodes]
    if missing:
        raise BenchError(f"{kit_cell.cell['name']}: no node for ports {', '.join(missing)}")
    return " ".join(nodes[port] for port in kit_cell.ports)


# The device models that the benches include: the parameters of the tt section of the kit's combined library and
# its FET models, listed here apart from lirem/kit.py. The whole library took 8 s of every deck to load, and the
# cells use no other device; tests/test_kit.py holds a transient with the FET part to one with the whole library.
MODEL_PARAMETERS = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")
MODEL_FILES = ("sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice",
               "sky130A/libs.tech/combined/continuous/parameters_res_nom.spice",
               "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice",
               "sky130A/libs.tech/combined/continuous/models_global.spice",
               "sky130A/libs.tech/combined/continuous/models_fet.spice",
               "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice",
               "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice",
               "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice",
               "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice")


def model_lines(section):
    if section != "tt":
        raise BenchError(f"the benches list the models of the tt section only, not {section}")
    missing = [name for name in MODEL_FILES if not (kit.PDK_ROOT / name).exists()]
    if missing:
        raise BenchError(f"model files are missing: {', '.join(missing)}")
    return "\n".join([f".param {parameter}" for parameter in MODEL_PARAMETERS]
                     + [f'.include "{kit.PDK_ROOT / name}"' for name in MODEL_FILES])


def deck_text(bench, kit_cell, title, instances, window, reltol, **values):
    """A deck of several instances from its template, with the kit's models, netlist, temperature and supply. The
    transient stops 2 ps after the window (s) that the instances are judged in."""
    header = kit_cell.header
    values.update({
        "title": title, "models": model_lines(header["model_section"]), "netlist": str(kit_cell.netlist),
        "temperature": f"{header['operating_conditions']['temperature']:g}", "reltol": f"{reltol:g}",
        "vdd": f"{kit_cell.vdd:g}", "instances": "\n".join(instances), "window": f"{window:.12e}",
        "stop": f"{window + 2e-12:.12e}",
    })
    text = string.Template(Path(bench).read_text()).substitute(values)
    if not text.startswith("* "):
        raise BenchError(f"{bench}: a deck starts with its title line")
    return text


# Runs

def troubles(output):
    """Lines of ngspice's output that stop a deck; the echoed title is skipped, because it may hold any word."""
    return [line.strip() for line in output.splitlines()
            if TROUBLE.search(line) and not line.startswith("Circuit: ") and not BENIGN.match(line.strip())]


def simulate(text, folder, optional=(), needed=(), result=RESULT):
    """{name: value} of every .meas result of one deck, run by ngspice -b in a folder of its own. A measure named in
    optional may be absent where ngspice could not take it (a crossing that never comes), and every name in needed
    must be there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    trouble = [line for line in troubles(done.stdout + "\n" + done.stderr)
               if not any(f" {name} " in f" {line} " or f"measure  {name}  " in line for name in optional)]
    if done.returncode != 0 or trouble:
        raise BenchError(f"{folder}: ngspice exit {done.returncode}: {'; '.join(trouble[:5]) or done.stderr.strip()[-500:]}")
    measured = {}
    for line in done.stdout.splitlines():
        found = result.match(line.strip())
        if found:
            measured[found[1].lower()] = float(found[2])
    missing = [name for name in needed if name not in measured]
    if missing:
        raise BenchError(f"{folder}: ngspice gave no {', '.join(missing[:8])}")
    return measured


def split(measured, count, folder, measures):
    """The .meas results of instances 1 to count, each as {measure: value}."""
    found, missing = [], []
    for number in range(1, count + 1):
        values = {name: measured.get(f"{name}_{number}") for name in measures}
        missing += [f"{name}_{number}" for name, value in values.items() if value is None]
        found.append(values)
    if missing:
        raise BenchError(f"{folder}: ngspice gave no value for {', '.join(missing[:8])}")
    return found


def bracketed(safe, unsafe):
    """True where every run passes on the safe side of the tested value and at least one fails on the unsafe side;
    each side maps a run to its verdict."""
    if not safe or not unsafe:
        raise BenchError("a side of the tested value has no run")
    if set(safe) != set(unsafe):
        raise BenchError(f"the two sides ran different states: {sorted(safe)} and {sorted(unsafe)}")
    return all(safe.values()) and not all(unsafe.values())
