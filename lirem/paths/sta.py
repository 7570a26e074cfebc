"""The synchroniser and the reset tree in OpenSTA"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .. import kit

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "paths" / "slack.tcl"
SDC = ROOT / "paths" / "synchroniser.sdc"
TREE_SCRIPT = ROOT / "paths" / "tree.tcl"
READ_SCRIPT = ROOT / "paths" / "read.tcl"      # sourced by both
TREE_VERILOG = ROOT / "paths" / "tree.v"
TREE_SDC = ROOT / "paths" / "tree.sdc"
TREE_KITS = ("hd", "hdll")
LIBRARIES = ROOT / "lib" / "tt"
CRITERIA = ("passfail", "pushout10")
TIMEOUT_S = 300

STARTPOINT = "second"
ENDPOINT = "capture/RESET_B"
CAPTURE_CLOCK = "capture/CLK"
DATA_PINS = ("second/CLK", "second/Q", ENDPOINT)
CHECKS = {"max": "recovery", "min": "removal"}

# Data pins from the launching clock to each capture flop's reset pin
SYNCHRONISER_ROUTES = {"capture": DATA_PINS}
BRANCHES = {"capture_1": "branch_a", "capture_2": "branch_a", "capture_3": "branch_b", "capture_4": "branch_b"}
TREE_ROUTES = {capture: ("second/CLK", "second/Q", "trunk/A", "trunk/X", f"{branch}/A", f"{branch}/X", f"{capture}/RESET_B")
               for capture, branch in BRANCHES.items()}

# Warnings that a run lets pass, as (pattern, reason). OpenSTA 3.1.0 reads both kits' tt Liberty and Lirem's tt
# libraries without a single warning, so none is accepted and any warning fails the run.
ACCEPTED_WARNINGS = ()

NOTICE = re.compile(r"\b(error|warning)\b", re.I)


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    """One check at a capture flop's RESET_B in ps, as OpenSTA prints it.

    constraint_ps is the "library recovery time" or "library removal time" line, which OpenSTA prints as the step
    from the capture edge to the required time. Recovery is a late check, so that step is the Liberty table's value
    negated, while removal prints the table's value itself.
    """
    slack_ps: float
    arrival_ps: float
    required_ps: float
    constraint_ps: float


# Inputs

def libraries_of(kit_name, which):
    if kit_name not in kit.KITS:
        raise PathError(f"unknown kit {kit_name!r}: the synchroniser is built for {', '.join(kit.KITS)}")
    if which == "kit":
        return [kit.liberty_path(kit_name, "tt")]
    if which in CRITERIA:
        return [LIBRARIES / f"lirem_{kit_name}__tt__{which}.lib"]
    raise PathError(f"unknown library set {which!r}: choose kit, {', '.join(CRITERIA)}")


def verilog_of(kit_name):
    if kit_name not in kit.KITS:
        raise PathError(f"unknown kit {kit_name!r}: the synchroniser is built for {', '.join(kit.KITS)}")
    return ROOT / "paths" / f"synchroniser_{kit_name}.v"


def tree_libraries_of(which):
    """[hd library, hdll library] of the reset tree, the kits' own or Lirem's of one criterion."""
    return [libraries_of(kit_name, which)[0] for kit_name in TREE_KITS]


# Run

def command(script=SCRIPT):
    program = shutil.which("sta")
    if program is None:
        raise PathError("sta (OpenSTA) is not on PATH")
    return [program, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]


def accepted(line):
    return any(re.search(pattern, line) for pattern, _ in ACCEPTED_WARNINGS)


def execute(script, libraries, verilog, sdc, folder):
    """(lines, log) of sta running script, with every message judged and the output kept in log (folder/sta.log)."""
    libraries = [Path(path).resolve() for path in libraries]
    verilog, sdc = Path(verilog).resolve(), Path(sdc).resolve()
    if not libraries:
        raise PathError("no Liberty file given")
    inputs = [("Liberty file", path) for path in libraries] + [("Verilog", verilog), ("SDC", sdc), ("script", script),
                                                                       ("script", READ_SCRIPT)]
    for kind, path in inputs:
        if not path.is_file():
            raise PathError(f"{kind} {path} is missing")
        if "\n" in str(path):
            raise PathError(f"{kind} {path!r}: a path must not hold a line break")
    arguments = command(script)

    # Run sta in its own folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, LIREM_LIBERTY="\n".join(str(path) for path in libraries), LIREM_VERILOG=str(verilog),
                       LIREM_SDC=str(sdc))
    log = folder / "sta.log"
    try:
        done = subprocess.run(arguments, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        partial = error.stdout or ""
        log.write_text(partial if isinstance(partial, str) else partial.decode(errors="replace"))
        raise PathError(f"sta did not finish within {TIMEOUT_S} s (log {log})") from None
    log.write_text(done.stdout)

    # Judge the messages
    lines = done.stdout.splitlines()
    notices = [line for line in lines if NOTICE.search(line) and not accepted(line)]
    if done.returncode != 0:
        raise PathError(f"sta exited with {done.returncode} (log {log})" + "".join(f"\n  {line}" for line in notices))
    if notices:
        raise PathError(f"sta reported problems (log {log})" + "".join(f"\n  {line}" for line in notices))
    return [line for line in lines if not accepted(line)], log


def run(libraries, verilog, sdc, folder):
    """{"recovery": Check, "removal": Check} of the synchroniser, with sta's output in folder/sta.log."""
    lines, log = execute(SCRIPT, libraries, verilog, sdc, folder)
    try:
        return parse("\n".join(lines))
    except PathError as error:
        raise PathError(f"{log}: {error}") from None


def run_tree(libraries, verilog, sdc, folder):
    """{capture flop: {"recovery": Check, "removal": Check}} of the reset tree, with sta's output in folder/sta.log.
    libraries must hold both kits' cells, the hd flops and the hdll buffers."""
    lines, log = execute(TREE_SCRIPT, libraries, verilog, sdc, folder)
    try:
        return parse_tree("\n".join(lines))
    except PathError as error:
        raise PathError(f"{log}: {error}") from None


# Report

NUMBER = r"-?\d+\.\d+"
HEADS = {
    "startpoint": re.compile(r"Startpoint: (\S+) \((.+)\)"),
    "endpoint": re.compile(r"Endpoint: (\S+) \((\w+) check against (rising|falling)-edge clock (\S+)\)"),
    "group": re.compile(r"Path Group: (\S+)"),
    "type": re.compile(r"Path Type: (\S+)"),
    "columns": re.compile(r"\s*Delay\s+Time\s+Description"),
    "rule": re.compile(r"-+"),
}
ROW = re.compile(rf"\s*(?:({NUMBER})\s+)?({NUMBER})\s+(\S.*?)")
DESCRIPTIONS = {
    "clock": re.compile(r"clock (\S+) \((rise|fall) edge\)"),
    "network": re.compile(r"clock network delay \(ideal\)"),
    "pessimism": re.compile(r"clock reconvergence pessimism"),
    "pin": re.compile(r"([\^v]) (\S+) \((\S+)\)"),
    "arrival": re.compile(r"data arrival time"),
    "required": re.compile(r"data required time"),
    "library": re.compile(r"library (\w+) time"),
    "slack": re.compile(r"slack \((MET|VIOLATED)\)"),
}

# Every report, as the kinds of its lines with the count of their numbers, blank lines left out
LAYOUT = re.compile(r"startpoint endpoint group type columns rule clock2 network2( pin2)+ arrival1"
                    r" clock2 network2 pessimism2 pin1 library2 required1 rule required1 arrival1 rule slack1")


def read_line(line):
    """(kind, fields, numbers) of one report line; a line of no known form fails."""
    for kind, pattern in HEADS.items():
        found = pattern.fullmatch(line)
        if found:
            return kind, found.groups(), []
    found = ROW.fullmatch(line)
    if found:
        numbers = [Decimal(value) for value in found.group(1, 2) if value is not None]
        for kind, pattern in DESCRIPTIONS.items():
            described = pattern.fullmatch(found[3])
            if described:
                return f"{kind}{len(numbers)}", described.groups(), numbers
    raise PathError(f"line not understood: {line!r}")


def split_reports(text, endpoints=(ENDPOINT,)):
    reports, current = [], None
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("Startpoint:"):
            current = []
            reports.append(current)
        if not line:
            continue
        if line == "No paths found.":
            raise PathError(f"sta found no path to {' or '.join(endpoints)}")
        if current is None:
            raise PathError(f"line not understood: {line!r}")
        current.append(line)
    return reports


def ps(value):
    return float(value * 1000)


def read_report(lines):
    """(check name, Check) of one synchroniser report."""
    _, name, check = read_path(lines, SYNCHRONISER_ROUTES)
    return name, check


def read_path(lines, routes):
    """(capture flop, check name, Check) of one report, whose data path must be that of routes[capture flop]."""
    rows = [read_line(line) for line in lines]
    kinds = " ".join(kind for kind, _, _ in rows)
    if not LAYOUT.fullmatch(kinds):
        raise PathError(f"the report's lines are not in the order of a recovery or removal report: {kinds}")
    found = {}
    for kind, fields, numbers in rows:
        found.setdefault(kind, []).append((fields, numbers))

    # Check the path and the check type
    path_type = found["type"][0][0][0]
    if path_type not in CHECKS:
        raise PathError(f"path type {path_type!r} is neither max nor min")
    name = CHECKS[path_type]
    endpoint, check_type = found["endpoint"][0][0][:2]
    startpoint = found["startpoint"][0][0][0]
    if found["group"][0][0][0] != "asynchronous":
        raise PathError(f"{name}: path group {found['group'][0][0][0]!r}, not asynchronous")
    if check_type != name or found["library2"][0][0][0] != name:
        raise PathError(f"the {path_type} report holds a {check_type} check, not {name}")
    if endpoint not in routes or startpoint != STARTPOINT:
        targets = " or ".join(route[-1] for route in routes.values())
        raise PathError(f"{name}: path from {startpoint} to {endpoint}, not from {STARTPOINT} to {targets}")
    route = routes[endpoint]
    pins = tuple(fields[1] for fields, _ in found["pin2"])
    if pins != route:
        raise PathError(f"{name}: data path through {', '.join(pins)}, not {', '.join(route)}")
    if found["pin1"][0][0][1] != f"{endpoint}/CLK":
        raise PathError(f"{name}: checked against {found['pin1'][0][0][1]}, not {endpoint}/CLK")

    # Check the figures against each other
    arrival, summary_arrival = (numbers[0] for _, numbers in found["arrival1"])
    required, summary_required = (numbers[0] for _, numbers in found["required1"])
    constraint = found["library2"][0][1][0]
    slack = found["slack1"][0][1][0]
    if summary_arrival != -arrival or summary_required != required:
        raise PathError(f"{name}: the summary's arrival and required times differ from the path's")
    if arrival != found["pin2"][-1][1][1]:
        raise PathError(f"{name}: data arrival time {arrival} is not the time at {route[-1]}")
    expected = required - arrival if name == "recovery" else arrival - required
    unit = Decimal(1).scaleb(slack.as_tuple().exponent)
    if abs(expected - slack) > unit:
        raise PathError(f"{name}: slack {slack} is not {expected} to the printed digits")
    return endpoint, name, Check(ps(slack), ps(arrival), ps(required), ps(constraint))


def parse_routes(text, routes):
    """{capture flop: {"recovery": Check, "removal": Check}} of sta's output for every flop of routes; an unknown line,
    a missing or second check fails."""
    checks = {capture: {} for capture in routes}
    for lines in split_reports(text, [route[-1] for route in routes.values()]):
        capture, name, check = read_path(lines, routes)
        if name in checks[capture]:
            raise PathError(f"a second {name} check at {routes[capture][-1]}")
        checks[capture][name] = check
    missing = []
    for capture, found in checks.items():
        names = [name for name in CHECKS.values() if name not in found]
        if names:
            missing.append(f"no {' or '.join(names)} check at {routes[capture][-1]}")
    if missing:
        raise PathError(f"{', '.join(missing)} in the report")
    return checks


def parse(text):
    """{"recovery": Check, "removal": Check} of the synchroniser's report."""
    return parse_routes(text, SYNCHRONISER_ROUTES)["capture"]


def parse_tree(text):
    """{capture flop: {"recovery": Check, "removal": Check}} of the reset tree's report."""
    return parse_routes(text, TREE_ROUTES)
