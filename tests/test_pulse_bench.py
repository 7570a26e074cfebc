"""Second testbench for the written minimum pulse widths"""

import string
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np
import pytest

import bench_common as common
from bench_common import (PHASE, STARTS, WRITTEN, BenchError, Phases, StartsComment, bracketed, cell_name, committed,
                          deck_text, kit_text, port_nodes, pwl, simulate, split)
from lirem import kit

BENCH = Path("tests/cases/pulse_bench.sp")
INSTANCE = Path("tests/cases/pulse_instance.sp")
HEADER = Path("tests/cases/pulse_header.lib")
CRITERION = "passfail"

# Unseen transitions of the pulsed pin in ns, each kit with one in the last interval of its index
POINTS = {"hd": {"clock high": 1.37, "clock low": 0.037, "async low": 0.23},
          "hdll": {"clock high": 0.043, "clock low": 0.3, "async low": 1.41}}

SIDES = (("wider", 1), ("narrower", -1))
MARGIN_PS = 2.0
LEAD_NS = 1.0
SLOT_NS = 1.0
TAIL_NS = 1.5
APEX_CUT_PS = 0.01
END_BAND = 0.1
HALF = 0.5
WIDTH_TOLERANCE_PS = 0.05
WORKERS = 2
# Instances a deck: hd sdfrtp_1's 20 runs of the DC start took 106 s in one deck and 14 s for the first 5 of them
DECK_RUNS = 5

# Transient settings, checked against 1 ps step decks at the default reltol
RELTOL = 1e-7
STEP_NS = 10.0

MEASURES = ("tstart", "tend", "tfirst", "tlast", "width", "delay", "back", "late", "qold", "qpeak", "qend")
VERDICT_MEASURES = ("late", "back", "qold", "qpeak", "qend")

NODES = {"CLK": "clk", "CLK_N": "clk_n", "GATE": "gate", "D": "d", "SCD": "scd", "SCE": "sce", "RESET_B": "reset_b",
         "SET_B": "set_b", "Q": "q"}


# Starts stated by the library

PULSE_STARTS = StartsComment(
    subject="pulse width", owner="the pulse widths", unknown="the conditioned start is unknown",
    sentence="is the worse of the first clock edge after the DC operating point and a conditioned start, after one "
             rf"clock cycle whose active phase lasts {PHASE} ns and whose rest {PHASE} ns")

read_phases = partial(common.read_phases, starts=PULSE_STARTS)


# Cell roles from the kit's ff or latch group

class Role(common.Role):
    @property
    def idle(self):
        return 1 - self.busy

    def pulses(self):
        """(pin, high) of every pulse the library writes: the clock's two (the latch's open one alone) and the
        asynchronous pin's asserting one."""
        levels = [bool(self.busy)] if self.latch else [True, False]
        return [(self.clock, high) for high in levels] + [(self.pin, False)]

    def kind(self, pin, high):
        return f"{'clock' if pin == self.clock else 'async'} {'high' if high else 'low'}"


read_role = partial(common.read_role, kind=Role)


# States of each pulse

@dataclass(frozen=True)
class State:
    pin: str
    high: bool
    old: int                 # Q before the pulse
    new: int                 # Q after a pulse that passes
    select: str = None       # clock pulses: D, or SCD with SCE = 1
    clock: int = None        # asynchronous pulses: the clock level
    holds: bool = True       # False where Q follows D again after the pulse (the open latch)
    clock_pin: str = None

    @property
    def name(self):
        if self.select:
            scan = "SCE=1 " if self.select == "SCD" else ""
            return f"{scan}{self.select}={self.new} over a stored {self.old}"
        return f"{self.clock_pin} at {self.clock}"


def states(role, pin, high):
    if pin == role.clock:
        selects = ("D", "SCD") if "SCD" in role.data else ("D",)
        return [State(pin, high, 1 - new, new, select=select) for select in selects for new in (1, 0)]
    return [State(pin, high, 1 - role.forced, role.forced, clock=level, holds=not (role.latch and level == role.busy),
                  clock_pin=role.clock) for level in (0, 1)]


# Verdict

def judge(measured, vdd, state):
    """True where Q ends within END_BAND of the new rail and, once past half the swing toward it, never falls back;
    for the open latch, where Q comes within END_BAND of the forced rail. measured holds the levels in volts, late
    (Q's first crossing of half after the pulse began, less the window's end) and back (its last crossing less its
    first) in seconds."""
    missing = [name for name in VERDICT_MEASURES if measured.get(name) is None]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    if abs(measured["qold"] / vdd - state.old) > END_BAND:
        raise BenchError(f"{state.name}: Q is {measured['qold'] / vdd:.3f} VDD at the pulse, not the old value {state.old}")
    if not state.holds:
        return abs(measured["qpeak"] / vdd - state.new) <= END_BAND
    ends = abs(measured["qend"] / vdd - state.new) <= END_BAND
    # Q starts on the old side, so a first crossing of half that is also the last never fell back
    return ends and measured["late"] <= 0.0 and measured["back"] <= 0.0


# Kit inputs

class KitCell(common.KitCell):
    def quickest(self):
        """Lowest transition index of Q's delay tables, in ns."""
        return min(min(table["index_1"]) for table in self.delay_tables()) * self.header["time_unit_si"] / 1e-9


load_kit = partial(common.load_kit, kind=KitCell, role=Role)


# Written library

def library_table(text, where, name, pin, high):
    """The pin's min_pulse_width table of its high (rise_constraint) or low (fall_constraint) pulse."""
    table_name = "rise_constraint" if high else "fall_constraint"
    cell = kit.read_cell(text, name)
    tables = [arc["tables"][table_name] for arc in cell["arcs"]
              if arc["pin"] == pin and arc["related_pin"] == pin and arc["timing_type"] == "min_pulse_width"
              and table_name in arc["tables"]]
    if len(tables) != 1:
        raise BenchError(f"{where}: {len(tables)} {table_name} tables in min_pulse_width groups of {name} {pin}")
    table = tables[0]
    if len(table["values"]) != 1 or len(table["values"][0]) != len(table["index_1"]) or len(table["index_1"]) < 2:
        raise BenchError(f"{where}: the {pin} {table_name} table of {name} is not one row over its index_1")
    return table


def read_width(text, where, kit_name, short, pin, high, point, say=print):
    """Library width in ps of the pin's pulse at point (ns), read linearly on index_1; the point must lie inside
    the index and on none of its values."""
    unit = kit.read_header(where)["time_unit_si"]
    name = cell_name(kit_name, short)
    table = library_table(text, where, name, pin, high)
    index = np.array(table["index_1"]) * unit / 1e-9
    label = f"{pin} {'high' if high else 'low'}"
    if np.any(np.diff(index) <= 0):
        raise BenchError(f"{where}: the {label} index_1 of {name} does not increase")
    if not index[0] < point < index[-1] or np.any(np.abs(index - point) <= 1e-6 * point):
        raise BenchError(f"{where}: {point:g} ns is outside the {label} index of {name} or on one of its values {index.tolist()}")
    values = np.array(table["values"][0]) * unit / 1e-12
    interval = int(np.searchsorted(index, point))
    width = float(np.interp(point, index, values))
    say(f"bench {kit_name} {short} {label}: {point:g} ns lies in interval {interval} of {len(index) - 1} "
        f"({index[interval - 1]:g} to {index[interval]:g} ns), written width {width:.3f} ps")
    return width


# Waveforms

class Wave:
    """Points of a PWL source; each edge is a straight ramp from rail to rail."""

    def __init__(self, vdd, level):
        self.vdd = vdd
        self.level = level
        self.points = [(0.0, level * vdd)]

    def edge(self, start, level, ramp):
        self.points += [(start, self.level * self.vdd), (start + ramp, level * self.vdd)]
        self.level = level

    def pulse(self, start, width, first, second, first_at, second_at):
        """Pulse away from the present level and back: the first ramp starts at start and lasts first seconds, the
        second lasts second, and their threshold crossings (first_at and second_at of the way along each ramp) lie
        width apart. Where the second ramp would start before the first ends, the two meet where they cross."""
        vdd, home = self.vdd, self.level
        away = 1 - home

        def volts(depth):
            return vdd * (home + (away - home) * depth)

        second_start = start + first * first_at + width - second * second_at
        cut = APEX_CUT_PS * 1e-12
        if second_start >= start + first + 2 * cut:
            self.points += [(start, volts(0)), (start + first, volts(1)), (second_start, volts(1)),
                            (second_start + second, volts(0))]
            return
        apex = (1 + start / first + second_start / second) / (1 / first + 1 / second)
        # equal times make ngspice warn, so the apex is cut short either side
        depths = ((apex - cut - start) / first, 1 - (apex + cut - second_start) / second)
        if min(depths) <= max(first_at, 1 - second_at):
            raise BenchError(f"a pulse of {width / 1e-12:.3f} ps does not cross its thresholds")
        self.points += [(start, volts(0)), (apex - cut, volts(depths[0])), (apex + cut, volts(depths[1])),
                        (second_start + second, volts(0))]

    def end(self):
        return self.points[-1][0]

    def pwl(self):
        return pwl(self.points)


# Sequence before the pulse

def sequence(role, state, start, phases):
    """Start levels and the edges before the pulse as [(pin, level, hold)]. The asynchronous pin starts asserted
    and is released, the conditioned start makes one clock cycle, the clock stores the old value, and a clock pulse
    then gets its new value on the selected input. hold is the time in ns from the end of the edge's ramp to the
    next edge, or None where the next edge starts one slot after this one."""
    levels = {role.pin: 0, role.clock: role.idle}
    for pin in role.data:
        levels[pin] = (1 if state.select == "SCD" else 0) if pin == "SCE" else state.old
    edges = [(role.pin, 1, None)]
    if start == "conditioned":
        edges += [(role.clock, role.busy, phases.active_ns), (role.clock, role.idle, phases.rest_ns)]
    elif start != "dc":
        raise BenchError(f"unknown start {start!r}")
    edges.append((role.clock, role.busy, None))
    if state.pin == role.clock:
        if int(state.high) == role.busy:
            edges.append((role.clock, role.idle, None))
        # with the clock busy, the master or the latch stays closed until the pulse
        edges.append((state.select, state.new, None))
    elif state.clock != role.busy:
        edges.append((role.clock, role.idle, None))
    return levels, edges


def timed(kit_cell, edges, pulse_start):
    """[(start, pin, level, ramp)] of the edges in seconds, laid back from the pulse's start."""
    quick = kit_cell.quickest()
    ramps = {level: kit_cell.ramp(quick, "rise" if level else "fall") for level in (0, 1)}
    found, following = [], pulse_start
    for pin, level, hold in reversed(edges):
        ramp = ramps[level]
        moment = following - (SLOT_NS * 1e-9 if hold is None else hold * 1e-9 + ramp)
        found.append((moment, pin, level, ramp))
        following = moment
    return found[::-1]


def earliest_pulse(kit_cell, state, start, phases):
    """The earliest pulse start (s) that leaves LEAD_NS before the first edge."""
    _, edges = sequence(kit_cell.role, state, start, phases)
    return LEAD_NS * 1e-9 - timed(kit_cell, edges, 0.0)[0][0]


def pulse_ramps(kit_cell, state, transition_ns):
    """(first ramp, second ramp, fraction of each that passes before its threshold crossing) of a state's pulse."""
    first, second = ("rise", "fall") if state.high else ("fall", "rise")
    return (kit_cell.ramp(transition_ns, first), kit_cell.ramp(transition_ns, second), kit_cell.crossing(first),
            kit_cell.crossing(second))


def waves(kit_cell, state, start, phases, transition_ns, width, pulse_start):
    """{pin: Wave} of one run whose pulse starts at pulse_start (s), its sequence laid just before it."""
    levels, edges = sequence(kit_cell.role, state, start, phases)
    found = {pin: Wave(kit_cell.vdd, level) for pin, level in levels.items()}
    timeline = timed(kit_cell, edges, pulse_start)
    if timeline[0][0] < LEAD_NS * 1e-9 * (1 - 1e-9):
        raise BenchError(f"{state.name}: the {start} sequence starts at {timeline[0][0] / 1e-9:g} ns, before {LEAD_NS:g} ns")
    for moment, pin, level, ramp in timeline:
        if found[pin].level == level:
            raise BenchError(f"{state.name}: {pin} is already {level} at {moment / 1e-9:g} ns")
        found[pin].edge(moment, level, ramp)
    pulsed = found[state.pin]
    if pulsed.level != 1 - int(state.high):
        raise BenchError(f"{state.name}: {state.pin} is at {pulsed.level} before its {'high' if state.high else 'low'} pulse")
    pulsed.pulse(pulse_start, width, *pulse_ramps(kit_cell, state, transition_ns))
    return found


# Decks

@dataclass(frozen=True)
class Pulse:
    pin: str
    high: bool
    transition_ns: float
    width_ps: float          # written or stated width

    @property
    def name(self):
        return f"{self.pin} {'high' if self.high else 'low'}"


@dataclass(frozen=True)
class Run:
    pulse: Pulse
    state: State
    start: str
    side: str                # wider or narrower than the pulse's width
    width_ps: float


def instance(kit_cell, number, run, found, pulse_start, window):
    """Text of one run's instance with its own sources and nodes, from its waves, the pulse's start and the end of
    the window that Q is judged at."""
    vdd = kit_cell.vdd
    state = run.state

    # map the ports and write the sources
    ports = port_nodes(kit_cell, {pin: f"{node}_{number}" for pin, node in NODES.items()})
    sources = []
    for pin, wave in found.items():
        node = f"{NODES[pin]}_{number}"
        if len(wave.points) == 1:
            sources.append(f"v{node} {node} 0 {wave.level * vdd:g}")
        else:
            sources.append(f"v{node} {node} 0 pwl({wave.pwl()})")

    first, second = ("rise", "fall") if state.high else ("fall", "rise")
    values = {
        "number": str(number), "label": f"{run.pulse.name} {state.name}, {run.start} start, {run.side} {run.width_ps:.3f} ps",
        "sources": "\n".join(sources), "ports": ports, "cell": kit_cell.cell["name"], "load": f"{kit_cell.load():.6g}",
        "half": f"{HALF * vdd:g}", "beyond": f"{-vdd:g}" if state.new else f"{2 * vdd:g}",
        "window": f"{window:.12e}", "marker": f"{window + 1e-12:.12e}", "pin": NODES[state.pin],
        "first_threshold": f"{kit_cell.threshold(first) * vdd:g}", "first_edge": first,
        "second_threshold": f"{kit_cell.threshold(second) * vdd:g}", "second_edge": second,
        "pulse_start": f"{pulse_start:.12e}", "extreme": "max" if state.new else "min",
    }
    return string.Template(INSTANCE.read_text()).substitute(values)


def deck(kit_cell, title, runs, phases, reltol=RELTOL, step_ns=STEP_NS):
    """One transient with every run as an instance of its own, numbered from 1 in the order given. The pulses and
    the windows of every instance start and end at one time each, because every corner of a source makes ngspice
    restart its step small."""
    pulse_start = max(earliest_pulse(kit_cell, run.state, run.start, phases) for run in runs)
    found = [waves(kit_cell, run.state, run.start, phases, run.pulse.transition_ns, run.width_ps * 1e-12, pulse_start)
             for run in runs]
    window = max(wave.end() for made in found for wave in made.values()) + TAIL_NS * 1e-9
    blocks = [instance(kit_cell, number, run, made, pulse_start, window) for number, (run, made) in enumerate(zip(runs, found), 1)]
    return deck_text(BENCH, kit_cell, title, blocks, window, reltol, step=f"{step_ns:g}n")


# Checks

@dataclass
class Deck:
    name: str
    runs: list
    text: str
    folder: Path


@dataclass
class CellCheck:
    kit_cell: KitCell
    pulses: list
    decks: list


def plan_runs(kit_cell, pulses):
    """Every state of every pulse from both starts, MARGIN_PS wider and narrower than its width."""
    return [Run(pulse, state, start, side, pulse.width_ps + sign * MARGIN_PS)
            for pulse in pulses for state in states(kit_cell.role, pulse.pin, pulse.high)
            for start in STARTS for side, sign in SIDES]


def prepare(kit_name, short, pulses, phases, folder, say=print, reltol=RELTOL, step_ns=STEP_NS):
    """The decks of one cell: one start and one pulse each, at most DECK_RUNS instances. Each instance's edges make
    ngspice take small steps for every instance of its deck, so that a deck's time grows with the square of its
    instances; the conditioned start's cycle and the DC start's release are busy stretches of their own."""
    kit_cell = load_kit(kit_name, short, folder)
    runs = plan_runs(kit_cell, pulses)
    decks = []
    for start in STARTS:
        for pulse in pulses:
            share = [run for run in runs if run.start == start and run.pulse == pulse]
            for first in range(0, len(share), DECK_RUNS):
                part = share[first:first + DECK_RUNS]
                name = f"{kit_name} {short} {start} {pulse.name} {first // DECK_RUNS + 1}"
                text = deck(kit_cell, f"{name}: minimum pulse widths, {len(part)} instances", part, phases, reltol, step_ns)
                decks.append(Deck(name, part, text, Path(folder) / name.replace(" ", "_")))
    say(f"bench {kit_name} {short}: {len(runs)} runs in {len(decks)} decks; conditioned start {phases.active_ns:g} ns "
        f"active and {phases.rest_ns:g} ns at rest; reltol {reltol:g}, step {step_ns:g} ns")
    return CellCheck(kit_cell, pulses, decks)


def execute(found, say=print):
    """[(run, measured)] of one deck."""
    started = time.monotonic()
    measured = split(simulate(found.text, found.folder), len(found.runs), found.folder, MEASURES)
    say(f"bench {found.name} deck: {len(found.runs)} instances in {time.monotonic() - started:.1f} s")
    return list(zip(found.runs, measured))


def run_checks(checks, say=print):
    """[{pulse: verdict} or the error] of prepared cells, their decks WORKERS at a time: the conditioned start's
    first, which are the slowest, and the largest first within each start."""
    ordered = sorted((found for check in checks for found in check.decks),
                     key=lambda found: (found.runs[0].start != "conditioned", -len(found.runs)))
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {id(found): pool.submit(execute, found, say) for found in ordered}
        concluded = []
        for check in checks:
            try:
                results = [result for found in check.decks for result in futures[id(found)].result()]
                concluded.append(conclude(check, results, say))
            except Exception as error:
                concluded.append(error)
    return concluded


def conclude(check, results, say=print):
    """{pulse: True where every run passes MARGIN_PS wider and some run fails MARGIN_PS narrower}."""
    kit_cell = check.kit_cell
    vdd = kit_cell.vdd
    label = f"{kit_cell.kit_name} {kit_cell.short}"
    ordered = {}
    for pulse in check.pulses:
        verdicts = {"wider": {}, "narrower": {}}
        for run, measured in results:
            if run.pulse != pulse:
                continue
            # check the width applied, then judge the run
            applied = measured["width"] / 1e-12
            if abs(applied - run.width_ps) > WIDTH_TOLERANCE_PS:
                raise BenchError(f"{label} {pulse.name} {run.state.name} {run.start}: pulse {applied:.3f} ps where "
                                 f"{run.width_ps:.3f} ps was set")
            verdict = judge(measured, vdd, run.state)
            verdicts[run.side][(run.state.name, run.start)] = verdict
            crossing = f"{measured['delay'] / 1e-12:.2f} ps" if measured["late"] <= 0.0 else "none"
            say(f"bench {label} {pulse.name} at {pulse.transition_ns:g} ns: {run.state.name}, {run.start} start, "
                f"{run.side} {applied:.3f} ps: Q before {measured['qold'] / vdd:.3f}, end {measured['qend'] / vdd:.3f}, "
                f"peak {measured['qpeak'] / vdd:.3f} VDD, first crossing {crossing} after the first edge, "
                f"falls back {'yes' if measured['back'] > 0.0 else 'no'}: {'pass' if verdict else 'fail'}")
        # judge the pulse and name the runs that bind it
        ordered[pulse] = bracketed(verdicts["wider"], verdicts["narrower"])
        binding = [f"{name} ({start})" for (name, start), verdict in verdicts["narrower"].items() if not verdict]
        failing = [f"{name} ({start})" for (name, start), verdict in verdicts["wider"].items() if not verdict]
        say(f"bench {label} {pulse.name} {pulse.width_ps:.3f} ps at {pulse.transition_ns:g} ns: "
            + ("bracketed" if ordered[pulse] else "NOT bracketed") + f", binds {', '.join(binding) or 'none'}"
            + (f", fails {MARGIN_PS:g} ps wider in {', '.join(failing)}" if failing else ""))
    return ordered


def check_width(kit_name, short, pin, high, transition_ns, width_ps, phases, folder, say=print, **settings):
    """True where every state of one pulse passes MARGIN_PS wider than a stated width in ps and some state fails
    MARGIN_PS narrower."""
    pulse = Pulse(pin, high, transition_ns, width_ps)
    (found,) = run_checks([prepare(kit_name, short, [pulse], phases, folder, say, **settings)], say)
    if isinstance(found, Exception):
        raise found
    return found[pulse]


def library_pulses(path, kit_name, short, say=print):
    """The conditioning phases and the pulses of one cell at the widths the written library gives at the unseen
    transitions."""
    text = Path(path).read_text()
    phases = read_phases(text, Path(path).name)
    role = read_role(kit.read_cell(kit_text(kit_name), cell_name(kit_name, short)))
    pulses = []
    for pin, high in role.pulses():
        point = POINTS[kit_name][role.kind(pin, high)]
        pulses.append(Pulse(pin, high, point, read_width(text, path, kit_name, short, pin, high, point, say)))
    return phases, pulses


# Verdict limits on synthetic runs

VDD = 1.8
STORED = {"late": -1.7e-9, "back": 0.0, "qold": 0.0, "qpeak": VDD, "qend": VDD}
CLEARED = {"late": -1.75e-9, "back": 0.0, "qold": VDD, "qpeak": 0.0, "qend": 0.0}
RISES = State("CLK", False, 0, 1, select="D")
FALLS = State("CLK", False, 1, 0, select="D")
CLOSED = State("RESET_B", False, 1, 0, clock=0, clock_pin="GATE")
OPEN = State("RESET_B", False, 1, 0, clock=1, holds=False, clock_pin="GATE")

LIMITS = [
    ("rise end 0.88", RISES, STORED, {"qend": 0.88 * VDD}, False),
    ("rise end 0.92", RISES, STORED, {"qend": 0.92 * VDD}, True),
    ("rise falls back", RISES, STORED, {"back": 1e-18}, False),
    ("rise crosses just after the window", RISES, STORED, {"late": 1e-15}, False),
    ("rise crosses at the window", RISES, STORED, {"late": 0.0}, True),
    ("fall end 0.12", FALLS, CLEARED, {"qend": 0.12 * VDD}, False),
    ("fall end 0.08", FALLS, CLEARED, {"qend": 0.08 * VDD}, True),
    ("fall rises back", FALLS, CLEARED, {"back": 2e-10}, False),
    ("closed latch follows D back", CLOSED, CLEARED, {"back": 3e-10, "qend": VDD}, False),
    ("open latch peak 0.12", OPEN, CLEARED, {"qpeak": 0.12 * VDD, "back": 3e-10, "qend": VDD}, False),
    ("open latch peak 0.08", OPEN, CLEARED, {"qpeak": 0.08 * VDD, "back": 3e-10, "qend": VDD}, True),
]


@pytest.mark.parametrize("name, state, base, change, expected", LIMITS, ids=[case[0] for case in LIMITS])
def test_verdict_limits(name, state, base, change, expected):
    verdict = judge({**base, **change}, VDD, state)
    print(f"{name}: {'pass' if verdict else 'fail'}")
    assert verdict is expected


def test_q_off_the_old_value_stops_the_run():
    with pytest.raises(BenchError, match="not the old value"):
        judge({**STORED, "qold": 0.5 * VDD}, VDD, RISES)


def test_missing_measure_fails():
    measured = dict(STORED)
    del measured["back"]
    with pytest.raises(BenchError, match="back"):
        judge(measured, VDD, RISES)


def test_missing_instance_measure_fails():
    measured = {f"{name}_{number}": 1.0 for name in MEASURES for number in (1, 2)}
    del measured["late_2"]
    with pytest.raises(BenchError, match="late_2"):
        split(measured, 2, "synthetic", MEASURES)


# Pulse waveforms

@pytest.mark.parametrize("width_ps", [5.0, 200.0, 500.0])
def test_low_pulse_crossings_lie_the_width_apart(width_ps):
    wave = Wave(VDD, 1)
    wave.pulse(1e-9, width_ps * 1e-12, 500e-12, 400e-12, 0.5, 0.5)
    wave.pwl()
    times, levels = (np.array(column) for column in zip(*wave.points))
    low = int(np.argmin(levels))
    # each side of the lowest point is one straight ramp
    falling = np.interp(0.5 * VDD, levels[:low + 1][::-1], times[:low + 1][::-1])
    rising = np.interp(0.5 * VDD, levels[low:], times[low:])
    print(f"{width_ps} ps: lowest {levels[low]:.4f} V, crossings {(rising - falling) / 1e-12:.4f} ps apart")
    assert abs((rising - falling) / 1e-12 - width_ps) < 1e-6
    assert levels[-1] == VDD


@pytest.mark.parametrize("width_ps, rise, fall", [(5.0, 0.5, 0.5), (200.0, 0.6, 0.4), (500.0, 0.4, 0.6)])
def test_high_pulse_crossings_lie_the_width_apart(width_ps, rise, fall):
    wave = Wave(VDD, 0)
    wave.pulse(1e-9, width_ps * 1e-12, 400e-12, 500e-12, rise, 1 - fall)
    wave.pwl()
    times, levels = (np.array(column) for column in zip(*wave.points))
    top = int(np.argmax(levels))
    # each side of the highest point is one straight ramp
    rising = np.interp(rise * VDD, levels[:top + 1], times[:top + 1])
    falling = np.interp(fall * VDD, levels[top:][::-1], times[top:][::-1])
    print(f"{width_ps} ps, thresholds {rise:g} and {fall:g}: highest {levels[top]:.4f} V, "
          f"crossings {(falling - rising) / 1e-12:.4f} ps apart")
    assert abs((falling - rising) / 1e-12 - width_ps) < 1e-6
    assert levels[top] > max(rise, fall) * VDD and levels[-1] == 0.0


def test_a_pulse_short_of_its_thresholds_fails():
    # rise threshold 0.4 and fall threshold 0.6: the ramps meet before the falling one reaches 0.6
    with pytest.raises(BenchError, match="does not cross"):
        Wave(VDD, 0).pulse(1e-9, 5e-12, 400e-12, 400e-12, 0.4, 0.4)


# The starts comment

PULSE_LINE = ("/* starts: every pulse width is the worse of the first clock edge after the DC operating point and a conditioned "
              "start, after one clock cycle whose active phase lasts {active} ns and whose rest {rest} ns */")


def library_text(comment):
    return HEADER.read_text().replace("/* pulse starts */", comment)


def test_phases_are_read_from_the_header():
    phases = read_phases(library_text(PULSE_LINE.format(active="1000", rest="5")), "stated")
    print(phases)
    assert phases == Phases(1000.0, 5.0)
    assert read_phases(library_text(PULSE_LINE.format(active="2.5e+03", rest="0.5")), "stated") == Phases(2500.0, 0.5)
    wrapped = PULSE_LINE.format(active="1000", rest="5").replace(" whose rest", "\n   whose rest")
    assert read_phases(library_text(wrapped), "wrapped") == Phases(1000.0, 5.0)


GARBLED = [
    ("absent", ""),
    ("from the first clock edge alone",
     "/* starts: every pulse width from the first clock edge after the DC operating point alone */"),
    ("phase without a number", PULSE_LINE.format(active="long", rest="5")),
    ("phase without its unit", PULSE_LINE.format(active="1000", rest="5").replace("5 ns */", "5 */")),
    ("cut short", PULSE_LINE.format(active="1000", rest="5")[:120]),
    ("cut short after a full one",
     PULSE_LINE.format(active="1000", rest="5") + "\n" + PULSE_LINE.format(active="500", rest="5")[:120]),
    ("phase of zero", PULSE_LINE.format(active="0", rest="5")),
    ("stated twice", PULSE_LINE.format(active="1000", rest="5") + "\n" + PULSE_LINE.format(active="500", rest="5")),
    ("stated again indented",
     PULSE_LINE.format(active="1000", rest="5") + "\n  " + PULSE_LINE.format(active="500", rest="5")),
]


@pytest.mark.parametrize("name, comment", GARBLED, ids=[case[0] for case in GARBLED])
def test_a_missing_or_garbled_starts_comment_fails(name, comment):
    with pytest.raises(BenchError) as error:
        read_phases(library_text(comment), name)
    print(error.value)


def test_the_constraint_starts_line_is_not_read_for_pulses():
    text = library_text("")
    assert "/* starts: every constraint is" in text
    with pytest.raises(BenchError, match="no starts of the pulse widths"):
        read_phases(text, "constraints only")


# The sequence before the pulse

@pytest.mark.parametrize("short", ["dfrtp_1", "dfrtn_1", "dlrtp_1", "dfstp_2"])
def test_the_cycle_runs_before_the_sequence_of_the_dc_start(short, tmp_path):
    kit_cell = load_kit("hd", short, tmp_path)
    role = kit_cell.role
    phases = Phases(1000.0, 5.0)
    slot = SLOT_NS * 1e-9
    for pin, high in role.pulses():
        for state in states(role, pin, high):
            pulse_start = max(earliest_pulse(kit_cell, state, start, phases) for start in STARTS)
            conditioned = timed(kit_cell, sequence(role, state, "conditioned", phases)[1], pulse_start)
            plain = timed(kit_cell, sequence(role, state, "dc", phases)[1], pulse_start)
            moments = [moment for moment, *_ in conditioned] + [pulse_start]
            print(f"{short} {pin} {'high' if high else 'low'} {state.name}: "
                  + ", ".join(f"{found_pin}={level} at {moment / 1e-9:.4f} ns" for moment, found_pin, level, _ in conditioned)
                  + f", pulse at {pulse_start / 1e-9:.4f} ns")
            assert all(later > earlier for earlier, later in zip(moments, moments[1:])), "the edges' times must increase"

            # release, then the clock busy for the active phase and idle for the rest
            (release, *_), (active, clock, busy, to_busy), (rest, _, idle, to_idle), (stored, _, storing, _) = conditioned[:4]
            assert (clock, busy, idle, storing) == (role.clock, role.busy, role.idle, role.busy)
            assert release >= LEAD_NS * 1e-9 - 1e-15 and abs(active - release - slot) < 1e-15
            assert abs(rest - (active + to_busy) - phases.active_ns * 1e-9) < 1e-15
            assert abs(stored - (rest + to_idle) - phases.rest_ns * 1e-9) < 1e-15

            # the DC start's release one slot before the storing edge, then the same edges up to the pulse
            assert plain[0][1:3] == (role.pin, 1) and abs(plain[1][0] - plain[0][0] - slot) < 1e-15
            assert conditioned[3:] == plain[1:], "both starts must share the edges from the storing one on"
            assert abs(pulse_start - conditioned[-1][0] - slot) < 1e-15


# Roles of the kit's cells

def test_roles_and_states_of_every_kind(tmp_path):
    expected = {"dfrtp_1": ("CLK", 1, "RESET_B", 0, 6), "dfstp_2": ("CLK", 1, "SET_B", 1, 6),
                "dfrtn_1": ("CLK_N", 0, "RESET_B", 0, 6), "dlrtp_1": ("GATE", 1, "RESET_B", 0, 4),
                "sdfrtp_1": ("CLK", 1, "RESET_B", 0, 10)}
    for short, (clock, busy, pin, forced, count) in expected.items():
        role = read_role(kit.read_cell(kit_text("hd"), cell_name("hd", short)))
        found = [state for pulse in role.pulses() for state in states(role, *pulse)]
        print(f"{short}: {role}, {len(found)} states: {', '.join(state.name for state in found)}")
        assert (role.clock, role.busy, role.pin, role.forced, len(found)) == (clock, busy, pin, forced, count)
    latch = read_role(kit.read_cell(kit_text("hd"), cell_name("hd", "dlrtp_1")))
    assert latch.pulses() == [("GATE", True), ("RESET_B", False)]
    assert [state.holds for state in states(latch, "RESET_B", False)] == [True, False], "the open latch follows D again"


# Written libraries

@pytest.fixture(scope="module")
def written_checks(request, tmp_path_factory):
    """{(kit, cell): (verdicts or the error, lines)} of every selected cell against the committed library, all
    decks WORKERS at a time."""
    selected = [tuple(item.callspec.params[name] for name in ("kit_name", "short")) for item in request.session.items
                if getattr(item, "originalname", None) == "test_written_widths_work_2ps_wider_and_fail_2ps_narrower"]
    root = tmp_path_factory.mktemp("written")
    messages = []

    def say(line):
        print(line, flush=True)
        messages.append(line)

    # read every library and lay out the decks
    found, checks = {}, {}
    for kind in selected:
        try:
            phases, pulses = library_pulses(committed(kind[0], CRITERION), *kind, say=say)
            checks[kind] = prepare(*kind, pulses, phases, root / "_".join(kind), say=say)
        except Exception as error:
            found[kind] = error

    # run them all
    started = time.monotonic()
    found.update(zip(checks, run_checks(list(checks.values()), say=say)))
    say(f"bench: {len(checks)} cells in {time.monotonic() - started:.1f} s")
    return {kind: (found[kind], [line for line in messages
                                 if line.startswith((f"bench {kind[0]} {kind[1]} ", f"bench {kind[0]} {kind[1]}:", "bench: "))])
            for kind in selected}


@pytest.mark.parametrize("kit_name, short", WRITTEN, ids=[f"{kit_name}-{short}" for kit_name, short in WRITTEN])
def test_written_widths_work_2ps_wider_and_fail_2ps_narrower(kit_name, short, written_checks):
    verdicts, lines = written_checks[(kit_name, short)]
    print("\n".join(lines))
    if isinstance(verdicts, Exception):
        raise verdicts
    assert all(verdicts.values()), f"verdicts out of order: {verdicts}"
