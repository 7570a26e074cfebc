"""The synchroniser in ngspice"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import decks, kit, plan, session
from ..measure import search
from ..measure.constraint import figures, run_transient, stored_crossing
from .sta import PathError

SDC = Path(__file__).resolve().parents[2] / "paths" / "synchroniser.sdc"
TREE_SDC = SDC.with_name("tree.sdc")

FIRST_EDGE_PS = 1500.0      # the conditioning edge, under reset
LAUNCH = 2                  # the launching edge: the first flop takes the data at edge 1, the second at edge 2
TAIL_PS = 1500.0            # after the later of the capture edge and the release
RELEASE_BY_PS = 600.0       # the release must reach the capture flop this soon after the launching edge
REFERENCE_AHEAD_PS = 5000.0
# A 5 ps step at reltol 1e-4 moved hd's synchroniser boundaries by 0.13 ps and its path delay by 0.34 ps from a
# 1 ps step at reltol 1e-6 (reltol alone moved them by 0.03 ps), against a bound of 20 ps, in a quarter of the time
STEP_PS = 5.0
RELTOL = 1e-4
STARTS = {"conditioned": 1, "dc": 0}
LIMITS = {"resolution_ps": search.RESOLUTION_PS, "max_steps": search.MAX_STEPS, "max_grow": 4, "half_ps": 32.0}

# the SDC commands that set the simulated waveforms and loads; no other command may stand in the file
SDC_LINES = {
    "clock": re.compile(r"create_clock -name (\w+) -period ([\d.]+) -waveform \{0 ([\d.]+)\} \[get_ports (\w+)\]"),
    "clock_transition": re.compile(r"set_clock_transition ([\d.]+) \[get_clocks (\w+)\]"),
    "input_delay": re.compile(r"set_input_delay ([\d.]+) -clock (\w+) \[get_ports (\w+)\]"),
    "input_transition": re.compile(r"set_input_transition ([\d.]+) \[get_ports (\w+)\]"),
    "load": re.compile(r"set_load ([\d.]+) \[get_ports (\w+)\]"),
}


@dataclass(frozen=True)
class Settings:
    """The SDC's figures in ps, ns and pF; loads by output port."""
    period_ps: float
    high_ps: float
    clock_transition_ns: float
    reset_delay_ps: float
    reset_transition_ns: float
    loads_pf: dict


def read_sdc(path=SDC):
    """The waveforms and loads that the SDC states; a line that is neither a comment nor one of SDC_LINES fails."""
    path = Path(path)
    if not path.exists():
        raise PathError(f"{path} is missing")
    found, loads = {}, {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = " ".join(raw.split())
        if not line or line.startswith("#"):
            continue
        matched = [(name, pattern.fullmatch(line)) for name, pattern in SDC_LINES.items() if pattern.fullmatch(line)]
        if not matched:
            raise PathError(f"{path}:{number}: not a command that the simulation reads: {line}")
        name, fields = matched[0]
        if name == "load":
            if fields[2] in loads:
                raise PathError(f"{path}:{number}: a second load on port {fields[2]}")
            loads[fields[2]] = float(fields[1])
            continue
        if name in found:
            raise PathError(f"{path}:{number}: a second {name} command")
        found[name] = fields
    missing = [name for name in SDC_LINES if name not in found and not (name == "load" and loads)]
    if missing:
        raise PathError(f"{path}: no {', '.join(missing)} command")
    clock = found["clock"]
    if (clock[1], clock[4]) != ("clk", "clk") or found["clock_transition"][2] != "clk":
        raise PathError(f"{path}: the clock must be clk on port clk")
    if found["input_delay"].group(2, 3) != ("clk", "rst_n") or found["input_transition"][2] != "rst_n":
        raise PathError(f"{path}: the input delay and transition must be those of rst_n against clk")
    return Settings(float(clock[2]) * 1e3, float(clock[3]) * 1e3, float(found["clock_transition"][1]),
                    float(found["input_delay"][1]) * 1e3, float(found["input_transition"][1]), dict(sorted(loads.items())))


# Paths

@dataclass(frozen=True)
class Instance:
    name: str
    kit: str
    short: str
    pins: tuple             # (pin, node) pairs

    @property
    def cell(self):
        return plan.full_name(self.kit, self.short)


@dataclass(frozen=True)
class Capture:
    """A constrained flop: its instance, the node that releases its RESET_B and its output."""
    name: str
    release: str
    output: str


@dataclass(frozen=True)
class TimedPath:
    name: str
    kit: str                # the kit of the clocked flops, whose header gives the clock's and reset's ramps
    instances: tuple
    captures: tuple
    sdc: object


def flop(name, kit_name, clock, data, reset, output):
    return Instance(name, kit_name, "dfrtp_1", (("CLK", clock), ("D", data), ("RESET_B", reset), ("Q", output)))


def synchroniser(kit_name):
    """Two flops in series release the third, which has a clock source of its own."""
    if kit_name not in kit.KITS:
        raise PathError(f"unknown kit {kit_name!r}: the synchroniser is built for {', '.join(kit.KITS)}")
    instances = (flop("first", kit_name, "clk", "vpwr", "rst_n", "stage1"),
                 flop("second", kit_name, "clk", "stage1", "rst_n", "stage2"),
                 flop("capture", kit_name, "clk_capture", "vpwr", "stage2", "q"))
    return TimedPath("synchroniser", kit_name, instances, (Capture("capture", "stage2", "q"),), SDC)


def tree():
    """The synchroniser's second flop through an hdll buf_2 and two buf_8 to four hd flops, two on each buf_8."""
    instances = [flop("first", "hd", "clk", "vpwr", "rst_n", "stage1"),
                 flop("second", "hd", "clk", "stage1", "rst_n", "stage2"),
                 Instance("trunk", "hdll", "buf_2", (("A", "stage2"), ("X", "trunk_out"))),
                 Instance("branch_a", "hdll", "buf_8", (("A", "trunk_out"), ("X", "reset_a"))),
                 Instance("branch_b", "hdll", "buf_8", (("A", "trunk_out"), ("X", "reset_b")))]
    captures = []
    for number in range(1, 5):
        release = "reset_a" if number <= 2 else "reset_b"
        instances.append(flop(f"capture_{number}", "hd", f"clk_capture_{number}", "vpwr", release, f"q{number}"))
        captures.append(Capture(f"capture_{number}", release, f"q{number}"))
    return TimedPath("tree", "hd", tuple(instances), tuple(captures), TREE_SDC)


class Bench:
    """The deck of one path: every verdict of every criterion reads its runs. Each capture flop's clock is a source
    of its own, so that its edge moves against the launching edge of the others while theirs stay with the clock."""

    def __init__(self, path, corner="tt", settings=None, limits=None):
        self.path, self.corner = path, corner
        self.kit_name = path.kit
        self.settings = settings or read_sdc(path.sdc)
        self.limits = dict(LIMITS, **(limits or {}))
        self.header = header = kit.load_header(plan.header_path(path.kit, corner))
        self.vdd = header.vdd
        self.thresholds = header.threshold("input", "rise"), header.threshold("input", "fall")
        self.clock_ramps = self.ramps(self.settings.clock_transition_ns)
        self.launch_ps = FIRST_EDGE_PS + LAUNCH * self.settings.period_ps
        self.lowest_edge_ps = -(FIRST_EDGE_PS - self.clock_ramps[0] * self.thresholds[0]) + 1.0
        reset_ramp = self.ramps(self.settings.reset_transition_ns)[0]
        reset_start = FIRST_EDGE_PS + self.settings.reset_delay_ps - reset_ramp * self.thresholds[0]
        if not FIRST_EDGE_PS + self.settings.high_ps < reset_start < FIRST_EDGE_PS + self.settings.period_ps - reset_ramp:
            raise PathError("the reset must be released in the low phase after the conditioning edge")
        outputs = {capture.output for capture in path.captures}
        if set(self.settings.loads_pf) != outputs:
            raise PathError(f"{path.sdc}: loads on {sorted(self.settings.loads_pf)}, the path's outputs are {sorted(outputs)}")
        self.numbers = {capture.name: number for number, capture in enumerate(path.captures, 1)}

        netlists, lines = {}, []
        for instance in path.instances:
            netlist_file = plan.netlist_path(instance.kit, instance.cell)
            if not netlist_file.exists():
                raise PathError(f"{netlist_file} is missing: run the kit stage first (make kit)")
            netlists[netlist_file] = instance.cell
            lines.append(f"x{instance.name} {self.nodes(instance, netlist_file)} {instance.cell}")
        models = {header["model_section"]} | {kit.load_header(plan.header_path(instance.kit, corner))["model_section"]
                                              for instance in path.instances}
        if len(models) != 1:
            raise PathError(f"the path's kits name different model sections: {sorted(models)}")
        self.deck = decks.render(
            "path", title=f"{path.name} of {path.kit} dfrtp_1, capture edges against launch",
            models=str(kit.fet_models()), section=header["model_section"],
            netlists="\n".join(f'.include "{netlist_file.resolve()}"' for netlist_file in netlists),
            temp=f"{header.temperature:g}", reltol=f"{RELTOL:g}", vdd=f"{self.vdd:g}",
            parameters="\n".join(f".param edge_{number}=0 conditioned_{number}=1" for number in self.numbers.values()),
            clock=self.clock_source(),
            reset=decks.pwl([(0.0, 0.0), (reset_start * 1e-12, 0.0), ((reset_start + reset_ramp) * 1e-12, self.vdd)]),
            capture_clocks="\n".join(f"vcapture_{number} clk_{name} 0 {self.capture_source(number)}"
                                     for name, number in self.numbers.items()),
            instances="\n".join(lines),
            loads="\n".join(f"cload_{node} {node} 0 {decks.number(load * 1e-12)}"
                            for node, load in self.settings.loads_pf.items()),
            nodesets=".nodeset " + " ".join(f"v({node})=0" for node in self.signal_nodes()))

    def signal_nodes(self):
        """The nodes that the instances drive, all low while the reset is asserted."""
        return sorted({node for instance in self.path.instances for pin, node in instance.pins if pin in ("Q", "X")})

    def ramps(self, transition_ns):
        """(rise, fall) ramp lengths in ps of a transition in ns."""
        return tuple(float(decks.number(self.header.ramp(transition_ns * 1e-9 / self.header.time_unit, edge) / 1e-12))
                     for edge in ("rise", "fall"))

    @staticmethod
    def nodes(instance, netlist_file):
        from ..netlist import ports, subckt_lines
        nodes = {**decks.SUPPLY_NODES, **dict(instance.pins)}
        found = ports(subckt_lines(netlist_file.read_text(), instance.cell))
        missing = [pin for pin in found if pin not in nodes]
        if missing:
            raise PathError(f"{instance.name}: no node for {', '.join(missing)}")
        return " ".join(nodes[pin] for pin in found)

    def edge_points(self, centre, level="{vdd}", shift=""):
        """PWL points (text) of one clock pulse whose rising edge crosses its threshold at centre ps."""
        rise, fall = self.clock_ramps
        up = centre - rise * self.thresholds[0]
        down = centre + self.settings.high_ps - fall * (1 - self.thresholds[1])

        def at(time):
            return f"{{({decks.number(time)}{shift})*1e-12}}"

        return [f"{at(up)} 0", f"{at(up + rise)} {level}", f"{at(down)} {level}", f"{at(down + fall)} 0"]

    def clock_source(self):
        points = ["0 0"]
        for number in range(LAUNCH + 3):
            points += self.edge_points(FIRST_EDGE_PS + number * self.settings.period_ps)
        return "pwl(" + " ".join(points) + ")"

    def capture_source(self, number):
        """Edges before the launching one swing only where the capture clock runs under reset."""
        points = ["0 0"]
        for edge in range(LAUNCH + 1):
            level = f"{{vdd*conditioned_{number}}}" if edge < LAUNCH else "{vdd}"
            points += self.edge_points(FIRST_EDGE_PS + edge * self.settings.period_ps, level, f"+edge_{number}")
        return "pwl(" + " ".join(points) + ")"

    def start(self, folder, gate=None):
        return session.Simulator(self.deck, folder, gate)

    def capture(self, name):
        return CaptureBench(self, name)

    def run(self, simulator, capture, edge, start, gate=None):
        """(search.Run, path delay in ps) of one transient, capture's edge at edge ps after the launching edge and
        every other capture flop's with the clock."""
        if start not in STARTS:
            raise PathError(f"no start {start}")
        if capture not in self.numbers:
            raise PathError(f"{self.path.name} has no capture flop {capture}")
        edge = float(decks.number(edge))
        if edge < self.lowest_edge_ps:
            raise PathError(f"a capture edge {edge:g} ps from the launching edge puts its first pulse before the run")
        if gate is None:
            return self.transient(simulator, capture, edge, start)
        with gate:
            return self.transient(simulator, capture, edge, start)

    def transient(self, simulator, name, edge, start):
        captured = next(capture for capture in self.path.captures if capture.name == name)
        capture_time = self.launch_ps + edge
        need = self.launch_ps + max(edge, RELEASE_BY_PS) + TAIL_PS
        stop = math.ceil(need + 10)
        settings = []
        for other, number in self.numbers.items():
            moved = other == name
            settings += [f"alterparam edge_{number}={decks.number(edge) if moved else 0}",
                         f"alterparam conditioned_{number}={STARTS[start] if moved else 1}"]
        run_transient(simulator, settings, STEP_PS, stop, need, f"at capture edge {edge:.6g} ps")

        # levels of the synchroniser before the launching edge and of the capture flop before its own
        launch_start = (self.launch_ps - self.clock_ramps[0] * self.thresholds[0]) * 1e-12
        capture_start = (capture_time - self.clock_ramps[0] * self.thresholds[0]) * 1e-12
        output = simulator.command([
            f"let qn = v({captured.output})/{self.vdd:g}", "let lirem_final = qn[length(qn)-1]", "let lirem_peak = vecmax(qn)",
            f"let lirem_before = vecmax(qn * (time le {decks.number(capture_start)}))",
            f"let lirem_held = vecmax(v({captured.release}) * (time le {decks.number(launch_start)}))/{self.vdd:g}",
            f"let lirem_ready = vecmin(v(stage1) * (time ge {decks.number(launch_start)}) + "
            f"{self.vdd:g} * (time lt {decks.number(launch_start)}))/{self.vdd:g}",
            f"meas tran trelease when v({captured.release})={self.vdd * self.thresholds[0]:g} rise=1",
            "echo lirem levels $&lirem_final $&lirem_peak $&lirem_before $&lirem_held $&lirem_ready"],
            measures="trelease")
        final, peak, before, held, ready = figures(output, "levels", 5)
        if held > search.FORCED_LEVEL or ready < search.STORED_LEVEL:
            raise search.SearchError(f"the path is not ready at the launching edge in the run at {edge:.6g} ps: "
                                     f"{captured.release} {held:.3f} before it, stage1 {ready:.3f} after it")
        if before > search.FORCED_LEVEL:
            raise search.SearchError(f"{name}'s Q is at {before:.3f} of the supply before its edge at "
                                     f"{edge:.6g} ps, where the {start} start must leave it reset")
        released = [value for found, value in output.measures if found == "trelease"]
        if len(released) != 1:
            raise search.SearchError(f"{captured.release} never released {name} in the run at {edge:.6g} ps")
        path_delay = released[0] * 1e12 - self.launch_ps
        if not 0 < path_delay < RELEASE_BY_PS:
            raise search.SearchError(f"the path delay {path_delay:.6g} ps lies outside 0 to {RELEASE_BY_PS:g} ps")

        delay = -1.0
        if final >= search.STORED_LEVEL:
            crossing = stored_crossing(simulator, f"at capture edge {edge:.6g} ps", capture_start)
            if crossing is not None:
                delay = crossing - capture_time
        simulator.command(["destroy all"])
        return search.Run(-edge, final, peak, delay), path_delay


class CaptureBench:
    """One capture flop of a bench, as the search sees it."""

    def __init__(self, bench, name):
        self.bench, self.name = bench, name
        self.kit_name = f"{bench.path.name} {name}" if len(bench.path.captures) > 1 else bench.kit_name
        self.limits, self.settings = bench.limits, bench.settings

    def run(self, simulator, edge, start, gate=None):
        return self.bench.run(simulator, self.name, edge, start, gate)


# The search

@dataclass(frozen=True)
class Found:
    """One check of one criterion from one start: the capture edge at the passing end of the bracket and at its
    failing end (ps after the launching edge), the simulated slack, the path delay of the passing run, and the
    runs that the request chose."""
    criterion: str
    check: str
    start: str
    passing_edge_ps: float
    failing_edge_ps: float
    slack_ps: float
    path_delay_ps: float
    runs: int


def verdicts(criteria):
    """(criterion name, search.Verdict) of both checks under every criterion, as the constraint search judges."""
    found = []
    for chosen in criteria:
        for check in ("recovery", "removal"):
            pushout = chosen.kind == "pushout"
            found.append((chosen.name, search.Verdict(check, chosen.kind, chosen.fraction if pushout else 0.0,
                                                      "secant" if pushout else "bisection")))
    return found


def slack(check, passing_edge_ps, period_ps):
    """Recovery: how much earlier than the next clock edge the capture edge may come. Removal: how much later than
    the launching edge it may come."""
    return period_ps - passing_edge_ps if check == "recovery" else passing_edge_ps


def search_start(bench, simulator, start, criteria, gate=None, say=None):
    """[Found] of every check and criterion from one start of the capture flop, from shared runs. The search
    variable is the skew -edge, so that recovery passes at the lower skew, as in the constraint search."""
    say = say or (lambda text: None)
    limits = bench.limits
    runs, delays = [], {}
    references = []

    def simulate(skew):
        run, delay = bench.run(simulator, -skew, start, gate)
        delays[run.skew] = delay
        say(f"{bench.kit_name} {start}: capture edge {-skew:.6g} ps: "
            + (f"stores, clock-to-Q {run.delay:.2f} ps" if run.delay >= 0 else f"Q end {run.final:.3f}, peak {run.peak:.3f}"))
        return run

    def reference():
        # the capture flop's clock-to-Q with the release far ahead, from the DC start as in the constraint search
        if not references:
            ahead = max(delays.values(), default=RELEASE_BY_PS) + REFERENCE_AHEAD_PS
            run, _ = bench.run(simulator, ahead, "dc", gate)
            if run.delay < 0:
                raise search.SearchError(f"{bench.kit_name}: the reference run did not store the data")
            references.append(run.delay)
            say(f"{bench.kit_name}: reference clock-to-Q {run.delay:.2f} ps")
        return references[0]

    chosen = verdicts(criteria)
    requests = [search.Request(verdict, "search", 0.0, limits["half_ps"]) for _, verdict in chosen]
    try:
        search.settle(requests, runs, simulate, reference, limits)
    except search.SearchError as error:
        raise PathError(f"{bench.kit_name} {start}: {error}") from None
    found = []
    for (name, verdict), request in zip(chosen, requests):
        passing, failing = request.outcome
        found.append(Found(name, verdict.arc, start, -passing, -failing,
                           slack(verdict.arc, -passing, bench.settings.period_ps), delays[passing], request.runs))
    return found, (references[0] if references else None)
