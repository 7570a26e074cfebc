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
from functools import partial
from pathlib import Path

import pytest

import bench_common as common
from bench_common import (CORNER, PHASE, STARTS, WRITTEN, BenchError, Phases, StartsComment, bracketed, committed,
                          deck_text, port_nodes, pwl, simulate, split)
from lirem import kit
from lirem.liberty.table import bilinear

BENCH = Path("tests/cases/constraint_bench.sp")
INSTANCE = Path("tests/cases/constraint_instance.sp")
FAULT = Path("tests/faults/exchanged_recovery_removal.patch")
CRITERIA = ("passfail", "pushout10")

# Unseen points as (clock transition, release transition) in ns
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

# Gear at reltol 1e-6 follows the subthreshold charging of the floating stack nodes over the conditioning cycle at
# steps up to 10 ns. On hd dfrtp_1, dfstp_2, dfrtn_1 and dlrtp_1 and hdll dfrtp_1 and dlrtp_1 its verdicts agreed
# with Lirem's 1 ps step decks from 0.1 ps either side of their boundaries (hdll dlrtp_1 pushout removal from 0.2 ps),
# in about half the time of reltol 1e-7 at steps up to 1 ns.
RELTOL = 1e-6
MAX_STEP_NS = 10.0
PRINT_STEP_NS = 0.01

MEASURES = ("tclk", "trelease", "tq", "tlast", "skew", "delay", "back", "qbefore", "qend", "qpeak")
VERDICT_MEASURES = ("skew", "delay", "back", "qend", "qpeak")


def state_name(level, start):
    return f"{level} {start}" if level else start


# Starts stated by the library

# The pulse widths state their own start in a comment of the same kind, which is not read here.
CONSTRAINT_STARTS = StartsComment(
    subject="constraint", owner="its constraints", unknown="the phases of the conditioned start are unknown",
    sentence="is the worse of the DC operating point and a conditioned start, (?:after )?one clock cycle under the "
             rf"asserted pin whose active phase lasts {PHASE} ns and whose rest {PHASE} ns"
             "(?: before the measured sequence)?")

read_phases = partial(common.read_phases, starts=CONSTRAINT_STARTS)


# Verdicts

def judge(arc, measured, vdd, fraction=None, reference=None, from_release=False):
    """True where a run meets the criterion. measured holds the .meas results in volts and seconds: levels on the
    stored scale (0 forced, VDD stored), the delay to Q's first crossing of half the supply from the clock edge, and
    back, the time from that crossing to its last. A latch's delay runs from the release."""
    missing = [name for name in VERDICT_MEASURES if measured.get(name) is None]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    end = measured["qend"] / vdd
    peak = measured["qpeak"] / vdd
    if arc == "recovery":
        # the level starts forced, so a first crossing of half that is also the last never fell back
        passes = end >= 1 - END_BAND and measured["back"] <= 0.0
        if fraction is not None:
            if reference is None:
                raise BenchError("a pushout verdict needs the reference delay")
            passes = passes and delay_of(measured, from_release) <= (1 + fraction) * reference
        return passes
    if arc == "removal":
        passes = end <= END_BAND and peak < HALF
        if fraction is not None:
            passes = passes and peak <= fraction
        return passes
    raise BenchError(f"unknown arc {arc}")


def delay_of(measured, from_release=False):
    return measured["delay"] - (measured["skew"] if from_release else 0.0)


# Kit inputs

class Role(common.Role):
    @property
    def clock_rises(self):
        """The flop's active edge, the latch's closing edge."""
        return bool(self.busy) != self.latch

    @property
    def levels(self):
        """{SCE level or None: {data pin: level}}."""
        stored = 1 - self.forced
        if self.data == ("D",):
            return {None: {"D": stored}}
        # the selected input carries the value to store and the other its opposite
        return {"sce0": {"SCE": 0, "D": stored, "SCD": 1 - stored}, "sce1": {"SCE": 1, "SCD": stored, "D": 1 - stored}}


class KitCell(common.KitCell):
    @property
    def active_edge(self):
        return "rise" if self.role.clock_rises else "fall"

    @property
    def back_edge(self):
        return "fall" if self.role.clock_rises else "rise"

    def seconds(self, value):
        return value * self.header["time_unit_si"]

    def timing_type(self, arc):
        return f"{arc}_{'rising' if self.role.clock_rises else 'falling'}"

    def grid(self):
        """Index values of the kit's recovery and removal tables, in library units."""
        first, second = set(), set()
        for arc in self.cell["arcs"]:
            if (arc["pin"] == self.role.pin and arc["related_pin"] == self.role.clock
                    and arc["timing_type"] in (self.timing_type("recovery"), self.timing_type("removal"))):
                first.update(arc["tables"]["rise_constraint"]["index_1"])
                second.update(arc["tables"]["rise_constraint"]["index_2"])
        if not first or not second:
            raise BenchError(f"{self.cell['name']}: the kit has no recovery or removal table")
        return sorted(first), sorted(second)

    def shortest(self, axis):
        """Smallest kit transition of the clock (0) or the release (1), in ns."""
        return self.seconds(min(self.grid()[axis])) / 1e-9

    def longest(self, axis):
        """Largest kit transition of the clock (0) or the release (1), in ns."""
        return self.seconds(max(self.grid()[axis])) / 1e-9


load_kit = partial(common.load_kit, kind=KitCell, role=Role)


# Written library

def library_tables(path, kit_cell):
    """{arc: rise_constraint table of the asynchronous pin against the clock, or None where the library leaves the
    arc out}."""
    cell = kit.read_cell(Path(path).read_text(), kit_cell.cell["name"])
    found = {}
    for arc in ("recovery", "removal"):
        tables = [entry["tables"]["rise_constraint"] for entry in cell["arcs"]
                  if entry["pin"] == kit_cell.role.pin and entry["related_pin"] == kit_cell.role.clock
                  and entry["timing_type"] == kit_cell.timing_type(arc) and "rise_constraint" in entry["tables"]]
        if len(tables) > 1:
            raise BenchError(f"{path}: {len(tables)} {kit_cell.timing_type(arc)} tables")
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
    for arc, table in library_tables(path, kit_cell).items():
        if table is None:
            values[arc] = None
            continue
        if not (clear_of(x, table["index_1"] + kit_first) and clear_of(y, table["index_2"] + kit_second)):
            raise BenchError(f"{path}: ({point[0]:g}, {point[1]:g}) ns lies on an index value of the {arc} table or of the kit")
        values[arc] = bilinear(table["index_1"], table["index_2"], table["values"], x, y) * unit / 1e-12
    return values


# Waveforms

def cycle(idle, busy, ramps, active, rest, lead):
    """Points (s, level) of the clock's conditioning cycle and the time it ends: from its idle level through the
    active edge, active seconds at the level after it, back through the opposite edge, and rest seconds at the
    idle level. ramps: (to busy, to idle) in seconds."""
    to_busy, to_idle = ramps
    points = [(0.0, idle), (lead, idle), (lead + to_busy, busy), (lead + to_busy + active, busy),
              (lead + to_busy + active + to_idle, idle)]
    return points, points[-1][0] + rest


@dataclass(frozen=True)
class Stimulus:
    level: str               # SCE level of a scan flop, else None
    start: str               # dc or conditioned
    skew_ps: float           # release minus clock edge, each at its input threshold
    release_ns: float        # release transition

    @property
    def state(self):
        return state_name(self.level, self.start)


@dataclass
class Timing:
    clock: list              # PWL points (s, level) of the clock
    release: list
    sequence: float          # time the measured sequence starts
    first_edge: float        # start of its earlier ramp


class Layout:
    """The clock and release of every instance of one cell: a conditioned instance makes its cycle first, and the
    measured sequence follows, its clock edge crossing the threshold at a time that every cell of a deck shares."""

    def __init__(self, kit_cell, clock_ns, phases):
        self.kit_cell = kit_cell
        active, back = kit_cell.active_edge, kit_cell.back_edge
        self.idle, self.busy = (0, 1) if kit_cell.role.clock_rises else (1, 0)
        self.clock_ramp = kit_cell.ramp(clock_ns, active)
        self.clock_half = self.clock_ramp * kit_cell.crossing(active)
        fast = kit_cell.shortest(0)
        self.cycle, end = cycle(self.idle, self.busy, (kit_cell.ramp(fast, active), kit_cell.ramp(fast, back)),
                                phases.active_ns * 1e-9, phases.rest_ns * 1e-9, LEAD_NS * 1e-9)
        self.sequence = {"dc": 0.0, "conditioned": end}

    def release_ramp(self, stimulus):
        return self.kit_cell.ramp(stimulus.release_ns, "rise")

    def earliest(self, stimuli):
        """The earliest clock threshold time that leaves every instance's earlier ramp LEAD_NS after its sequence
        starts."""
        return max(self.sequence[stimulus.start] + LEAD_NS * 1e-9
                   + max(self.clock_half, self.release_ramp(stimulus) * self.kit_cell.crossing("rise") - stimulus.skew_ps * 1e-12)
                   for stimulus in stimuli)

    def timing(self, stimulus, edge):
        clock_start = edge - self.clock_half
        ramp = self.release_ramp(stimulus)
        release_start = edge + stimulus.skew_ps * 1e-12 - ramp * self.kit_cell.crossing("rise")
        if release_start < self.sequence[stimulus.start] or clock_start < self.sequence[stimulus.start]:
            raise BenchError(f"{stimulus.state}: the measured edges begin before the sequence")
        clock = (self.cycle if stimulus.start == "conditioned" else [(0.0, self.idle)])
        clock = clock + [(clock_start, self.idle), (clock_start + self.clock_ramp, self.busy)]
        release = [(0.0, 0), (release_start, 0), (release_start + ramp, 1)]
        return Timing(clock, release, self.sequence[stimulus.start], min(clock_start, release_start))


def volts(points, vdd):
    return [(moment, level * vdd) for moment, level in points]


# Decks

def deck(kit_cell, title, clock_ns, stimuli, phases):
    """One transient with every stimulus as an instance of its own, numbered from 1 in the order given."""
    vdd = kit_cell.vdd
    role = kit_cell.role
    layout = Layout(kit_cell, clock_ns, phases)
    edge = layout.earliest(stimuli)
    timings = [layout.timing(stimulus, edge) for stimulus in stimuli]
    window = max(max(timing.clock[-1][0], timing.release[-1][0]) for timing in timings) + TAIL_NS * 1e-9

    block = string.Template(INSTANCE.read_text())
    instances = []
    for number, (stimulus, timing) in enumerate(zip(stimuli, timings), 1):
        levels = role.levels[stimulus.level]
        nodes = {role.clock: f"clk_{number}", role.pin: f"release_{number}", "Q": f"q_{number}"}
        nodes.update({pin: f"{pin.lower()}_{number}" for pin in levels})
        label = f"{stimulus.state} start, {role.pin} {stimulus.release_ns:g} ns, release {stimulus.skew_ps:+.3f} ps after {role.clock}"
        sources = [f"v{pin.lower()}_{number} {pin.lower()}_{number} 0 {level * vdd:g}" for pin, level in sorted(levels.items())]
        instances.append(block.substitute(
            number=number, label=label, clock=pwl(volts(timing.clock, vdd)), release=pwl(volts(timing.release, vdd)),
            data="\n".join(sources), ports=port_nodes(kit_cell, nodes), cell=kit_cell.cell["name"],
            load=f"{kit_cell.load():.6g}", stored_from=f"q_{number} 0 1" if role.forced == 0 else f"vpwr q_{number} 1",
            clock_threshold=f"{kit_cell.threshold(kit_cell.active_edge) * vdd:g}", clock_edge=kit_cell.active_edge,
            release_threshold=f"{kit_cell.threshold('rise') * vdd:g}", sequence=f"{timing.sequence:.12e}",
            first_edge=f"{timing.first_edge:.12e}", window=f"{window:.12e}"))

    return deck_text(BENCH, kit_cell, title, instances, window, RELTOL, half=f"{HALF * vdd:g}",
                     marker=f"{window + 1e-12:.12e}", print_step=f"{PRINT_STEP_NS * 1e-9:g}",
                     max_step=f"{MAX_STEP_NS * 1e-9:g}")


# Checks

@dataclass(frozen=True)
class Run:
    criterion: str           # passfail or pushout10, or reference
    arc: str
    side: str                # safe or unsafe against the stated value, or ahead for the reference
    stimulus: Stimulus


def plan_runs(kit_cell, stated, release_ns):
    """Runs MARGIN_PS either side of every stated boundary in every state, and one pushout reference a level."""
    role = kit_cell.role
    runs = []
    for criterion, values in stated.items():
        for arc, value in values.items():
            if value is None:
                continue
            boundary = -value if arc == "recovery" else value
            # recovery stores on the early side of its boundary, removal keeps Q forced on the late side
            sense = 1 if arc == "recovery" else -1
            sides = {"safe": boundary - sense * MARGIN_PS, "unsafe": boundary + sense * MARGIN_PS}
            for level in role.levels:
                for start in STARTS:
                    for side, skew in sides.items():
                        runs.append(Run(criterion, arc, side, Stimulus(level, start, round(skew, 6), release_ns)))
    if any(FRACTIONS[criterion] is not None and values.get("recovery") is not None for criterion, values in stated.items()):
        # a latch's delay runs from its release, so its reference keeps the point's release ramp; a flop's is the
        # settled clock-to-Q, which the kit's slowest release ramp leaves 5 ns ahead of the clock
        reference_ns = release_ns if role.latch else kit_cell.longest(1)
        runs += [Run("reference", "recovery", "ahead", Stimulus(level, "dc", REFERENCE_SKEW_NS * 1000, reference_ns))
                 for level in role.levels]
    return runs


def check_values(kit_name, short, stated, phases, folder, say=print):
    """{(criterion, arc): True where every state passes MARGIN_PS on the safe side of the stated value and some state
    fails MARGIN_PS on the unsafe side}. stated: {criterion: {arc: value in ps, or None}}."""
    clock_ns, release_ns = POINTS[kit_name]
    kit_cell = load_kit(kit_name, short, folder)
    runs = plan_runs(kit_cell, stated, release_ns)
    if not runs:
        raise BenchError(f"{kit_name} {short}: nothing to check")

    # one deck a SCE level, one instance a stimulus
    measured = {}
    for level in kit_cell.role.levels:
        stimuli = list(dict.fromkeys(run.stimulus for run in runs if run.stimulus.level == level))
        title = (f"{kit_cell.cell['name']} recovery and removal at ({clock_ns:g}, {release_ns:g}) ns, {len(stimuli)} instances"
                 + (f", {level}" if level else ""))
        where = Path(folder) / (level or "deck")
        started = time.monotonic()
        text = deck(kit_cell, title, clock_ns, stimuli, phases)
        results = split(simulate(text, where), len(stimuli), where, MEASURES)
        say(f"bench {kit_name} {short}: deck{f' {level}' if level else ''} of {len(stimuli)} instances in "
            f"{time.monotonic() - started:.1f} s")
        measured.update(zip(stimuli, results))
    return judge_cell(kit_cell, stated, runs, measured, say)


def judge_cell(kit_cell, stated, runs, measured, say):
    role = kit_cell.role
    vdd = kit_cell.vdd
    label = f"{kit_cell.kit_name} {kit_cell.short}"
    clock_ns, release_ns = POINTS[kit_cell.kit_name]
    for criterion, values in stated.items():
        for arc, value in values.items():
            if value is None:
                say(f"bench {label}: {criterion} {arc} is left out of the library")

    # check the skew that ngspice applied and the start that each instance had
    for stimulus, values in measured.items():
        applied = values["skew"] / 1e-12
        if abs(applied - stimulus.skew_ps) > SKEW_TOLERANCE_PS:
            raise BenchError(f"{label} {stimulus.state}: skew {applied:+.3f} ps where {stimulus.skew_ps:+.3f} ps was set")
        if values["qbefore"] / vdd > END_BAND:
            raise BenchError(f"{label} {stimulus.state}: Q reaches {values['qbefore'] / vdd:.3f} of the stored level before "
                             f"the measured edges, where the start must leave it forced")

    # take the reference delay of each level
    references = {}
    origin = "release" if role.latch else "clock"
    for run in runs:
        if run.criterion != "reference":
            continue
        values = measured[run.stimulus]
        if not judge("recovery", values, vdd):
            raise BenchError(f"{label}: the reference run of {run.stimulus.state} did not store the data")
        references[run.stimulus.level] = delay_of(values, role.latch)
        say(f"bench {label}: {run.stimulus.state} reference {origin}-to-Q {references[run.stimulus.level] / 1e-12:.2f} ps, "
            f"{role.pin} {run.stimulus.release_ns:g} ns, release {run.stimulus.skew_ps / 1000:+g} ns")

    # judge every run and each arc's two sides
    ordered = {}
    for criterion, values in stated.items():
        fraction = FRACTIONS[criterion]
        for arc, value in values.items():
            if value is None:
                continue
            verdicts = {"safe": {}, "unsafe": {}}
            for run in runs:
                if (run.criterion, run.arc) != (criterion, arc):
                    continue
                result = measured[run.stimulus]
                reference = references.get(run.stimulus.level) if fraction is not None and arc == "recovery" else None
                verdict = judge(arc, result, vdd, fraction, reference, role.latch)
                verdicts[run.side][run.stimulus.state] = verdict
                stored = result["qend"] / vdd >= 1 - END_BAND
                say(f"bench {label}: {criterion} {arc} {run.stimulus.state} {run.side} skew {result['skew'] / 1e-12:+.3f} ps: "
                    f"Q end {result['qend'] / vdd:.3f}, peak {result['qpeak'] / vdd:.3f} of the stored level, "
                    + ("" if result["back"] <= 0.0 else f"falls back {result['back'] / 1e-12:.2f} ps after crossing half, ")
                    + f"{origin}-to-Q {f'{delay_of(result, role.latch) / 1e-12:.2f} ps' if stored else '-'}: "
                    f"{'pass' if verdict else 'fail'}")
            ordered[(criterion, arc)] = bracketed(verdicts["safe"], verdicts["unsafe"])
            binding = [state for state, verdict in verdicts["unsafe"].items() if not verdict]
            failing = [state for state, verdict in verdicts["safe"].items() if not verdict]
            say(f"bench {label}: {criterion} {arc} {value:+.3f} ps at ({clock_ns:g}, {release_ns:g}) ns: "
                + ("bracketed" if ordered[(criterion, arc)] else "NOT bracketed")
                + f", binding start {', '.join(binding) or 'none'}"
                + (f", fails on the safe side in {', '.join(failing)}" if failing else ""))
    return ordered


def check_libraries(paths, kit_name, short, folder, say=print):
    """check_values at the values that the written libraries ({criterion: path}) give at the unseen point, from the
    start that their header comment states."""
    phases = {criterion: read_phases(Path(path).read_text(), Path(path).name) for criterion, path in paths.items()}
    if len(set(phases.values())) != 1:
        raise BenchError(f"{kit_name}: the libraries state different conditioning phases: {phases}")
    (stated_phases,) = set(phases.values())
    say(f"bench {kit_name} {short}: conditioned start with {stated_phases.active_ns:g} ns active, {stated_phases.rest_ns:g} ns at rest")
    kit_cell = load_kit(kit_name, short, folder)
    stated = {criterion: read_point(path, kit_cell, POINTS[kit_name]) for criterion, path in paths.items()}
    return check_values(kit_name, short, stated, stated_phases, folder, say)


# Verdict limits on synthetic runs

VDD = 1.8
STORED = {"skew": 0.2e-9, "delay": 0.3e-9, "back": 0.0, "qend": 1.0 * VDD, "qpeak": 1.0 * VDD}
FORCED = {"skew": 0.2e-9, "delay": 2.0e-9, "back": 0.0, "qend": 0.0, "qpeak": 0.02 * VDD}
REFERENCE = 0.3e-9

LIMITS = [
    ("recovery end 0.88", "recovery", STORED, {"qend": 0.88 * VDD}, None, False, False),
    ("recovery end 0.92", "recovery", STORED, {"qend": 0.92 * VDD}, None, False, True),
    ("recovery crosses half again 1e-18 s later", "recovery", STORED, {"back": 1e-18}, None, False, False),
    ("recovery crosses half once", "recovery", STORED, {"back": 0.0}, None, False, True),
    ("removal end 0.12", "removal", FORCED, {"qend": 0.12 * VDD}, None, False, False),
    ("removal end 0.08", "removal", FORCED, {"qend": 0.08 * VDD}, None, False, True),
    ("removal peak 0.52", "removal", FORCED, {"qpeak": 0.52 * VDD}, None, False, False),
    ("removal peak 0.48", "removal", FORCED, {"qpeak": 0.48 * VDD}, None, False, True),
    ("pushout delay ratio 1.11", "recovery", STORED, {"delay": 1.11 * REFERENCE}, 0.10, False, False),
    ("pushout delay ratio 1.09", "recovery", STORED, {"delay": 1.09 * REFERENCE}, 0.10, False, True),
    ("latch pushout from the release 1.11", "recovery", STORED, {"delay": 0.2e-9 + 1.11 * REFERENCE}, 0.10, True, False),
    ("latch pushout from the release 1.09", "recovery", STORED, {"delay": 0.2e-9 + 1.09 * REFERENCE}, 0.10, True, True),
    ("pushout peak 0.11", "removal", FORCED, {"qpeak": 0.11 * VDD}, 0.10, False, False),
    ("pushout peak 0.09", "removal", FORCED, {"qpeak": 0.09 * VDD}, 0.10, False, True),
]


@pytest.mark.parametrize("name, arc, base, change, fraction, latch, expected", LIMITS, ids=[case[0] for case in LIMITS])
def test_verdict_limits(name, arc, base, change, fraction, latch, expected):
    verdict = judge(arc, {**base, **change}, VDD, fraction, REFERENCE if fraction else None, latch)
    print(f"{name}: {'pass' if verdict else 'fail'}")
    assert verdict is expected


def test_missing_measure_fails():
    measured = dict(STORED)
    del measured["back"]
    with pytest.raises(BenchError, match="back"):
        judge("recovery", measured, VDD)


def test_missing_instance_measure_fails():
    measured = {f"{name}_{number}": 1.0 for name in MEASURES for number in (1, 2)}
    del measured["qpeak_2"]
    with pytest.raises(BenchError, match="qpeak_2"):
        split(measured, 2, "synthetic", MEASURES)


# The starts comment

HEADER = Path("tests/cases/header_starts.lib")
PLAIN = ("/* starts: every constraint is the worse of the DC operating point and a conditioned start, one clock cycle under the "
         "asserted pin whose active phase lasts {active} ns and whose rest {rest} ns before the measured sequence */")
AFTER = ("/* starts: every constraint is the worse of the DC operating point and a conditioned start, after one clock cycle "
         "under the asserted pin whose active phase lasts {active} ns and whose rest {rest} ns */")
PULSES = ("/* starts: every pulse width is the worse of the first clock edge after the DC operating point and a conditioned "
          "start, after one clock cycle whose active phase lasts 20 ns and whose rest 5 ns */")


def library_text(comment):
    return HEADER.read_text().replace("/* starts */", comment)


STATED = [
    ("as specified", PLAIN.format(active="1000", rest="5"), Phases(1000.0, 5.0)),
    ("after the cycle", AFTER.format(active="1000", rest="5"), Phases(1000.0, 5.0)),
    ("beside the pulse widths' own", PULSES + "\n" + PLAIN.format(active="2.5e+03", rest="0.5"), Phases(2500.0, 0.5)),
    ("over two lines", PLAIN.format(active="1000", rest="5").replace(" whose rest", "\n   whose rest"), Phases(1000.0, 5.0)),
]


@pytest.mark.parametrize("name, comment, expected", STATED, ids=[case[0] for case in STATED])
def test_phases_are_read_from_the_header(name, comment, expected):
    phases = read_phases(library_text(comment), name)
    print(f"{name}: {phases}")
    assert phases == expected


GARBLED = [
    ("absent", ""),
    ("only the pulse widths' starts", PULSES),
    ("from the DC operating point alone", "/* starts: every constraint from the DC operating point alone */"),
    ("phase without a number", PLAIN.format(active="long", rest="5")),
    ("phase without its unit", PLAIN.format(active="1000", rest="5").replace("5 ns before", "5 before")),
    ("phase of zero", PLAIN.format(active="0", rest="5")),
    ("negative rest", PLAIN.format(active="1000", rest="-5")),
    ("stated twice", PLAIN.format(active="1000", rest="5") + "\n" + PLAIN.format(active="500", rest="5")),
    ("cut short after a full one",
     PLAIN.format(active="1000", rest="5") + "\n" + PLAIN.format(active="500", rest="5")[:120]),
]


@pytest.mark.parametrize("name, comment", GARBLED, ids=[case[0] for case in GARBLED])
def test_a_missing_or_garbled_starts_comment_fails(name, comment):
    with pytest.raises(BenchError) as error:
        read_phases(library_text(comment), name)
    print(error.value)


def test_a_starts_comment_inside_the_library_group_is_not_read():
    inside = PLAIN.format(active="1000", rest="5")
    text = HEADER.read_text().replace("/* starts */", "").replace("    time_unit", f"    {inside}\n    time_unit")
    with pytest.raises(BenchError, match="states no starts"):
        read_phases(text, "inside")


# The conditioning cycle

def deck_wave(text, name):
    """PWL points (s, V) of one source of a deck."""
    found = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", text, re.M)
    if not found:
        raise BenchError(f"no source {name} in the deck")
    numbers = [float(value) for value in found[1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


CYCLES = [("dfrtp_1", Phases(1000.0, 5.0)), ("dfrtn_1", Phases(1000.0, 5.0)), ("dlrtp_1", Phases(20.0, 2.0))]


@pytest.mark.parametrize("short, phases", CYCLES, ids=[short for short, _ in CYCLES])
def test_the_cycle_runs_before_the_measured_edges(short, phases, tmp_path):
    kit_cell = load_kit("hd", short, tmp_path)
    stimuli = [Stimulus(None, "conditioned", 150.0, 0.2), Stimulus(None, "dc", 150.0, 0.2)]
    text = deck(kit_cell, "cycle", 0.03, stimuli, phases)
    vdd = kit_cell.vdd
    conditioned, plain = deck_wave(text, "vclk_1"), deck_wave(text, "vclk_2")
    idle, busy = (0, vdd) if kit_cell.role.clock_rises else (vdd, 0)
    print(f"{short}: {kit_cell.role.clock} {[(round(moment / 1e-9, 4), level) for moment, level in conditioned]}")
    moments = [moment for moment, _ in conditioned]
    assert all(later > earlier for earlier, later in zip(moments, moments[1:])), "the clock's times must increase"
    assert [level for _, level in conditioned] == [idle, idle, busy, busy, idle, idle, busy]

    # phases as stated, the measured edges after the rest
    active = conditioned[3][0] - conditioned[2][0]
    rest = conditioned[5][0] - conditioned[4][0]
    assert abs(active - phases.active_ns * 1e-9) < 1e-15, f"active phase {active / 1e-9:.6f} ns"
    assert phases.rest_ns * 1e-9 <= rest <= (phases.rest_ns + 2 * LEAD_NS) * 1e-9, f"rest {rest / 1e-9:.6f} ns"
    sequence = float(re.search(r"^\.meas tran tclk_1 .* from=(\S+)", text, re.M)[1])
    assert abs(sequence - conditioned[4][0] - phases.rest_ns * 1e-9) < 1e-15
    release = deck_wave(text, "vrelease_1")
    assert min(conditioned[5][0], release[1][0]) >= sequence + LEAD_NS * 1e-9 - 1e-15

    # the DC start holds its clock idle, and both measured sequences coincide
    assert plain[:2] == [(0.0, idle), conditioned[5]] and plain[-1] == conditioned[-1]
    assert release == deck_wave(text, "vrelease_2")


# Committed libraries

def check_committed(kit_name, short, folder):
    """(verdicts, report lines) of one cell against both committed libraries."""
    lines = []
    paths = {criterion: committed(kit_name, criterion) for criterion in CRITERIA}
    try:
        return check_libraries(paths, kit_name, short, folder, say=lines.append), lines
    except Exception as error:
        error.lines = lines
        raise


@pytest.fixture(scope="module")
def written_checks(request, tmp_path_factory):
    """The checks of every selected cell, WORKERS decks at a time, the scan flops first because they run longest."""
    selected = [(item.callspec.params["kit_name"], item.callspec.params["short"]) for item in request.session.items
                if getattr(item, "originalname", None) == "test_bench_brackets_the_written_values"]
    root = tmp_path_factory.mktemp("written")
    pool = ThreadPoolExecutor(WORKERS)
    futures = {kind: pool.submit(check_committed, *kind, root / "_".join(kind))
               for kind in sorted(selected, key=lambda kind: not kind[1].startswith("sdf"))}
    yield futures
    pool.shutdown(cancel_futures=True)


@pytest.mark.parametrize("kit_name, short", WRITTEN, ids=[f"{kit_name}-{short}" for kit_name, short in WRITTEN])
def test_bench_brackets_the_written_values(kit_name, short, written_checks):
    try:
        ordered, lines = written_checks[(kit_name, short)].result()
    except Exception as error:
        print("\n".join(getattr(error, "lines", [])))
        raise
    print("\n".join(lines))
    assert {("passfail", "recovery"), ("passfail", "removal")} <= set(ordered), "a pass-fail library must hold recovery and removal"
    assert any(criterion == "pushout10" for criterion, _ in ordered), "the pushout library leaves out both arcs"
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

    print("bench hd dfrtp_1: the tables of the faulty library are exchanged")
    ordered = check_libraries({"passfail": faulty}, "hd", "dfrtp_1", tmp_path / "runs")
    assert set(ordered) == {("passfail", "recovery"), ("passfail", "removal")}, "the faulty library must hold recovery and removal"
    assert not all(ordered.values()), "the bench passed a library with recovery and removal exchanged"
