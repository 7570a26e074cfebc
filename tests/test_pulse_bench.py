"""Second testbench for the written minimum pulse widths"""

import re
import string
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from lirem import kit, netlist

LIBRARIES = Path("lib/tt")
BENCH = Path("tests/cases/pulse_bench.sp")
CORNER = "tt"
CRITERION = "passfail"
SHORT = "dfrtp_1"

# Unseen transitions of the pulsed pin in ns
POINTS = {"hd": 0.03, "hdll": 0.3}

MARGIN_PS = 2.0
SPACING_NS = 1.0
TAIL_NS = 1.5
APEX_CUT_PS = 0.01
END_BAND = 0.1
HALF = 0.5
WIDTH_TOLERANCE_PS = 0.05
# ngspice prints six digits of a crossing time, 0.01 ps near 5 ns
CROSSING_TOLERANCE_PS = 0.01
WORKERS = 2

MEASURES = ("tstart", "tend", "qold", "tfirst", "tlast", "qend")
SPICEINIT = "set ngbehavior=hsa\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$")
TROUBLE = re.compile(r"error|failed|abort|too small|singular|warning", re.I)

NODES = {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "Q": "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class BenchError(Exception):
    pass


def cell_name(kit_name):
    return f"{kit.LIBRARY[kit_name]}__{SHORT}"


# States of each low pulse: the value Q holds before it, the value it must hold after, and the clock level
# during a reset pulse

@dataclass
class State:
    name: str
    old: int
    new: int
    clock: int = None


STATES = {
    "CLK": [State("D=1 over a stored 0", 0, 1), State("D=0 over a stored 1", 1, 0)],
    "RESET_B": [State("CLK at 0", 1, 0, clock=0), State("CLK at 1", 1, 0, clock=1)],
}


# Verdict

def judge(measured, vdd, state, window):
    """True where Q ends within END_BAND of the new rail and, once past half the swing toward it, never falls back."""
    missing = [name for name in MEASURES if measured.get(name) is None]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    if abs(measured["qold"] / vdd - state.old) > END_BAND:
        raise BenchError(f"{state.name}: Q is {measured['qold'] / vdd:.3f} VDD at the pulse, not the old value {state.old}")
    ends = abs(measured["qend"] / vdd - state.new) <= END_BAND
    # Q starts on the old side, so a first crossing of half that is also the last never fell back
    crossed = measured["tfirst"] <= window
    stays = abs(measured["tlast"] - measured["tfirst"]) <= CROSSING_TOLERANCE_PS * 1e-12
    return ends and crossed and stays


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

    def ramp(self, transition_ns, edge):
        """Rail-to-rail length in seconds of a ramp ("rise" or "fall") with this transition."""
        header = self.header
        span = header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]
        return transition_ns * 1e-9 * header["slew_derate_from_library"] * 100.0 / span

    def threshold(self, edge):
        return self.header[f"input_threshold_pct_{edge}"] / 100

    def delay_tables(self):
        tables = [table for arc in self.cell["arcs"] if arc["pin"] == "Q"
                  for name, table in arc["tables"].items() if name in ("cell_rise", "cell_fall")]
        if not tables:
            raise BenchError(f"{self.cell['name']}: no delay table of Q in the kit")
        return tables

    def load(self):
        """Lowest load index of Q's delay tables, in farads."""
        return min(min(table["index_2"]) for table in self.delay_tables()) * self.header["capacitive_load_unit_si"]

    def quickest(self):
        """Lowest transition index of Q's delay tables, in ns."""
        return min(min(table["index_1"]) for table in self.delay_tables()) * self.header["time_unit_si"] / 1e-9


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

def library_table(path, kit_name, pin):
    """fall_constraint table of the pin's min_pulse_width group: its low pulse."""
    cell = kit.read_cell(Path(path).read_text(), cell_name(kit_name))
    tables = [arc["tables"]["fall_constraint"] for arc in cell["arcs"]
              if arc["pin"] == pin and arc["related_pin"] == pin and arc["timing_type"] == "min_pulse_width"
              and "fall_constraint" in arc["tables"]]
    if len(tables) != 1:
        raise BenchError(f"{path}: {len(tables)} fall_constraint tables in min_pulse_width groups of {pin}")
    table = tables[0]
    if len(table["values"]) != 1 or len(table["values"][0]) != len(table["index_1"]) or len(table["index_1"]) < 2:
        raise BenchError(f"{path}: the {pin} low pulse table is not one row over its index_1")
    return table


def read_width(path, kit_name, pin, point):
    """Library width in ps of the pin's low pulse at point (ns), read linearly on index_1; the point must lie inside
    the index and on none of its values."""
    unit = kit.read_header(path)["time_unit_si"]
    table = library_table(path, kit_name, pin)
    index = np.array(table["index_1"]) * unit / 1e-9
    if np.any(np.diff(index) <= 0):
        raise BenchError(f"{path}: the {pin} low pulse index_1 does not increase")
    if not index[0] < point < index[-1] or np.any(np.abs(index - point) <= 1e-6 * point):
        raise BenchError(f"{path}: {point:g} ns is outside the {pin} low pulse index or on one of its values {index.tolist()}")
    values = np.array(table["values"][0]) * unit / 1e-12
    print(f"bench {kit_name} {pin}: written index {index.tolist()} ns, widths {np.round(values, 3).tolist()} ps")
    return float(np.interp(point, index, values))


# Waveforms

class Wave:
    """Points of a PWL source; each edge is a straight ramp from rail to rail."""

    def __init__(self, vdd, level):
        self.vdd = vdd
        self.points = [(0.0, level * vdd)]

    def edge(self, start, level, ramp):
        self.points += [(start, self.points[-1][1]), (start + ramp, level * self.vdd)]

    def low_pulse(self, start, width, fall, rise, fall_threshold, rise_threshold):
        """Falling ramp from start and rising ramp placed so the two threshold crossings lie width apart. Where the
        rising ramp would start before the falling one ends, the two meet where they cross, short of 0 V."""
        vdd = self.vdd
        rise_start = start + fall * (1 - fall_threshold) + width - rise * rise_threshold
        cut = APEX_CUT_PS * 1e-12
        if rise_start >= start + fall + 2 * cut:
            self.points += [(start, vdd), (start + fall, 0.0), (rise_start, 0.0), (rise_start + rise, vdd)]
            return
        apex = (1 + start / fall + rise_start / rise) / (1 / fall + 1 / rise)
        if apex - cut <= start:
            raise BenchError(f"a low pulse of {width / 1e-12:.3f} ps does not go below its thresholds")
        # equal times make ngspice warn, so the apex is cut short either side
        self.points += [(start, vdd), (apex - cut, vdd * (1 - (apex - cut - start) / fall)),
                        (apex + cut, vdd * (apex + cut - rise_start) / rise), (rise_start + rise, vdd)]

    def end(self):
        return self.points[-1][0]

    def pwl(self):
        times = [time for time, _ in self.points]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise BenchError(f"PWL times do not increase: {times}")
        return " ".join(f"{time:.12e} {value:.9g}" for time, value in self.points)


def waves(kit_cell, pin, state, transition_ns, width):
    """{node: Wave} of one run, and the pulse's start. RESET_B starts asserted and is released; the flop is then
    brought to the old value, the constrained input to the new one, and the low pulse follows."""
    vdd = kit_cell.vdd
    quick = kit_cell.quickest()
    edge = {level: kit_cell.ramp(quick, "rise" if level else "fall") for level in (0, 1)}
    spacing = SPACING_NS * 1e-9
    reset, clock, data = Wave(vdd, 0), Wave(vdd, 0), Wave(vdd, state.old)
    reset.edge(spacing, 1, edge[1])
    clock.edge(2 * spacing, 1, edge[1])
    if pin == "CLK":
        # D changes while CLK is high, so the master is closed until the pulse opens it
        data.edge(3 * spacing, state.new, edge[state.new])
    elif state.clock == 0:
        clock.edge(3 * spacing, 0, edge[0])
    start = 4 * spacing
    pulsed = clock if pin == "CLK" else reset
    pulsed.low_pulse(start, width, kit_cell.ramp(transition_ns, "fall"), kit_cell.ramp(transition_ns, "rise"),
                     kit_cell.threshold("fall"), kit_cell.threshold("rise"))
    return {"reset": reset, "clock": clock, "data": data}, start


# Decks

def deck(kit_cell, title, pin, state, transition_ns, width):
    """One transient with a low pulse of width seconds on pin, and the window end Q is judged at."""
    vdd = kit_cell.vdd
    header = kit_cell.header
    found, start = waves(kit_cell, pin, state, transition_ns, width)
    window = max(wave.end() for wave in found.values()) + TAIL_NS * 1e-9

    ports = []
    for port in kit_cell.ports:
        if port not in NODES:
            raise BenchError(f"{kit_cell.cell['name']}: no node for port {port}")
        ports.append(NODES[port])

    values = {
        "title": title, "PDK_ROOT": str(kit.PDK_ROOT), "section": header["model_section"],
        "netlist": str(kit_cell.netlist), "temperature": f"{header['operating_conditions']['temperature']:g}",
        "vdd": f"{vdd:g}", "load": f"{kit_cell.load():.6g}",
        "reset": found["reset"].pwl(), "clock": found["clock"].pwl(), "data": found["data"].pwl(),
        "ports": " ".join(ports), "cell": kit_cell.cell["name"], "pin": NODES[pin],
        "half": f"{HALF * vdd:g}", "beyond": f"{-vdd:g}" if state.new else f"{2 * vdd:g}",
        "window": f"{window:.12e}", "marker": f"{window + 1e-12:.12e}", "stop": f"{window + 2e-12:.12e}",
        "pulse_start": f"{start:.12e}",
        "fall_threshold": f"{kit_cell.threshold('fall') * vdd:g}", "rise_threshold": f"{kit_cell.threshold('rise') * vdd:g}",
    }
    text = string.Template(BENCH.read_text()).substitute(values)
    if not text.startswith("* "):
        raise BenchError(f"{BENCH}: a deck starts with its title line")
    return text, window


def simulate(text, folder):
    """.meas results of one deck, run by ngspice -b in a folder of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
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
    state: State
    side: str        # wider or narrower than the written width
    width_ps: float


def check_library(path, kit_name, pin, folder):
    """{side: {state name: verdict}} of the runs MARGIN_PS wider and narrower than the written low pulse of pin."""
    kit_cell = load_kit(kit_name, folder)
    point = POINTS[kit_name]
    label = f"{kit_name} {CRITERION} {pin} low pulse at {point:g} ns"
    written = read_width(path, kit_name, pin, point)
    print(f"bench {label}: written width {written:.3f} ps")
    runs = [Run(state, side, written + sign * MARGIN_PS) for side, sign in (("wider", 1), ("narrower", -1))
            for state in STATES[pin]]

    def one(number):
        run = runs[number]
        title = f"{label}: {kit_cell.cell['name']}, {run.state.name}, {run.width_ps:.3f} ps"
        text, window = deck(kit_cell, title, pin, run.state, point, run.width_ps * 1e-12)
        return simulate(text, Path(folder) / f"{number}_{run.side}_{run.state.new}_{run.state.clock}"), window

    started = time.monotonic()
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, range(len(runs))))
    print(f"bench {label}: {len(runs)} ngspice runs in {time.monotonic() - started:.1f} s")

    verdicts = {"wider": {}, "narrower": {}}
    vdd = kit_cell.vdd
    for run, (measured, window) in zip(runs, results):
        applied = (measured["tend"] - measured["tstart"]) / 1e-12
        if abs(applied - run.width_ps) > WIDTH_TOLERANCE_PS:
            raise BenchError(f"{label} {run.state.name}: pulse {applied:.3f} ps where {run.width_ps:.3f} ps was set")
        verdict = judge(measured, vdd, run.state, window)
        verdicts[run.side][run.state.name] = verdict
        first = measured["tfirst"]
        crossing = f"{(first - measured['tstart']) / 1e-12:.2f} ps after the pulse's first edge" if first <= window else "none"
        falls_back = "yes" if abs(measured["tlast"] - first) > CROSSING_TOLERANCE_PS * 1e-12 else "no"
        print(f"bench {label}: {run.state.name}, {run.side} {applied:.3f} ps: Q before {measured['qold'] / vdd:.3f}, "
              f"end {measured['qend'] / vdd:.3f} VDD, crossing {crossing}, falls back {falls_back}: "
              f"{'pass' if verdict else 'fail'}")
    for side, found in verdicts.items():
        failing = [name for name, verdict in found.items() if not verdict]
        print(f"bench {label}: {side} by {MARGIN_PS:g} ps: {'fails in ' + ', '.join(failing) if failing else 'every state passes'}")
    return verdicts


def committed(kit_name):
    path = LIBRARIES / f"lirem_{kit_name}__{CORNER}__{CRITERION}.lib"
    if not path.exists():
        pytest.fail(f"{path} is missing")
    return path


# Verdict limits on synthetic runs

VDD = 1.8
WINDOW = 6.0e-9
STORED = {"tstart": 4.0e-9, "tend": 4.1e-9, "qold": 0.0, "tfirst": 4.3e-9, "tlast": 4.3e-9, "qend": VDD}
CLEARED = {"tstart": 4.0e-9, "tend": 4.1e-9, "qold": VDD, "tfirst": 4.05e-9, "tlast": 4.05e-9, "qend": 0.0}
RISES, FALLS = STATES["CLK"]

LIMITS = [
    ("rise end 0.88", RISES, STORED, {"qend": 0.88 * VDD}, False),
    ("rise end 0.92", RISES, STORED, {"qend": 0.92 * VDD}, True),
    ("rise falls back", RISES, STORED, {"tlast": 4.5e-9}, False),
    ("rise never crosses", RISES, STORED, {"tfirst": WINDOW + 1e-12, "tlast": WINDOW + 1e-12, "qend": 0.0}, False),
    ("fall end 0.12", FALLS, CLEARED, {"qend": 0.12 * VDD}, False),
    ("fall end 0.08", FALLS, CLEARED, {"qend": 0.08 * VDD}, True),
    ("fall rises back", FALLS, CLEARED, {"tlast": 4.6e-9}, False),
]


@pytest.mark.parametrize("name, state, base, change, expected", LIMITS, ids=[case[0] for case in LIMITS])
def test_verdict_limits(name, state, base, change, expected):
    verdict = judge({**base, **change}, VDD, state, WINDOW)
    print(f"{name}: {'pass' if verdict else 'fail'}")
    assert verdict is expected


def test_q_off_the_old_value_stops_the_run():
    with pytest.raises(BenchError, match="not the old value"):
        judge({**STORED, "qold": 0.5 * VDD}, VDD, RISES, WINDOW)


@pytest.mark.parametrize("width_ps", [5.0, 200.0, 500.0])
def test_low_pulse_crossings_lie_the_width_apart(width_ps):
    wave = Wave(VDD, 1)
    fall, rise = 500e-12, 400e-12
    wave.low_pulse(1e-9, width_ps * 1e-12, fall, rise, 0.5, 0.5)
    wave.pwl()
    times, levels = (np.array(column) for column in zip(*wave.points))
    low = int(np.argmin(levels))
    # each side of the lowest point is one straight ramp
    falling = np.interp(0.5 * VDD, levels[:low + 1][::-1], times[:low + 1][::-1])
    rising = np.interp(0.5 * VDD, levels[low:], times[low:])
    print(f"{width_ps} ps: lowest {levels[low]:.4f} V, crossings {(rising - falling) / 1e-12:.4f} ps apart")
    assert abs((rising - falling) / 1e-12 - width_ps) < 1e-6


# Written libraries

KITS = ["hd", "hdll"]


@pytest.mark.parametrize("kit_name", KITS)
def test_written_clock_low_pulse_works_2ps_wider_and_fails_2ps_narrower(kit_name, tmp_path):
    verdicts = check_library(committed(kit_name), kit_name, "CLK", tmp_path)
    assert all(verdicts["wider"].values()), f"a state fails {MARGIN_PS:g} ps wider than the written width: {verdicts['wider']}"
    assert not all(verdicts["narrower"].values()), \
        f"every state passes {MARGIN_PS:g} ps narrower than the written width: {verdicts['narrower']}"


@pytest.mark.parametrize("kit_name", KITS)
def test_written_reset_low_pulse_works_2ps_wider_and_fails_2ps_narrower(kit_name, tmp_path):
    verdicts = check_library(committed(kit_name), kit_name, "RESET_B", tmp_path)
    assert all(verdicts["wider"].values()), f"a state fails {MARGIN_PS:g} ps wider than the written width: {verdicts['wider']}"
    assert not all(verdicts["narrower"].values()), \
        f"every state passes {MARGIN_PS:g} ps narrower than the written width: {verdicts['narrower']}"
