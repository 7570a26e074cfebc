"""The synchroniser's simulated slack search, its SDC, and the gate against OpenSTA"""

import dataclasses

import pytest

from lirem import plan
from lirem.measure import search
from lirem.paths import correlate, simulate

PERIOD_PS = 4000.0
RELEASE_PS = 200.0
CRITERIA = [plan.criterion("passfail"), plan.criterion("pushout", 0.10)]


class StandIn:
    """The capture flop in Python: it stores where its clock edge comes at or after boundary[start] ps from the
    launching edge. Clock-to-Q is 200 ps, growing by 0.8 per ps over the 40 ps before the boundary; a removal that
    holds leaves a glitch of 3% of the swing."""

    kit_name = "hd"

    def __init__(self, boundary):
        self.boundary = boundary
        self.limits = dict(simulate.LIMITS)
        self.settings = simulate.Settings(PERIOD_PS, PERIOD_PS / 2, 0.1, 3000.0, 0.1, {"q": 0.002})
        self.edges = []

    def run(self, simulator, edge, start, gate=None):
        self.edges.append((edge, start))
        late = edge - self.boundary[start]
        if late >= 0:
            return search.Run(-edge, 1.0, 1.0, 200.0 + 0.8 * max(0.0, 40.0 - late)), RELEASE_PS
        return search.Run(-edge, 0.0, 0.03, -1.0), RELEASE_PS


def found_of(items, criterion, check):
    (item,) = [item for item in items if (item.criterion, item.check) == (criterion, check)]
    return item


@pytest.mark.parametrize("boundary", [40.0, -40.0, 700.0])
def test_the_search_finds_a_known_boundary_from_either_side_of_its_seed(boundary):
    print(f"stand-in boundary {boundary} ps from the launching edge")
    for start in simulate.STARTS:
        bench = StandIn(dict.fromkeys(simulate.STARTS, boundary))
        items, reference = simulate.search_start(bench, None, start, CRITERIA)
        recovery, removal = found_of(items, "passfail", "recovery"), found_of(items, "passfail", "removal")
        assert boundary <= recovery.passing_edge_ps < boundary + 0.1
        assert recovery.slack_ps == pytest.approx(PERIOD_PS - recovery.passing_edge_ps)
        assert boundary - 0.1 < removal.passing_edge_ps < boundary
        assert removal.slack_ps == removal.passing_edge_ps
        # pushout recovery: 10% over the 200 ps reference is 20 ps, reached 15 ps past the boundary
        pushout = found_of(items, "pushout10", "recovery")
        assert reference == 200.0
        assert boundary + 15.0 <= pushout.passing_edge_ps < boundary + 15.1
        assert found_of(items, "pushout10", "removal").passing_edge_ps == removal.passing_edge_ps
        print(f"  {start}: recovery edge {recovery.passing_edge_ps:.3f}, removal edge {removal.passing_edge_ps:.3f}, "
              f"pushout recovery edge {pushout.passing_edge_ps:.3f} ps, {len(bench.edges)} runs")


def test_a_boundary_past_the_count_limit_fails_rather_than_give_a_slack():
    # the seed bracket reaches 32 ps and doubles at most 4 times, to 992 ps; the pushout recovery of a boundary at
    # 975 ps lies 15 ps later, at 990 ps
    bench = StandIn(dict.fromkeys(simulate.STARTS, 1000.0))
    with pytest.raises(simulate.PathError, match="no bracket"):
        simulate.search_start(bench, None, "dc", CRITERIA)
    bench = StandIn(dict.fromkeys(simulate.STARTS, 975.0))
    items, _ = simulate.search_start(bench, None, "dc", CRITERIA)
    assert 975.0 <= found_of(items, "passfail", "recovery").passing_edge_ps < 975.1


# The binding start and the worst row

def found(start, slack_ps):
    return simulate.Found("passfail", "removal", start, slack_ps, slack_ps + 0.1, slack_ps, 200.0, 10)


@pytest.mark.parametrize("slacks, expected", [((5.0, 50.0), "dc"), ((50.0, 5.0), "conditioned")])
def test_the_binding_start_is_the_one_with_the_smaller_slack_in_either_order(slacks, expected):
    start, item = correlate.binding({"dc": found("dc", slacks[0]), "conditioned": found("conditioned", slacks[1])})
    assert start == expected and item.slack_ps == min(slacks)


def test_a_check_without_both_starts_fails():
    with pytest.raises(simulate.PathError, match="every start"):
        correlate.binding({"dc": found("dc", 5.0)})


def row(difference_ps, delay_ps=200.0, check="removal", kit_name="hd", path="synchroniser", flop="capture"):
    return correlate.Row(path, flop, kit_name, "passfail", check, 10.0 + difference_ps, -20.0, 10.0, "dc", 60.0,
                         {"conditioned": 60.0, "dc": 10.0}, delay_ps, 200.0)


@pytest.mark.parametrize("differences, expected", [((3.0, -9.0), 1), ((-9.0, 3.0), 0)])
def test_the_worst_row_is_the_farthest_from_its_simulation_in_either_order(differences, expected):
    rows = [row(differences[0], kit_name="hd"), row(differences[1], kit_name="hdll")]
    assert correlate.worst(rows) is rows[expected]


@pytest.mark.parametrize("differences, expected", [((2.0, -7.5), 1), ((-7.5, 2.0), 0)])
def test_the_worst_flop_of_the_tree_is_picked_in_either_order(differences, expected):
    rows = [row(difference, path="tree", kit_name="hd+hdll", flop=f"capture_{number}", delay_ps=400.0)
            for number, difference in enumerate(differences, 1)]
    assert correlate.worst(rows).flop == f"capture_{expected + 1}"


def test_the_worst_of_no_rows_fails():
    with pytest.raises(simulate.PathError):
        correlate.worst([])


@pytest.mark.parametrize("difference_ps, within", [(19.9, True), (20.1, False), (-19.9, True), (-20.1, False)])
def test_the_gate_holds_openstas_slack_within_10_percent_of_the_path_delay(difference_ps, within):
    assert row(difference_ps, delay_ps=200.0).within is within


# The SDC

def test_the_committed_sdc_gives_the_simulated_waveforms():
    settings = simulate.read_sdc()
    print(settings)
    assert settings == simulate.Settings(4000.0, 2000.0, 0.1, 3000.0, 0.1, {"q": 0.002})


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "is missing"),
    (lambda text: text + "set_false_path -from [get_ports rst_n]\n", "not a command"),
    (lambda text: text + "set_load 0.004 [get_ports q]\n", "a second load on port q"),
    (lambda text: "\n".join(line for line in text.splitlines() if "set_input_delay" not in line), "no input_delay"),
    (lambda text: "\n".join(line for line in text.splitlines() if "set_load" not in line), "no load"),
])
def test_an_sdc_that_the_simulation_cannot_follow_fails(tmp_path, change, message):
    changed = change(simulate.SDC.read_text())
    path = tmp_path / "synchroniser.sdc"
    if changed is not None:
        path.write_text(changed)
    with pytest.raises(simulate.PathError, match=message):
        simulate.read_sdc(path)


def test_a_path_whose_loads_are_not_on_its_outputs_fails():
    settings = simulate.Settings(4000.0, 2000.0, 0.1, 3000.0, 0.1, {"stage2": 0.002})
    with pytest.raises(simulate.PathError, match="loads on"):
        simulate.Bench(simulate.synchroniser("hd"), settings=settings)


def test_a_synchroniser_of_a_kit_not_on_this_machine_fails():
    with pytest.raises(simulate.PathError, match="nokit"):
        simulate.synchroniser("nokit")


# The committed record

def committed_rows():
    if not correlate.RECORD.exists():
        raise simulate.PathError(f"{correlate.RECORD} is missing: run make paths")
    return correlate.read_record()


@pytest.mark.parametrize("kit_name", ["hd", "hdll"])
def test_the_simulated_path_delay_agrees_with_the_library_clock_to_q_within_5_percent(kit_name):
    # OpenSTA's arrival is the library's CLK to Q at the RESET_B load, held to the table by hand in test_path_sta.py
    for found in (row for row in committed_rows() if (row.path, row.kit) == ("synchroniser", kit_name)):
        print(f"{kit_name} {found.criterion} {found.check}: the deck's path delay {found.path_delay_ps:.2f} ps, "
              f"the library's clock-to-Q {found.sta_arrival_ps:.2f} ps")
        assert abs(found.path_delay_ps - found.sta_arrival_ps) <= 0.05 * found.sta_arrival_ps


def test_a_recovery_table_raised_just_past_the_bound_misses_and_just_inside_it_holds(tmp_path):
    from test_path_sta import raise_recovery
    from lirem import kit
    from lirem.paths import sta

    (found,) = [row for row in committed_rows()
                if (row.path, row.kit, row.criterion, row.check) == ("synchroniser", "hd", "passfail", "recovery")]
    library = sta.libraries_of("hd", "passfail")[0]
    # raising the table lowers OpenSTA's slack one for one, so this much more reaches the bound below the simulation
    reach = correlate.BOUND * found.path_delay_ps + found.difference_ps
    for raised_ps, within in ((reach - 0.5, True), (reach + 0.5, False)):
        text, _ = raise_recovery(kit.read_text(library), "sky130_fd_sc_hd__dfrtp_1", f"{raised_ps / 1000:.6f}")
        copy = tmp_path / f"raised_{raised_ps:.2f}" / library.name
        copy.parent.mkdir()
        copy.write_text(text)
        checks = sta.run([copy], sta.verilog_of("hd"), sta.SDC, copy.parent / "sta")
        moved = dataclasses.replace(found, sta_lirem_ps=checks["recovery"].slack_ps)
        print(f"recovery raised by {raised_ps:.2f} ps: OpenSTA {moved.sta_lirem_ps:.2f} ps against {found.simulated_ps:.2f} ps "
              f"simulated, {moved.difference_pct:+.2f}% of the path delay")
        assert moved.sta_lirem_ps == pytest.approx(found.sta_lirem_ps - raised_ps, abs=0.01)
        assert moved.within is within


@pytest.mark.parametrize("change", [lambda record: record.pop("rows"), lambda record: record["rows"][0].pop("binding"),
                                    lambda record: record["rows"][0].update(path_delay_ps="207 ps")])
def test_a_missing_or_garbled_record_fails(tmp_path, change):
    import json
    record = json.loads(correlate.RECORD.read_text())
    change(record)
    path = tmp_path / "paths_tt.json"
    path.write_text(json.dumps(record))
    with pytest.raises(simulate.PathError, match="paths_tt.json"):
        correlate.read_record(path)
    with pytest.raises(simulate.PathError, match="not a record"):
        correlate.read_record(tmp_path / "absent.json")


# The transient's own checks, on a made-up ngspice

class Simulator:
    """Answers the path bench's commands as ngspice would for a run whose release reaches the capture flop
    release_ps after the launching edge and whose Q is at before (of the supply) ahead of the capture edge."""

    def __init__(self, bench, release_ps, before=0.0, stop_short=False):
        self.bench, self.release_ps, self.before, self.stop_short = bench, release_ps, before, stop_short

    def command(self, lines, gate=None, measures="$^"):
        from lirem.session import Output
        text = " ".join(lines)
        runs = [line for line in lines if line.startswith("tran ")]
        if runs:
            stop = float(runs[0].split()[2].replace("e-12", "")) * 1e-12
            return Output(lines=[("end", [f"{stop / 2 if self.stop_short else stop:.9e}"])])
        if "lirem levels" in text:
            released = (self.bench.launch_ps + self.release_ps) * 1e-12
            return Output(lines=[("levels", ["0", "0.01", f"{self.before}", "0", "1"])], measures=[("trelease", released)])
        return Output()


@pytest.fixture(scope="module")
def synchroniser_bench():
    return simulate.Bench(simulate.synchroniser("hd"))


@pytest.mark.parametrize("release_ps, fails", [(599.9, False), (600.1, True), (0.1, False), (-0.1, True)])
def test_a_path_delay_outside_0_to_600_ps_fails_the_run(synchroniser_bench, release_ps, fails):
    simulator = Simulator(synchroniser_bench, release_ps)
    if fails:
        with pytest.raises(search.SearchError, match="path delay"):
            synchroniser_bench.run(simulator, "capture", 50.0, "dc")
    else:
        run, delay = synchroniser_bench.run(simulator, "capture", 50.0, "dc")
        assert delay == pytest.approx(release_ps) and run.skew == -50.0 and run.delay == -1.0


@pytest.mark.parametrize("before, fails", [(0.099, False), (0.101, True)])
def test_a_capture_flop_above_10_percent_before_its_edge_fails_the_run(synchroniser_bench, before, fails):
    simulator = Simulator(synchroniser_bench, 200.0, before)
    if fails:
        with pytest.raises(search.SearchError, match="before its edge"):
            synchroniser_bench.run(simulator, "capture", 50.0, "conditioned")
    else:
        synchroniser_bench.run(simulator, "capture", 50.0, "conditioned")


def test_a_capture_edge_just_before_the_run_can_hold_it_is_refused(synchroniser_bench):
    lowest = synchroniser_bench.lowest_edge_ps
    synchroniser_bench.run(Simulator(synchroniser_bench, 200.0), "capture", lowest + 0.01, "dc")
    with pytest.raises(simulate.PathError, match="before the run"):
        synchroniser_bench.run(Simulator(synchroniser_bench, 200.0), "capture", lowest - 0.01, "dc")


def test_a_transient_that_stops_short_twice_fails(synchroniser_bench):
    with pytest.raises(search.SearchError, match="stopped at"):
        synchroniser_bench.run(Simulator(synchroniser_bench, 200.0, stop_short=True), "capture", 50.0, "dc")
