"""Run folders, digests and reuse of results"""

import json
import types

import pytest

from lirem import kit, measure, plan, session

CELL = "sky130_fd_sc_hd__dfrtp_1"


def test_folders_keep_criteria_and_fractions_apart():
    folders = {plan.Job("hd", "tt", CELL, "recovery", plan.criterion(name)).folder
               for name in ("passfail", "pushout10", "pushout20")}
    folders.add(plan.Job("hd", "tt", CELL, "recovery", plan.criterion("pushout", 0.05)).folder)
    assert len(folders) == 4
    assert all(CELL in str(folder) for folder in folders)
    assert plan.Job("hd", "tt", CELL, "delay").folder.parts[-3] == "any"


def test_digest_follows_every_input():
    header = kit.Header({"a": 1})
    base = measure.digest("netlist", "deck", header, {"fraction": 0.1})
    changed = [measure.digest("netlist2", "deck", header, {"fraction": 0.1}),
               measure.digest("netlist", "deck2", header, {"fraction": 0.1}),
               measure.digest("netlist", "deck", kit.Header({"a": 2}), {"fraction": 0.1}),
               measure.digest("netlist", "deck", header, {"fraction": 0.2})]
    assert len({base, *changed}) == 5
    assert measure.digest("netlist", "deck", header, {"fraction": 0.1}) == base


def test_atomic_write_leaves_no_partial_file(tmp_path):
    path = tmp_path / "result.csv"
    measure.write_atomic(path, "a,b\n1,2\n")
    assert path.read_text() == "a,b\n1,2\n"
    assert not list(tmp_path.glob("*.tmp"))


class FakeKind:
    """A measurement whose session is replaced, to count runs."""
    COLUMNS = ["index_1", "index_2", "value"]
    MEASURES = "$^"
    settings = {"fraction": 0.1}

    @classmethod
    def render(cls, job, header, cell, netlist_file, ports):
        return "* deck\n", [(0, 0, 0.01, 0.01)], dict(cls.settings)

    @staticmethod
    def rows(job, header, output, points):
        return [[0.01, 0.01, 0.123]]


@pytest.fixture
def fake(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    runs = []
    monkeypatch.setitem(measure.KINDS, "delay", FakeKind)
    monkeypatch.setattr(measure, "Context", lambda job: types.SimpleNamespace(
        header=kit.Header({"a": 1}), cell={}, netlist=".subckt x a\n.ends\n", ports=["a"]))
    monkeypatch.setattr(session, "run", lambda deck, folder, measures, progress=None: runs.append(folder) or session.Output())
    return runs


def test_result_is_reused_only_with_its_digest(fake):
    job = plan.Job("hd", "tt", CELL, "delay")
    measure.run(job)
    measure.run(job)
    assert len(fake) == 1
    assert measure.read_result(job.folder)[0]["value"] == "0.123"
    FakeKind.settings = {"fraction": 0.2}
    try:
        measure.run(job)
    finally:
        FakeKind.settings = {"fraction": 0.1}
    assert len(fake) == 2


def test_result_without_digest_is_measured_again(fake):
    job = plan.Job("hd", "tt", CELL, "delay")
    measure.run(job)
    (job.folder / "digest").unlink()
    measure.run(job)
    assert len(fake) == 2


def test_constraint_tables_of_a_cell_are_reused_only_together(monkeypatch, tmp_path, kit_inputs):
    from lirem.measure import constraint
    monkeypatch.chdir(tmp_path)
    header, cell = kit_inputs
    monkeypatch.setattr(measure, "Context", lambda job: types.SimpleNamespace(
        header=header, cell=cell, netlist=".subckt x a\n.ends\n", ports="CLK D RESET_B VGND VNB VPB VPWR Q".split()))
    groups = []

    def run_group(jobs, context, folder, **options):
        groups.append(sorted(job.label() for job in jobs))
        return {job: ([[0.01, 0.01, 0.1, 100.0, 100.05, 5, 7, -1.0, "round0", 1]],
                      {"status": "agrees", "axes": [[0.01], [0.01]], "worst_miss_ps": 0.0, "transients": 7}) for job in jobs}

    monkeypatch.setattr(constraint, "run_group", run_group)
    jobs = [plan.Job("hd", "tt", CELL, arc, plan.criterion(name)) for arc in plan.CONSTRAINT_ARCS for name in ("passfail", "pushout")]
    measure.run_constraints(jobs)
    measure.run_constraints(jobs)
    assert len(groups) == 1 and len(groups[0]) == 4
    (jobs[1].folder / "digest").unlink()
    measure.run_constraints(jobs)
    assert len(groups) == 2
    # a table measured alone shares no runs, so the group's results do not stand for it
    measure.run_constraints(jobs[:1])
    assert len(groups) == 3 and groups[-1] == [jobs[0].label()]


def test_a_conditioned_group_is_measured_again_when_its_conditioning_moves(monkeypatch, tmp_path, kit_inputs):
    from lirem.measure import constraint
    monkeypatch.chdir(tmp_path)
    header, cell = kit_inputs
    monkeypatch.setattr(measure, "Context", lambda job: types.SimpleNamespace(
        header=header, cell=cell, netlist=".subckt x a\n.ends\n", ports="CLK D RESET_B VGND VNB VPB VPWR Q".split()))
    groups, states = [], [{"a_639_47#": 1.0908, "q": 0.0}]

    def run_group(jobs, context, folder, initial=None, **options):
        groups.append(initial)
        return {job: ([[0.01, 0.01, 0.1, 100.0, 100.05, 5, 7, -1.0, "round0", 1]],
                      {"status": "agrees", "axes": [[0.01], [0.01]], "worst_miss_ps": 0.0, "transients": 7}) for job in jobs}

    monkeypatch.setattr(constraint, "run_group", run_group)
    monkeypatch.setattr(measure, "constraint_start", lambda job, context, limits: states[-1])
    jobs = [plan.Job("hd", "tt", CELL, arc, plan.criterion("passfail"), "conditioned") for arc in plan.CONSTRAINT_ARCS]
    measure.run_constraints(jobs)
    measure.run_constraints(jobs)
    states.append({"a_639_47#": 1.0331, "q": 0.0})
    measure.run_constraints(jobs)
    assert groups == states
    summary = json.loads((jobs[0].folder / "summary.json").read_text())
    assert summary["start"]["name"] == "conditioned" and summary["start"]["volts"] == states[-1]
    assert summary["start"]["high_phase_ns"] == 1000.0 and summary["start"]["idle_phase_ns"] == 5.0


def test_missing_result_fails(tmp_path):
    with pytest.raises(plan.PlanError, match="missing"):
        measure.read_result(tmp_path)


def test_model_takes_missing_arcs_only_from_the_committed_measurements(monkeypatch, tmp_path, capsys):
    from lirem.liberty import writer
    cell = plan.read_json(plan.kit_cell_path("hd", "tt", CELL))
    monkeypatch.setattr(plan, "BUILD", tmp_path / "build")
    plan.kit_cell_path("hd", "tt", CELL).parent.mkdir(parents=True)
    plan.kit_cell_path("hd", "tt", CELL).write_text(json.dumps(cell))
    chosen = plan.criterion("pushout")
    committed = {"shared": {"delay": [{"index_1": "0.01"}], "capacitance": [{"pin": "CLK"}]},
                 "constraints": {arc: {"variants": {start: {"rows": [], "summary": {"status": "agrees", "start": {"name": start}}}
                                                    for start in plan.STARTS}} for arc in plan.CONSTRAINT_ARCS},
                 "pulses": {"rows": [], "summary": {"tables": []}}}
    with pytest.raises(plan.PlanError, match="holds no result"):
        writer.measured_runs("hd", "tt", CELL, chosen)

    # a fresh removal from both starts and a fresh recovery from the DC start win over the committed ones, and every
    # other arc and start is filled and reported
    for arc, variant, value in (("removal", "dc", "0.171"), ("removal", "conditioned", "0.117"), ("recovery", "dc", "-0.171")):
        job = plan.Job("hd", "tt", CELL, arc, chosen, variant)
        job.folder.mkdir(parents=True)
        (job.folder / "result.csv").write_text(f"index_1,index_2,value\n0.01,0.01,{value}\n")
        (job.folder / "summary.json").write_text('{"status": "agrees"}')
    found = writer.measured_runs("hd", "tt", CELL, chosen, fill=committed)
    parts = found["constraints"]["removal"]["variants"]
    assert parts["dc"]["rows"][0]["value"] == "0.171" and parts["conditioned"]["rows"][0]["value"] == "0.117"
    recovery = found["constraints"]["recovery"]["variants"]
    assert recovery["dc"]["rows"][0]["value"] == "-0.171"
    assert recovery["conditioned"] is committed["constraints"]["recovery"]["variants"]["conditioned"]
    assert found["shared"] == committed["shared"] and found["pulses"] is committed["pulses"]
    said = capsys.readouterr().out
    assert "delay taken from the committed" in said and "recovery conditioned taken" in said
    assert "removal" not in said and "recovery dc" not in said

    # a start that neither build/runs nor the committed measurements hold fails
    del committed["constraints"]["recovery"]["variants"]["conditioned"]
    with pytest.raises(plan.PlanError, match="hold no recovery conditioned"):
        writer.measured_runs("hd", "tt", CELL, chosen, fill=committed)


def test_model_with_fill_takes_a_cell_it_did_not_measure_whole_from_the_committed_measurements(monkeypatch, capsys):
    from lirem import cli
    from lirem.liberty import merge, writer
    committed = {f"sky130_fd_sc_hd__{short}": {"committed": short} for short in ("dfrtp_1", "dfrtp_4")}
    calls = []
    monkeypatch.setattr(merge, "committed_measurements", lambda *arguments: committed)
    monkeypatch.setattr(writer, "write_cell", lambda kit_name, corner, cell, chosen, measured=None, fill=None:
                        calls.append((cell, measured, fill)) or cell)
    assert cli.main(["model", "--kits", "hd", "--cells", "dfrtp_1", "dfrtp_4", "--criteria", "passfail", "--fill", "committed",
                     "--measured", "dfrtp_4"]) == 0
    # dfrtp_1 was not measured: build/runs may hold an earlier build's result of it, which must not be read
    assert calls == [("sky130_fd_sc_hd__dfrtp_1", {"committed": "dfrtp_1"}, None),
                     ("sky130_fd_sc_hd__dfrtp_4", None, {"committed": "dfrtp_4"})]
    assert "dfrtp_1 passfail: every arc taken from the committed measurements" in capsys.readouterr().out


def test_a_text_field_that_would_break_its_csv_row_fails(tmp_path):
    with pytest.raises(plan.PlanError, match="break its csv row"):
        measure.write_csv(tmp_path / "result.csv", ["state", "value"], [["CLK high, D=1", 1.0]])
    measure.write_csv(tmp_path / "result.csv", ["state", "value"], [["CLK high D=1", 1.0]])
    assert measure.read_result(tmp_path)[0]["state"] == "CLK high D=1"


def test_model_reads_a_buffers_checks_between_grid_points_or_takes_the_committed_ones(monkeypatch, tmp_path):
    from lirem.liberty import writer
    name = plan.full_name("hd", "buf_2")
    cell = plan.read_json(plan.kit_cell_path("hd", "tt", name))
    monkeypatch.setattr(plan, "BUILD", tmp_path / "build")
    plan.kit_cell_path("hd", "tt", name).parent.mkdir(parents=True)
    plan.kit_cell_path("hd", "tt", name).write_text(json.dumps(cell))
    chosen = plan.criterion("passfail")
    summary = [{"figure": "rise_delay", "checks": "1"}]
    committed = {"shared": {"delay": [{"index_1": "0.01"}], "capacitance": [{"pin": "A"}], "between": summary}}
    assert writer.measured_runs("hd", "tt", name, chosen, fill=committed)["shared"]["between"] is summary
    del committed["shared"]["between"]
    with pytest.raises(plan.PlanError, match="hold no checks between its grid points"):
        writer.measured_runs("hd", "tt", name, chosen, fill=committed)

    # a fresh delay job's own checks win, and a fresh job without them fails
    folder = plan.Job("hd", "tt", name, "delay").folder
    folder.mkdir(parents=True)
    (folder / "result.csv").write_text("index_1,index_2,rise_delay_delay\n0.01,0.0005,0.05\n")
    with pytest.raises(plan.PlanError, match="between.csv is missing"):
        writer.measured_runs("hd", "tt", name, chosen, fill=committed)
    (folder / "between.csv").write_text("kind,i,j,index_1,index_2,figure,direct,read,error,bound\n"
                                        "c,0,0,0.02,0.001,rise_delay,0.05,0.051,0.001,0.002\n")
    found = writer.measured_runs("hd", "tt", name, chosen, fill=committed)["shared"]["between"]
    assert found[0]["figure"] == "rise_delay" and float(found[0]["error"]) == pytest.approx(0.001)
