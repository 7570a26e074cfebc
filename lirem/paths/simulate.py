"""The synchroniser in ngspice"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import decks, kit, plan, session
from ..measure import search

CELL = "dfrtp_1"
SDC = Path(__file__).resolve().parents[2] / "paths" / "synchroniser.sdc"

FIRST_EDGE_PS = 1500.0      # the conditioning edge, under reset
LAUNCH = 2                  # the launching edge: the first flop takes the data at edge 1, the second at edge 2
TAIL_PS = 1500.0            # after the later of the capture edge and the release
RELEASE_BY_PS = 400.0       # the release must reach the capture flop this soon after the launching edge
REFERENCE_AHEAD_PS = 5000.0
STEP_PS = 1.0
RELTOL = 1e-6
STARTS = {"conditioned": 1, "dc": 0}
LIMITS = {"resolution_ps": search.RESOLUTION_PS, "max_steps": search.MAX_STEPS, "max_grow": 4, "half_ps": 32.0}

# the SDC commands that set the simulated waveforms, and those that the simulation does not read
SDC_LINES = {
    "clock": re.compile(r"create_clock -name (\w+) -period ([\d.]+) -waveform \{0 ([\d.]+)\} \[get_ports (\w+)\]"),
    "clock_transition": re.compile(r"set_clock_transition ([\d.]+) \[get_clocks (\w+)\]"),
    "input_delay": re.compile(r"set_input_delay ([\d.]+) -clock (\w+) \[get_ports (\w+)\]"),
    "input_transition": re.compile(r"set_input_transition ([\d.]+) \[get_ports (\w+)\]"),
    "load": re.compile(r"set_load ([\d.]+) \[get_ports (\w+)\]"),
}


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Settings:
    """The SDC's figures in ps and pF."""
    period_ps: float
    high_ps: float
    clock_transition_ns: float
    reset_delay_ps: float
    reset_transition_ns: float
    load_pf: float


def read_sdc(path=SDC):
    """The waveforms and load that the SDC states; a line that is neither a comment nor one of SDC_LINES fails."""
    path = Path(path)
    if not path.exists():
        raise PathError(f"{path} is missing")
    found = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = " ".join(raw.split())
        if not line or line.startswith("#"):
            continue
        matched = [(name, pattern.fullmatch(line)) for name, pattern in SDC_LINES.items() if pattern.fullmatch(line)]
        if not matched:
            raise PathError(f"{path}:{number}: not a command that the simulation reads: {line}")
        name, fields = matched[0]
        if name in found:
            raise PathError(f"{path}:{number}: a second {name} command")
        found[name] = fields
    missing = [name for name in SDC_LINES if name not in found]
    if missing:
        raise PathError(f"{path}: no {', '.join(missing)} command")
    clock = found["clock"]
    if (clock[1], clock[4]) != ("clk", "clk") or found["clock_transition"][2] != "clk":
        raise PathError(f"{path}: the clock must be clk on port clk")
    if found["input_delay"].group(2, 3) != ("clk", "rst_n") or found["input_transition"][2] != "rst_n":
        raise PathError(f"{path}: the input delay and transition must be those of rst_n against clk")
    if found["load"][2] != "q":
        raise PathError(f"{path}: the load must be on port q")
    return Settings(float(clock[2]) * 1e3, float(clock[3]) * 1e3, float(found["clock_transition"][1]),
                    float(found["input_delay"][1]) * 1e3, float(found["input_transition"][1]), float(found["load"][1]))


class Bench:
    """The synchroniser deck of one kit: every verdict of every criterion reads its runs. The capture flop's clock
    is a source of its own, so that its edge moves against the launching edge of the others."""

    def __init__(self, kit_name, corner="tt", settings=None, limits=None):
        self.kit_name, self.corner = kit_name, corner
        self.settings = settings or read_sdc()
        self.limits = dict(LIMITS, **(limits or {}))
        self.header = header = kit.load_header(plan.header_path(kit_name, corner))
        self.cell = f"{kit.LIBRARY[kit_name]}__{CELL}"
        netlist_file = plan.netlist_path(kit_name, self.cell)
        if not netlist_file.exists():
            raise PathError(f"{netlist_file} is missing: run the kit stage first (make kit)")
        from ..netlist import ports, subckt_lines
        self.ports = ports(subckt_lines(netlist_file.read_text(), self.cell))
        self.vdd = header.vdd
        self.thresholds = header.threshold("input", "rise"), header.threshold("input", "fall")
        clock = self.ramps(self.settings.clock_transition_ns)
        self.clock_ramps = clock
        self.launch_ps = FIRST_EDGE_PS + LAUNCH * self.settings.period_ps
        self.lowest_edge_ps = -(FIRST_EDGE_PS - clock[0] * self.thresholds[0]) + 1.0
        reset_ramp = self.ramps(self.settings.reset_transition_ns)[0]
        reset_start = FIRST_EDGE_PS + self.settings.reset_delay_ps - reset_ramp * self.thresholds[0]
        if not FIRST_EDGE_PS + self.settings.high_ps < reset_start < FIRST_EDGE_PS + self.settings.period_ps - reset_ramp:
            raise PathError("the reset must be released in the low phase after the conditioning edge")
        self.deck = decks.render(
            "path", title=f"{kit_name} synchroniser of {self.cell}, capture edge against launch",
            models=str(kit.fet_models()), section=header["model_section"], netlist=str(netlist_file.resolve()),
            temp=f"{header.temperature:g}", reltol=f"{RELTOL:g}", vdd=f"{self.vdd:g}",
            clock=self.clock_source(), capture=self.capture_source(),
            reset=decks.pwl([(0.0, 0.0), (reset_start * 1e-12, 0.0), ((reset_start + reset_ramp) * 1e-12, self.vdd)]),
            first=self.instance(CLK="clk", D="vpwr", RESET_B="rst_n", Q="stage1"),
            second=self.instance(CLK="clk", D="stage1", RESET_B="rst_n", Q="stage2"),
            capture_flop=self.instance(CLK="clk_capture", D="vpwr", RESET_B="stage2", Q="q"),
            load=decks.number(self.settings.load_pf * 1e-12))

    def ramps(self, transition_ns):
        """(rise, fall) ramp lengths in ps of a transition in ns."""
        return tuple(float(decks.number(self.header.ramp(transition_ns * 1e-9 / self.header.time_unit, edge) / 1e-12))
                     for edge in ("rise", "fall"))

    def instance(self, **pins):
        nodes = {**decks.SUPPLY_NODES, **pins}
        missing = [pin for pin in self.ports if pin not in nodes]
        if missing:
            raise PathError(f"{self.cell}: no node for {', '.join(missing)}")
        return " ".join(nodes[pin] for pin in self.ports) + f" {self.cell}"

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

    def capture_source(self):
        """Edges before the launching one swing only where the capture clock runs under reset."""
        points = ["0 0"]
        for number in range(LAUNCH + 1):
            level = "{vdd*conditioned}" if number < LAUNCH else "{vdd}"
            points += self.edge_points(FIRST_EDGE_PS + number * self.settings.period_ps, level, "+edge")
        return "pwl(" + " ".join(points) + ")"

    def start(self, folder, gate=None):
        return session.Simulator(self.deck, folder, gate)

    def run(self, simulator, edge, start, gate=None):
        """(search.Run, path delay in ps) of one transient, the capture edge at edge ps after the launching edge."""
        if start not in STARTS:
            raise PathError(f"no start {start}")
        edge = float(decks.number(edge))
        if edge < self.lowest_edge_ps:
            raise PathError(f"a capture edge {edge:g} ps from the launching edge puts its first pulse before the run")
        if gate is None:
            return self.transient(simulator, edge, start)
        with gate:
            return self.transient(simulator, edge, start)

    def transient(self, simulator, edge, start):
        capture = self.launch_ps + edge
        need = self.launch_ps + max(edge, RELEASE_BY_PS) + TAIL_PS
        stop = math.ceil(need + 10)
        step = STEP_PS * 1e-12
        ending = ["let lirem_last = time[length(time)-1]", "echo lirem end $&lirem_last"]
        output = simulator.command([f"alterparam edge={decks.number(edge)}", f"alterparam conditioned={STARTS[start]}",
                                    "reset", f"tran {decks.number(step)} {stop}e-12 0 {decks.number(step)}"] + ending)

        # rerun at 0.9 of the step where ngspice stops on a ramp corner, as the constraint search does
        if ended(output) < need * 1e-12:
            retry = decks.number(0.9 * step)
            output = simulator.command(["destroy all", f"tran {retry} {stop}e-12 0 {retry}"] + ending)
            if ended(output) < need * 1e-12:
                raise search.SearchError(f"the transient at capture edge {edge:.6g} ps stopped at {ended(output):g} s")

        # levels of the synchroniser before the launching edge and of the capture flop before its own
        launch_start = (self.launch_ps - self.clock_ramps[0] * self.thresholds[0]) * 1e-12
        capture_start = (capture - self.clock_ramps[0] * self.thresholds[0]) * 1e-12
        output = simulator.command([
            f"let qn = v(q)/{self.vdd:g}", "let lirem_final = qn[length(qn)-1]", "let lirem_peak = vecmax(qn)",
            f"let lirem_before = vecmax(qn * (time le {decks.number(capture_start)}))",
            f"let lirem_held = vecmax(v(stage2) * (time le {decks.number(launch_start)}))/{self.vdd:g}",
            f"let lirem_ready = vecmin(v(stage1) * (time ge {decks.number(launch_start)}) + "
            f"{self.vdd:g} * (time lt {decks.number(launch_start)}))/{self.vdd:g}",
            "meas tran trelease when v(stage2)={:g} rise=1".format(self.vdd * self.thresholds[0]),
            "echo lirem levels $&lirem_final $&lirem_peak $&lirem_before $&lirem_held $&lirem_ready"],
            measures="trelease")
        final, peak, before, held, ready = figures(output, "levels", 5)
        if held > search.FORCED_LEVEL or ready < search.STORED_LEVEL:
            raise search.SearchError(f"the synchroniser is not ready at the launching edge in the run at {edge:.6g} ps: "
                                     f"stage2 {held:.3f} before it, stage1 {ready:.3f} after it")
        if before > search.FORCED_LEVEL:
            raise search.SearchError(f"the capture flop's Q is at {before:.3f} of the supply before its edge at "
                                     f"{edge:.6g} ps, where the {start} start must leave it reset")
        released = [value for name, value in output.measures if name == "trelease"]
        if len(released) != 1:
            raise search.SearchError(f"stage2 never released the capture flop in the run at {edge:.6g} ps")
        path_delay = released[0] * 1e12 - self.launch_ps
        if not 0 < path_delay < RELEASE_BY_PS:
            raise search.SearchError(f"the path delay {path_delay:.6g} ps lies outside 0 to {RELEASE_BY_PS:g} ps")

        delay = -1.0
        if final >= search.STORED_LEVEL:
            # samples within a millionth of tq count as before it, as in the constraint search
            output = simulator.command([f"meas tran tq when qn=0.5 rise=1 td={decks.number(capture_start)}",
                                        "let tail = qn + 2*(time lt tq*(1 + 1e-6))",
                                        "let lirem_low = vecmin(tail)", "echo lirem crossing $&lirem_low"], measures="tq")
            (low,) = figures(output, "crossing", 1)
            found = [value for name, value in output.measures if name == "tq"]
            if len(found) != 1:
                raise search.SearchError(f"the run at {edge:.6g} ps stored the data but gave no crossing time")
            if low >= search.HALF_SWING:
                delay = found[0] * 1e12 - capture
        simulator.command(["destroy all"])
        return search.Run(-edge, final, peak, delay), path_delay


def ended(output):
    (last,) = figures(output, "end", 1)
    return last


def figures(output, kind, count):
    found = output.of(kind)
    if len(found) != 1 or len(found[0]) != count:
        raise search.SearchError(f"expected one '{kind}' line of {count} figures from ngspice, got {found}")
    try:
        return [float(value) for value in found[0]]
    except ValueError:
        raise search.SearchError(f"garbled '{kind}' line: {' '.join(found[0])}") from None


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
