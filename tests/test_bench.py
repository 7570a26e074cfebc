"""Second testbench for the written recovery and removal"""

import os
import re
import shutil
import string
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from lirem import kit, netlist
from lirem.liberty.table import bilinear

BENCH = Path("tests/cases/constraint_bench.sp")
FAULT = Path("tests/faults/exchanged_recovery_removal.patch")
CORNER = "tt"
SHORT = "dfrtp_1"

# Unseen points as (CLK transition, RESET_B transition) in ns
POINTS = {"hd": (0.03, 0.2), "hdll": (0.3, 0.07)}

MARGIN_PS = 2.0
LEAD_NS = 0.3
TAIL_NS = 1.5
REFERENCE_SKEW_NS = -5.0
FRACTIONS = {"passfail": None, "pushout10": 0.10}
END_BAND = 0.1
HALF = 0.5
SKEW_TOLERANCE_PS = 0.05
WORKERS = 2

MEASURES = ("tclk", "trelease", "tq", "qend", "qpeak", "qlow")
SPICEINIT = "set ngbehavior=hsa\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$")
TROUBLE = re.compile(r"error|failed|abort|too small|singular", re.I)

NODES = {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "Q": "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class BenchError(Exception):
    pass


def cell_name(kit_name):
    return f"{kit.LIBRARY[kit_name]}__{SHORT}"


# Verdicts

def judge(arc, measured, vdd, fraction=None, reference=None):
    """True where a run meets the criterion; measured holds the .meas results in volts and seconds."""
    missing = [name for name in MEASURES if measured.get(name) is None]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    end = measured["qend"] / vdd
    peak = measured["qpeak"] / vdd
    low = measured["qlow"] / vdd
    if arc == "recovery":
        passes = end >= 1 - END_BAND and low >= HALF
        if fraction is not None:
            if reference is None:
                raise BenchError("a pushout verdict needs the reference clock-to-Q")
            passes = passes and measured["tq"] - measured["tclk"] <= (1 + fraction) * reference
        return passes
    if arc == "removal":
        passes = end <= END_BAND and peak < HALF
        if fraction is not None:
            passes = passes and peak <= fraction
        return passes
    raise BenchError(f"unknown arc {arc}")


# Kit inputs

@dataclass
class KitCell:
    name: str
    header: dict
    cell: dict
    netlist: Path
    ports: list

    @property
    def vdd(self):
        return self.header["operating_conditions"]["voltage"]

    def seconds(self, value):
        return value * self.header["time_unit_si"]

    def ramp(self, transition):
        """Rail-to-rail length in seconds of a rising ramp with this table transition (library units)."""
        header = self.header
        span = header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]
        return self.seconds(transition) * header["slew_derate_from_library"] * 100.0 / span

    def load(self):
        """Lowest load index of Q's delay tables, in farads."""
        loads = [table["index_2"] for arc in self.cell["arcs"] if arc["pin"] == "Q"
                 for name, table in arc["tables"].items() if name in ("cell_rise", "cell_fall")]
        if not loads:
            raise BenchError(f"{self.cell['name']}: no delay table of Q in the kit")
        return min(min(index) for index in loads) * self.header["capacitive_load_unit_si"]

    def grid(self):
        """Index values of the kit's recovery and removal tables."""
        first, second = set(), set()
        for arc in self.cell["arcs"]:
            if arc["pin"] == "RESET_B" and arc["timing_type"] in ("recovery_rising", "removal_rising"):
                first.update(arc["tables"]["rise_constraint"]["index_1"])
                second.update(arc["tables"]["rise_constraint"]["index_2"])
        if not first or not second:
            raise BenchError(f"{self.cell['name']}: the kit has no recovery or removal table")
        return sorted(first), sorted(second)


def load_kit(kit_name, folder):
    path = kit.liberty_path(kit_name, CORNER)
    header = kit.read_header(path)
    cell = kit.read_cell(kit.read_text(path), cell_name(kit_name))
    if kit_name == "hd":
        source = kit.netlist_source("hd")
        text = kit.read_text(source)
    else:
        text = netlist.cell_netlist("hdll", cell_name(kit_name))
        source = Path(folder) / f"{cell_name(kit_name)}.spice"
        source.parent.mkdir(parents=True, exist_ok=True)
        source.write_text(text)
    ports = netlist.ports(netlist.subckt_lines(text, cell_name(kit_name)))
    return KitCell(kit_name, header, cell, Path(source).resolve(), ports)


# Written library

def library_tables(path, kit_name):
    """{arc: rise_constraint table of RESET_B against CLK, or None where the library leaves the arc out}."""
    cell = kit.read_cell(Path(path).read_text(), cell_name(kit_name))
    found = {}
    for arc in ("recovery", "removal"):
        tables = [entry["tables"]["rise_constraint"] for entry in cell["arcs"]
                  if entry["pin"] == "RESET_B" and entry["related_pin"] == "CLK"
                  and entry["timing_type"] == f"{arc}_rising" and "rise_constraint" in entry["tables"]]
        if len(tables) > 1:
            raise BenchError(f"{path}: {len(tables)} {arc}_rising tables")
        found[arc] = tables[0] if tables else None
    return found


def clear_of(value, index):
    return all(abs(line - value) > 1e-6 * max(abs(line), abs(value)) for line in index)


def read_point(path, kit_cell, point):
    """{arc: value in ps at point (ns), or None}; the point must lie on no index value of the written table
    and of the kit's grid."""
    unit = kit.read_header(path)["time_unit_si"]
    x, y = (value * 1e-9 / unit for value in point)
    kit_first, kit_second = ([kit_cell.seconds(value) / unit for value in axis] for axis in kit_cell.grid())
    values = {}
    for arc, table in library_tables(path, kit_cell.name).items():
        if table is None:
            values[arc] = None
            continue
        if not (clear_of(x, table["index_1"] + kit_first) and clear_of(y, table["index_2"] + kit_second)):
            raise BenchError(f"{path}: ({point[0]:g}, {point[1]:g}) ns lies on an index value of the {arc} table or of the kit")
        values[arc] = bilinear(table["index_1"], table["index_2"], table["values"], x, y) * unit / 1e-12
    return values


# Decks

def deck(kit_cell, title, clock_transition, release_transition, skew):
    """One transient with the release skew seconds after the clock, each at its input threshold; transitions in ns."""
    header = kit_cell.header
    vdd = kit_cell.vdd
    clock_threshold = header["input_threshold_pct_rise"] / 100
    release_threshold = header["input_threshold_pct_rise"] / 100
    clock_ramp = kit_cell.ramp(clock_transition * 1e-9 / header["time_unit_si"])
    release_ramp = kit_cell.ramp(release_transition * 1e-9 / header["time_unit_si"])

    # place the earlier ramp LEAD_NS after zero
    clock_cross = LEAD_NS * 1e-9 + max(clock_ramp * clock_threshold, release_ramp * release_threshold - skew)
    clock_start = clock_cross - clock_ramp * clock_threshold
    release_start = clock_cross + skew - release_ramp * release_threshold
    window = max(clock_start + clock_ramp, release_start + release_ramp) + TAIL_NS * 1e-9

    ports = []
    for port in kit_cell.ports:
        if port not in NODES:
            raise BenchError(f"{kit_cell.cell['name']}: no node for port {port}")
        ports.append(NODES[port])

    values = {
        "title": title, "PDK_ROOT": str(kit.PDK_ROOT), "section": header["model_section"],
        "netlist": str(kit_cell.netlist), "temperature": f"{header['operating_conditions']['temperature']:g}",
        "vdd": f"{vdd:g}", "load": f"{kit_cell.load():.6g}",
        "clock_start": f"{clock_start:.9e}", "clock_end": f"{clock_start + clock_ramp:.9e}",
        "release_start": f"{release_start:.9e}", "release_end": f"{release_start + release_ramp:.9e}",
        "ports": " ".join(ports), "cell": kit_cell.cell["name"],
        "half": f"{HALF * vdd:g}", "blind": f"{2 * vdd:g}",
        "window": f"{window:.9e}", "marker": f"{window + 1e-12:.9e}", "stop": f"{window + 2e-12:.9e}",
        "clock_threshold": f"{clock_threshold * vdd:g}", "release_threshold": f"{release_threshold * vdd:g}",
    }
    text = string.Template(BENCH.read_text()).substitute(values)
    if not text.startswith("* "):
        raise BenchError(f"{BENCH}: a deck starts with its title line")
    return text


def simulate(text, folder):
    """.meas results of one deck, run by ngspice -b in a folder of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    # skip the echoed title, which may hold any word
    trouble = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines()
               if TROUBLE.search(line) and not line.startswith("Circuit: ")]
    if done.returncode != 0 or trouble:
        raise BenchError(f"{folder}: ngspice exit {done.returncode}: {'; '.join(trouble[:5]) or done.stderr.strip()[-500:]}")
    measured = {}
    for line in done.stdout.splitlines():
        found = RESULT.match(line.strip())
        if found and found[1] in MEASURES:
            measured[found[1]] = float(found[2])
    missing = [name for name in MEASURES if name not in measured]
    if missing:
        raise BenchError(f"{folder}: ngspice gave no value for {', '.join(missing)}")
    return measured


@dataclass
class Run:
    arc: str             # recovery, removal or reference
    side: str            # early or late against the stated value, or ahead for the reference
    skew_ps: float
    release_ns: float


def run_all(kit_cell, label, clock_ns, runs, folder):
    """.meas results of every run in the order given, at most WORKERS ngspice sessions at a time."""
    def one(number):
        run = runs[number]
        title = (f"{label} {run.arc} {run.side}: {kit_cell.cell['name']}, CLK {clock_ns:g} ns, RESET_B "
                 f"{run.release_ns:g} ns, release {run.skew_ps:+.3f} ps after the clock")
        text = deck(kit_cell, title, clock_ns, run.release_ns, run.skew_ps * 1e-12)
        return simulate(text, Path(folder) / f"{number}_{run.arc}_{run.side}")

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, range(len(runs))))


def check_library(path, kit_name, criterion, folder, label=None):
    """{arc: True where the runs 2 ps either side of the stated value give opposite verdicts in the right order}."""
    kit_cell = load_kit(kit_name, folder)
    label = label or f"{kit_name} {criterion}"
    clock_ns, release_ns = POINTS[kit_name]
    fraction = FRACTIONS[criterion]
    values = read_point(path, kit_cell, POINTS[kit_name])

    # set two runs per arc, and the reference for pushout recovery
    runs = []
    for arc, value in values.items():
        if value is None:
            print(f"bench {label}: {arc} is left out of {Path(path).name}")
            continue
        boundary = -value if arc == "recovery" else value
        runs += [Run(arc, "early", boundary - MARGIN_PS, release_ns), Run(arc, "late", boundary + MARGIN_PS, release_ns)]
    if fraction is not None and values["recovery"] is not None:
        shortest = min(kit_cell.grid()[1]) * kit_cell.header["time_unit_si"] / 1e-9
        runs.append(Run("reference", "ahead", REFERENCE_SKEW_NS * 1000, shortest))
    started = time.monotonic()
    results = run_all(kit_cell, label, clock_ns, runs, folder)
    print(f"bench {label}: {len(runs)} ngspice runs in {time.monotonic() - started:.1f} s")

    # check the skew that ngspice applied
    for run, measured in zip(runs, results):
        applied = (measured["trelease"] - measured["tclk"]) / 1e-12
        if abs(applied - run.skew_ps) > SKEW_TOLERANCE_PS:
            raise BenchError(f"{label} {run.arc} {run.side}: skew {applied:+.3f} ps where {run.skew_ps:+.3f} ps was set")

    # take the reference clock-to-Q
    reference = None
    for run, measured in zip(runs, results):
        if run.arc == "reference":
            if not judge("recovery", measured, kit_cell.vdd):
                raise BenchError(f"{label}: the reference run did not store D")
            reference = measured["tq"] - measured["tclk"]
            print(f"bench {label}: reference clock-to-Q {reference / 1e-12:.2f} ps, RESET_B {run.release_ns:g} ns, "
                  f"release {run.skew_ps / 1000:+g} ns")

    # judge the two runs of each arc
    ordered = {}
    vdd = kit_cell.vdd
    for arc, value in values.items():
        if value is None:
            continue
        verdicts = {}
        for run, measured in zip(runs, results):
            if run.arc != arc:
                continue
            verdicts[run.side] = judge(arc, measured, vdd, fraction, reference)
            low = measured["qlow"] / vdd
            print(f"bench {label}: {arc} {run.side} skew {(measured['trelease'] - measured['tclk']) / 1e-12:+.3f} ps: "
                  f"Q end {measured['qend'] / vdd:.3f}, peak {measured['qpeak'] / vdd:.3f}, "
                  f"low after rise {'-' if low > 1.5 else f'{low:.3f}'} VDD, "
                  f"clock-to-Q {(measured['tq'] - measured['tclk']) / 1e-12:.2f} ps: {'pass' if verdicts[run.side] else 'fail'}")
        if arc == "recovery":
            ordered[arc] = verdicts["early"] and not verdicts["late"]
        else:
            ordered[arc] = verdicts["late"] and not verdicts["early"]
        print(f"bench {label}: {arc} {value:+.3f} ps at ({clock_ns:g}, {release_ns:g}) ns: "
              f"{'opposite verdicts in the right order' if ordered[arc] else 'NOT opposite verdicts in the right order'}")
    return ordered


def committed(kit_name, criterion):
    path = Path("lib") / CORNER / f"lirem_{kit_name}__{CORNER}__{criterion}.lib"
    if not path.exists():
        pytest.fail(f"{path} is missing")
    return path


# Verdict limits on synthetic runs

VDD = 1.8
STORED = {"tclk": 1.0e-9, "trelease": 1.2e-9, "tq": 1.3e-9, "qend": 1.0 * VDD, "qpeak": 1.0 * VDD, "qlow": 0.95 * VDD}
FORCED = {"tclk": 1.0e-9, "trelease": 1.2e-9, "tq": 3.0e-9, "qend": 0.0, "qpeak": 0.02 * VDD, "qlow": 2.0 * VDD}
REFERENCE = 0.3e-9

LIMITS = [
    ("recovery end 0.88", "recovery", STORED, {"qend": 0.88 * VDD}, None, False),
    ("recovery end 0.92", "recovery", STORED, {"qend": 0.92 * VDD}, None, True),
    ("recovery falls back to 0.48", "recovery", STORED, {"qlow": 0.48 * VDD}, None, False),
    ("recovery falls back to 0.52", "recovery", STORED, {"qlow": 0.52 * VDD}, None, True),
    ("removal end 0.12", "removal", FORCED, {"qend": 0.12 * VDD}, None, False),
    ("removal end 0.08", "removal", FORCED, {"qend": 0.08 * VDD}, None, True),
    ("removal peak 0.52", "removal", FORCED, {"qpeak": 0.52 * VDD}, None, False),
    ("removal peak 0.48", "removal", FORCED, {"qpeak": 0.48 * VDD}, None, True),
    ("pushout delay ratio 1.11", "recovery", STORED, {"tq": 1.0e-9 + 1.11 * REFERENCE}, 0.10, False),
    ("pushout delay ratio 1.09", "recovery", STORED, {"tq": 1.0e-9 + 1.09 * REFERENCE}, 0.10, True),
    ("pushout peak 0.11", "removal", FORCED, {"qpeak": 0.11 * VDD}, 0.10, False),
    ("pushout peak 0.09", "removal", FORCED, {"qpeak": 0.09 * VDD}, 0.10, True),
]


@pytest.mark.parametrize("name, arc, base, change, fraction, expected", LIMITS, ids=[case[0] for case in LIMITS])
def test_verdict_limits(name, arc, base, change, fraction, expected):
    verdict = judge(arc, {**base, **change}, VDD, fraction, REFERENCE if fraction else None)
    print(f"{name}: {'pass' if verdict else 'fail'}")
    assert verdict is expected


def test_missing_measure_fails():
    measured = dict(STORED)
    del measured["qlow"]
    with pytest.raises(BenchError, match="qlow"):
        judge("recovery", measured, VDD)


def test_failed_measure_stops_the_run(tmp_path):
    with pytest.raises(BenchError, match="failed") as error:
        simulate(Path("tests/cases/failed_measure.sp").read_text(), tmp_path)
    print(error.value)


# Committed libraries

LIBRARIES = [("hd", "passfail"), ("hdll", "passfail"), ("hd", "pushout10"), ("hdll", "pushout10")]


@pytest.mark.parametrize("kit_name, criterion", LIBRARIES, ids=[f"{kit_name}-{criterion}" for kit_name, criterion in LIBRARIES])
def test_bench_brackets_the_written_values(kit_name, criterion, tmp_path):
    ordered = check_library(committed(kit_name, criterion), kit_name, criterion, tmp_path)
    if criterion == "passfail":
        assert set(ordered) == {"recovery", "removal"}, "a pass-fail library must hold recovery and removal"
    assert ordered, "the library leaves out both arcs"
    assert all(ordered.values()), f"verdicts out of order: {ordered}"


# Planted fault

def test_bench_rejects_exchanged_recovery_and_removal(tmp_path):
    copy = tmp_path / "copy"
    for part in ("lirem", "lib", "tests/faults", "build/kit", "build/netlists"):
        if not Path(part).exists():
            pytest.fail(f"{part} is missing: the kit stage must have run")
        shutil.copytree(part, copy / part)

    # plant the fault in the copy
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    print(done.stdout.strip())
    if done.returncode != 0:
        pytest.fail(f"{FAULT} no longer applies to lirem/liberty/writer.py:\n{done.stdout}{done.stderr}")

    # model the hd pass-fail library again with the fault
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-m", "lirem.cli", "remodel", "--kits", "hd", "--criteria", "passfail"],
                          cwd=copy, env=environment, capture_output=True, text=True)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stdout + done.stderr
    faulty = copy / "build/remodel/lib" / CORNER / "lirem_hd__tt__passfail.lib"
    assert faulty.exists(), f"{faulty} was not written"

    ordered = check_library(faulty, "hd", "passfail", tmp_path / "runs", "hd passfail, tables exchanged")
    assert set(ordered) == {"recovery", "removal"}, "the faulty library must hold recovery and removal"
    assert not all(ordered.values()), "the bench passed a library with recovery and removal exchanged"
