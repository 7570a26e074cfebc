"""The two starts of a constraint: the conditioning cycle, its .ic start and the worse of the two"""

import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from lirem import decks, kit, netlist, plan, session
from lirem.liberty import writer
from lirem.liberty.table import bilinear
from lirem.measure import condition, constraint, grid, pulse, search
from lirem.prove import replay

POINT = (0.01, 0.01)
HIGH_PHASE_NS = 5.0        # short enough to simulate inside every transient of the comparison
AGREE_PS = 0.2             # two searches of 0.1 ps resolution
WORKERS = 2

# One cell of every kind, and the variant measured
KINDS = [("hd", "dfrtp_1", "conditioned"), ("hd", "dfstp_2", "conditioned"), ("hd", "dfrtn_1", "conditioned"),
         ("hd", "dlrtp_1", "conditioned"), ("hd", "sdfrtp_1", "sce0-conditioned"), ("hdll", "dfrtp_1", "conditioned")]


# Conditioning output, read back

def output_of(volts, end="1.00523E-06"):
    found = session.Output()
    found.lines.append(("end", [end]))
    for name, value in volts.items():
        found.lines.append(("node", [name, value]))
    found.lines.append(("done", []))
    return found


@pytest.fixture(scope="module")
def hd_flop():
    name = "sky130_fd_sc_hd__dfrtp_1"
    header = kit.Header(kit.read_header(kit.liberty_path("hd", "tt")))
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), name)
    text = netlist.cell_netlist("hd", name)
    return name, header, cell, text, netlist.ports(netlist.subckt_lines(text, name))


def test_the_internal_nodes_are_every_device_node_but_the_ports():
    lines = [".subckt cell A Q VDD", "X1 Q n1 VDD VDD pfet w=1", "X2 n1 A M0 VDD nfet w=1 l=0.15", "MX3 M0 A VDD VDD nfet", ".ends"]
    assert netlist.internal_nodes(lines) == ["m0", "n1"]
    with pytest.raises(netlist.NetlistError):
        netlist.internal_nodes([".subckt cell A Q", "X1 Q A Q Q nfet", ".ends"])


def test_the_cycle_holds_its_phases_in_increasing_times():
    points, end = condition.cycle(0, 1, (12.5, 9.0), 1000.0, 5000.0, 200.0)
    times = [time for time, _ in points]
    print(points, end)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[2] == (212.5, 1) and points[3] == (1212.5, 1) and points[4] == (1221.5, 0) and end == 6221.5
    falling, _ = condition.cycle(1, 0, (9.0, 12.5), 1000.0, 5000.0, 200.0)
    assert [level for _, level in falling] == [1, 1, 0, 0, 1]


@pytest.mark.parametrize("limits", [{"warm": 1.0}, {"high_phase_ns": 0.0}, {"idle_phase_ns": -5.0}])
def test_unknown_or_empty_phases_fail(limits):
    with pytest.raises(plan.PlanError):
        condition.checked_limits(limits)


def conditioning(hd_flop, waves=None, expected=0):
    name, header, cell, text, ports = hd_flop
    found = constraint.conditioning(header, cell, "../cell.spice", text, ports, "conditioned", {"high_phase_ns": HIGH_PHASE_NS})
    if waves is None:
        return found
    return condition.Conditioning(header, cell, "../cell.spice", text, ports, waves, found.stop_ps, expected, 0.5e-15,
                                  "conditioning with RESET_B released", {"high_phase_ns": HIGH_PHASE_NS})


def test_the_conditioning_reads_every_node_and_q(hd_flop):
    found = conditioning(hd_flop)
    volts = {node: "0.5" for node in found.nodes} | {"q": "0.0"}
    read = found.read(output_of(volts))
    assert set(read) == set(found.nodes) | {"q"} and read["q"] == 0.0
    assert "a_639_47#" in found.nodes and "clk" not in found.nodes


@pytest.mark.parametrize("q_level, passes", [(0.09, True), (0.11, False)])
def test_q_just_inside_and_just_past_its_band_at_the_end(hd_flop, q_level, passes):
    found = conditioning(hd_flop)
    volts = {node: "0.5" for node in found.nodes} | {"q": f"{q_level * 1.8:.6g}"}
    if passes:
        found.read(output_of(volts))
    else:
        with pytest.raises(condition.ConditionError, match="Q ends the conditioning"):
            found.read(output_of(volts))


@pytest.mark.parametrize("damage", ["missing node", "garbled value", "short run", "extra field"])
def test_a_missing_or_garbled_conditioning_fails(hd_flop, damage):
    found = conditioning(hd_flop)
    volts = {node: "0.5" for node in found.nodes} | {"q": "0.0"}
    end = "1.00523E-06"
    if damage == "missing node":
        del volts["a_639_47#"]
    elif damage == "garbled value":
        volts["a_639_47#"] = "1.0.3"
    elif damage == "short run":
        end = f"{found.stop_ps * 1e-12 * 0.99:.6g}"
    output = output_of(volts, end)
    if damage == "extra field":
        output.lines.append(("node", ["a_639_47#", "1.0", "2.0"]))
    with pytest.raises(condition.ConditionError):
        found.read(output)


def test_the_ic_card_sets_internal_nodes_inside_the_instance_and_q_outside():
    text = condition.initial_lines({f"n{number}": 0.1 * number for number in range(8)} | {"q": 1.8}, "q")
    lines = text.splitlines()
    print(text)
    assert lines[1].startswith(".ic v(xdut.n0)=0 ") and all(line.startswith("+ ") for line in lines[2:])
    assert "v(q)=1.8" in text and "xdut.q" not in text and text.count("=") == 9
    assert condition.initial_lines({}, "q") == ""


def test_each_start_takes_its_own_kind_of_state(hd_flop):
    name, header, cell, text, ports = hd_flop
    with pytest.raises(plan.PlanError, match="needs the node voltages"):
        constraint.Bench(header, cell, "cell.spice", ports, variant="conditioned")
    with pytest.raises(plan.PlanError, match="takes no node voltages"):
        constraint.Bench(header, cell, "cell.spice", ports, variant="dc", initial={"q": 0.0})
    bench = constraint.Bench(header, cell, "cell.spice", ports, variant="conditioned", initial={"q": 0.0, "a_639_47#": 1.09})
    assert ".ic v(xdut.a_639_47#)=1.09 v(q)=0" in bench.deck
    assert bench.reference_bench().initial is None and ".ic" not in bench.reference_bench().deck


# The worse of the two starts

XS = [0.01, 0.1, 0.5, 1.5]
YS = [0.01, 0.2, 0.6, 1.5]


def planar(base, along_x, along_y):
    """Values in ps whose four corners all differ."""
    return [[base + along_x * i + along_y * j + 0.5 * i * j for j in range(len(YS))] for i in range(len(XS))]


# The conditioned start is larger at small clock slews and the DC start at large ones, so each binds somewhere
CONDITIONED = planar(-117.0, 2.0, 5.0)
DC = planar(-121.0, 6.0, 5.0)


def measured(table, start):
    rows = [{"index_1": str(x), "index_2": str(y), "value": str(table[i][j] / 1000.0), "grid": "1"}
            for i, x in enumerate(XS) for j, y in enumerate(YS)]
    summary = {"status": "agrees", "axes": [XS, YS], "kit_axes": [[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]], "worst_miss_ps": 0.2,
               "rounds": [{}], "start": {"name": start}}
    return {"rows": rows, "summary": summary}


@pytest.mark.parametrize("order", [("dc", "conditioned"), ("conditioned", "dc")])
def test_the_written_table_is_the_worse_start_in_either_order(order):
    tables = {"dc": DC, "conditioned": CONDITIONED}
    table, record = writer.constraint_model({"variants": {start: measured(tables[start], start) for start in order}}, 1e-9)
    xs, ys, values = table
    fitted = {start: grid.Surface(XS, YS, tables[start], grid.OFFSET_NS) for start in order}
    for x, y in ((0.01, 0.01), (1.5, 1.5), (0.03, 1.2), (1.0, 0.02)):
        written = bilinear(xs, ys, values, x, y) * 1000.0
        assert written == pytest.approx(max(fitted["dc"](x, y), fitted["conditioned"](x, y)), abs=grid.AGREE_PS)
    assert bilinear(xs, ys, values, 0.01, 0.01) * 1000.0 == pytest.approx(-117.0, abs=0.01)
    assert bilinear(xs, ys, values, 1.5, 1.5) * 1000.0 == pytest.approx(-121.0 + 18 + 15 + 4.5, abs=0.01)
    print(record["binding"])
    assert record["binding"]["dc"] > 0 and record["binding"]["conditioned"] > 0
    assert replay.largest({start: [fitted[start](0.01, 0.01), fitted[start](1.5, 1.5)] for start in order}) == pytest.approx(
        [-117.0, -83.5])


def test_a_measurement_without_its_start_fails():
    data = {"variants": {"dc": measured(DC, "dc"), "conditioned": measured(CONDITIONED, "conditioned")}}
    del data["variants"]["dc"]["summary"]["start"]
    with pytest.raises(plan.PlanError, match="does not state its start"):
        writer.measured_starts({"cell": {"constraints": {"recovery": data}}})


def test_a_pulse_state_without_its_start_fails():
    pulses = {"summary": {"tables": [{"states": [{"state": "CLK low D=1", "start": {"name": "dc"}}, {"state": "CLK low D=0"}]}]}}
    with pytest.raises(plan.PlanError, match="CLK low D=0 does not state its start"):
        writer.measured_starts({"cell": {"constraints": {}, "pulses": pulses}})
    pulses["summary"]["tables"][0]["states"][1]["start"] = {"name": "dc"}
    assert writer.measured_starts({"cell": {"constraints": {}, "pulses": pulses}})["pulses"] == {("dc", None, None)}


@pytest.mark.parametrize("starts, expected", [({("dc", None, None)}, "DC operating point alone"),
                                              ({("dc", None, None), ("conditioned", 1000.0, 5.0)}, "lasts 1000 ns")])
def test_the_library_states_its_starts(starts, expected):
    lines = writer.start_lines({"constraints": starts, "pulses": {("dc", None, None)}})
    print(lines)
    assert expected in lines[0] and "every pulse width from the first clock edge" in lines[1]


def test_cells_conditioned_with_different_phases_fail():
    with pytest.raises(plan.PlanError, match="different phases"):
        writer.start_lines({"constraints": {("conditioned", 1000.0, 5.0), ("conditioned", 5.0, 5.0)}})


# The .ic start against the cycle simulated in every transient

class CycledBench(constraint.Bench):
    """The DC-start deck with the conditioning cycle at the start of every transient, instead of the .ic card."""

    def __init__(self, header, cell, netlist_file, ports, variant, points, end_ps):
        level = plan.level_of(variant)
        super().__init__(header, cell, netlist_file, ports, limits={"lead_ps": end_ps + constraint.LEAD_PS},
                         variant=plan.variant_name(level, "dc"))
        vdd = header.vdd
        start = "0" if self.role.clock_edge == "rise" else "{vdd}"
        cycle = " ".join(f"{decks.number(time * 1e-12)} {decks.number(value * vdd)}" for time, value in points[1:])
        marker = f"pwl(0 {start} {{tclk0*1e-12}}"
        if marker not in self.deck:
            raise AssertionError("the constraint deck's clock source has changed")
        self.deck = self.deck.replace(marker, f"pwl(0 {start} {cycle} {{tclk0*1e-12}}")


def compare(kit_name, short, variant, folder):
    """(the .ic start's bracket, the simulated cycle's verdicts just outside it) of pass-fail recovery at POINT."""
    name = plan.full_name(kit_name, short)
    header = kit.Header(kit.read_header(kit.liberty_path(kit_name, "tt")))
    cell = kit.read_cell(kit.read_text(kit.liberty_path(kit_name, "tt")), name)
    text = netlist.cell_netlist(kit_name, name)
    ports = netlist.ports(netlist.subckt_lines(text, name))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(text)
    limits = {"high_phase_ns": HIGH_PHASE_NS}
    initial = constraint.start_state(header, cell, "../cell.spice", text, ports, variant, folder / "condition", limits=limits)
    job = plan.Job(kit_name, "tt", name, "recovery", plan.criterion("passfail"), variant)
    (request,) = constraint.search_points(job, header, cell, "../cell.spice", ports, [POINT], folder / "ic", initial=initial)
    passing, failing = request.outcome
    found = constraint.conditioning(header, cell, "../cell.spice", text, ports, variant, limits)
    bench = CycledBench(header, cell, "../cell.spice", ports, variant, found.waves[plan.role(cell).clock], found.stop_ps)
    simulator = bench.start(folder / "cycled")
    try:
        ramps = bench.ramps(*POINT)
        verdicts = [search.judge(constraint.verdict_of(job), bench.run(simulator, *ramps, skew))[0]
                    for skew in (passing - AGREE_PS / 2, failing + AGREE_PS / 2)]
    finally:
        simulator.close()
    print(f"{kit_name} {short} {variant}: .ic start {passing:.3f} ps passes, {failing:.3f} ps fails; cycle simulated: "
          f"{'stores' if verdicts[0] else 'does not store'} at {passing - AGREE_PS / 2:.3f}, "
          f"{'stores' if verdicts[1] else 'does not store'} at {failing + AGREE_PS / 2:.3f} ps", flush=True)
    return (passing, failing), verdicts


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("starts")


@pytest.fixture(scope="module")
def compared(root):
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {kind: pool.submit(compare, *kind, root / "_".join(kind)) for kind in KINDS}
        return {kind: future.result() for kind, future in futures.items()}


@pytest.mark.parametrize("kind", KINDS, ids=["-".join(kind) for kind in KINDS])
def test_the_ic_start_agrees_with_the_cycle_simulated(compared, kind):
    (passing, failing), verdicts = compared[kind]
    assert verdicts == [True, False], f"the simulated cycle's boundary lies more than {AGREE_PS:g} ps from the .ic start's"


def test_the_measured_edge_10_ns_later_keeps_the_boundary(hd_flop, compared, root, tmp_path):
    """The bracket of the .ic start that the comparison searched, checked with the edge 10 ns later on the same
    conditioning, which its digest finds."""
    name, header, cell, text, ports = hd_flop
    (tmp_path / "cell.spice").write_text(text)
    limits = {"high_phase_ns": HIGH_PHASE_NS}
    folder = root / "hd_dfrtp_1_conditioned" / "condition"
    initial = constraint.start_state(header, cell, "../cell.spice", text, ports, "conditioned", folder, limits=limits)
    job = plan.Job("hd", "tt", name, "recovery", plan.criterion("passfail"), "conditioned")
    (passing, failing), _ = compared[("hd", "dfrtp_1", "conditioned")]
    seeds = {0: ((passing + failing) / 2, AGREE_PS / 2 + abs(failing - passing) / 2)}
    (later,) = constraint.search_points(job, header, cell, "../cell.spice", ports, [POINT], tmp_path / "later", seeds=seeds,
                                        checks={0}, limits={"lead_ps": constraint.LEAD_PS + 10000.0}, initial=initial)
    print(f"boundary {passing:.3f} to {failing:.3f} ps with the edge {constraint.LEAD_PS:g} ps after the start; "
          f"10 ns later it lies within {seeds[0][1]:.3f} ps of its middle: {later.outcome[0]}")
    assert later.outcome == (True,)


def test_a_start_that_leaves_q_at_the_wrong_old_value_fails(hd_flop, tmp_path):
    name, header, cell, text, ports = hd_flop
    (tmp_path / "cell.spice").write_text(text)
    role = plan.role(cell)
    right = conditioning(hd_flop)
    released = dict(right.waves, RESET_B=[(0.0, 1)])

    # the cycle stores D = 1 with RESET_B released, where the start needs Q forced low
    wrong = conditioning(hd_flop, released, expected=role.forced)
    with pytest.raises(condition.ConditionError, match="Q ends the conditioning at 1"):
        wrong.run(tmp_path / "wrong")

    # the same state given to the bench fails at its first run
    stored = conditioning(hd_flop, released, expected=1).run(tmp_path / "stored")
    job = plan.Job("hd", "tt", name, "recovery", plan.criterion("passfail"), "conditioned")
    with pytest.raises(search.SearchError, match="before the first edge"):
        constraint.search_points(job, header, cell, "../cell.spice", ports, [POINT], tmp_path / "search", initial=stored)


def test_the_reported_5_ns_boundary_agrees_with_the_cycle_simulated(compared):
    """reports/high_phase.md against a second simulation: the cycle run inside every transient of hd dfrtp_1."""
    from pathlib import Path

    report = Path("reports/high_phase.md")
    if not report.exists():
        pytest.fail(f"{report} is missing: make phases writes it")
    rows = [line.split("|") for line in report.read_text().splitlines() if line.startswith("| passfail | conditioned | 5 ns |")]
    assert len(rows) == 1, f"{report} gives no single pass-fail row at 5 ns"
    reported = float(rows[0][5].split()[0])
    (passing, failing), verdicts = compared[("hd", "dfrtp_1", "conditioned")]
    print(f"reported {reported:.2f} ps; the cycle simulated stores at {passing - AGREE_PS / 2:.3f} and not at "
          f"{failing + AGREE_PS / 2:.3f} ps")
    assert verdicts == [True, False] and passing - AGREE_PS <= reported <= failing + AGREE_PS


# Conditionings simulated together in one deck

def pulse_conditionings(hd_flop, folder):
    """Two conditioned pulse states of hd dfrtp_1 whose cycles end at different times."""
    name, header, cell, text, ports = hd_flop
    (folder / "cell.spice").write_text(text)
    found = {}
    for state in [state for states in pulse.states(plan.role(cell)).values() for state in states if state.start == "conditioned"]:
        made = pulse.conditioning(header, cell, str(folder / "cell.spice"), text, ports, state, {"high_phase_ns": HIGH_PHASE_NS})
        found.setdefault(made.stop_ps, made)
    short, long = (found[stop] for stop in sorted(found)[:1] + sorted(found)[-1:])
    assert short.stop_ps < long.stop_ps
    return short, long


def batch_output(items, volts, end=None):
    found = session.Output()
    found.lines.append(("end", [end or f"{max(item.stop_ps for item in items) * 1e-12:.6g}"]))
    for number, values in enumerate(volts, 1):
        for node, value in values.items():
            found.lines.append(("node", [str(number), node, value]))
    found.lines.append(("done", []))
    return found


def test_conditionings_run_together_agree_with_each_run_alone(hd_flop, tmp_path):
    short, long = pulse_conditionings(hd_flop, tmp_path)
    alone = [made.run(tmp_path / f"alone{number}") for number, made in enumerate((short, long))]
    items = [(short, tmp_path / "short"), (long, tmp_path / "long")]
    together = condition.run_together(items, tmp_path / "together")
    worst = max(abs(one[node] - other[node]) for one, other in zip(alone, together) for node in one)
    print(f"stops {short.stop_ps:g} and {long.stop_ps:g} ps; worst difference from each run alone {worst * 1e3:.4f} mV")
    assert worst <= 1e-4
    # each result lies under its own digest, where a run alone and a second batch read it back
    assert json.loads((tmp_path / "short" / "state.json").read_text())["together"]["of"] == 2
    assert short.run(tmp_path / "short") == together[0]
    assert condition.run_together(items, tmp_path / "again") == together and not (tmp_path / "again").exists()


def test_a_conditioning_is_put_off_and_never_brought_forward(hd_flop, tmp_path):
    short, _ = pulse_conditionings(hd_flop, tmp_path)
    body = dict((pin, found) for _, pin, found in short.shifted(100.0))
    clock = [float(value) for value in body["CLK"][4:-1].split()]
    original = [time for time, _ in short.waves["CLK"]]
    print(body["CLK"])
    assert clock[0] == 0.0 and clock[2] == pytest.approx((original[1] + 100.0) * 1e-12, rel=1e-9)
    with pytest.raises(condition.ConditionError, match="put off"):
        short.shifted(-1.0)


@pytest.mark.parametrize("damage", ["garbled line", "wrong Q in the second", "short run", "missing node"])
def test_a_garbled_or_failing_batch_fails(hd_flop, tmp_path, monkeypatch, damage):
    short, long = pulse_conditionings(hd_flop, tmp_path)
    volts = [{node: "0.5" for node in made.nodes} | {"q": f"{made.expected * 1.8:g}"} for made in (short, long)]
    end = None
    if damage == "wrong Q in the second":
        volts[1]["q"] = f"{(1 - long.expected) * 1.8:g}"
    elif damage == "short run":
        end = f"{long.stop_ps * 1e-12 * 0.99:.6g}"
    elif damage == "missing node":
        del volts[0]["a_639_47#"]
    output = batch_output([short, long], volts, end)
    if damage == "garbled line":
        output.lines.insert(2, ("node", ["1", "a_639_47#"]))
    monkeypatch.setattr(condition.session, "run", lambda *arguments, **options: output)
    with pytest.raises(condition.ConditionError):
        condition.run_together([(short, tmp_path / "short"), (long, tmp_path / "long")], tmp_path / "together")
    assert not (tmp_path / "long" / "digest").exists()


def test_conditionings_of_different_cells_are_not_run_together(hd_flop, tmp_path):
    short, _ = pulse_conditionings(hd_flop, tmp_path)
    other = plan.full_name("hd", "dfrtp_4")
    header = kit.Header(kit.read_header(kit.liberty_path("hd", "tt")))
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), other)
    text = netlist.cell_netlist("hd", other)
    state = [state for state in pulse.states(plan.role(cell))[("CLK", False)] if state.start == "conditioned"][0]
    made = pulse.conditioning(header, cell, str(tmp_path / "other.spice"), text, netlist.ports(netlist.subckt_lines(text, other)),
                              state, {"high_phase_ns": HIGH_PHASE_NS})
    with pytest.raises(condition.ConditionError, match="share the cell"):
        condition.run_together([(short, tmp_path / "a"), (made, tmp_path / "b")], tmp_path / "together")


class LevelsOnly:
    """Stands in for a session: every transient runs to its end, and Q's normalised levels are the ones given."""

    def __init__(self, before):
        self.before = before

    def command(self, lines, gate=None, measures="$^"):
        found = session.Output()
        if any(line.startswith("tran ") for line in lines):
            found.lines.append(("end", ["1e-6"]))
        elif any("lirem_before" in line for line in lines):
            found.lines.append(("levels", ["0.0", f"{self.before:g}", f"{self.before:g}"]))
        return found


@pytest.mark.parametrize("before, passes", [(0.099, True), (0.101, False)])
def test_q_just_inside_and_just_past_the_forced_band_before_the_first_edge(hd_flop, before, passes):
    name, header, cell, text, ports = hd_flop
    bench = constraint.Bench(header, cell, "cell.spice", ports, variant="dc")
    ramps = bench.ramps(0.01, 0.01)
    if passes:
        assert bench.run(LevelsOnly(before), *ramps, 500.0).final == 0.0
    else:
        with pytest.raises(search.SearchError, match="before the first edge"):
            bench.run(LevelsOnly(before), *ramps, 500.0)
