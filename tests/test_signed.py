"""The sign-off report"""

import json

import pytest

from lirem import plan
from lirem.prove import signed


def run(folder, name, changes=None):
    found = {"name": name, "verdict": "PASS", "figures": {"kit_median_error_tt_plain_pct": 22.5},
             "checks": {"liberty": {"status": "pass", "seconds": 1.2, "notes": ["a note | with a bar"]}},
             "inputs": {f"lib/tt/lirem_hd__tt__{name.split('-')[1]}.lib": "0"}}
    found.update(changes or {})
    (folder / name).mkdir(parents=True)
    (folder / name / "report.json").write_text(json.dumps(found))


def test_report_gives_each_verdict_and_the_libraries_read(tmp_path, monkeypatch):
    monkeypatch.setattr(signed, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(signed, "REPORT", tmp_path / "signoff_tt.md")
    run(tmp_path / "runs", "lirem-passfail")
    run(tmp_path / "runs", "lirem-pushout10", {"verdict": "FAIL"})
    signed.write([plan.criterion("passfail"), plan.criterion("pushout")])
    text = (tmp_path / "signoff_tt.md").read_text()
    print(text)
    assert "SIGNOFF PASS." in text and "SIGNOFF FAIL." in text
    assert "| liberty | pass | 1 | a note / with a bar |" in text and "lib/tt/lirem_hd__tt__pushout10.lib" in text


def test_missing_or_foreign_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(signed, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(signed, "REPORT", tmp_path / "signoff_tt.md")
    with pytest.raises(plan.PlanError, match="is missing"):
        signed.write([plan.criterion("passfail")])
    run(tmp_path / "runs", "lirem-passfail", {"name": "another"})
    with pytest.raises(plan.PlanError, match="does not read as a signoff report"):
        signed.write([plan.criterion("passfail")])
