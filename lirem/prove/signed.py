"""The verdicts of the last signoff runs, as a short report"""

import json
from datetime import datetime, timezone
from pathlib import Path

from .. import plan
from . import report

RUNS = Path("build/signoff")
REPORT = Path("reports/signoff_tt.md")



def read(name):
    path = RUNS / name / "report.json"
    if not path.exists():
        raise plan.PlanError(f"{path} is missing: run make signoff first")
    found = json.loads(path.read_text())
    if found.get("name") != name or "verdict" not in found or "checks" not in found:
        raise plan.PlanError(f"{path} does not read as a signoff report of {name}")
    return found, datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def write(criteria):
    lines = ["# Sign-off of the committed libraries at tt", "",
             f"Written by `make signoff-report` at commit {report.git_commit()} from the reports that `signoff run signoff/lirem.toml` "
             f"left in {RUNS}/, one run for each criterion, on the libraries committed in lib/tt/. Only SIGNOFF PASS is signed off.", ""]
    for chosen in criteria:
        name = f"lirem-{chosen.name}"
        found, stamp = read(name)
        lines += [f"## {chosen.describe()}", "", f"Run {name} of {stamp}: SIGNOFF {found['verdict']}.", "",
                  "| check | status | seconds | notes |", "|---|---|---|---|"]
        for check, result in found["checks"].items():
            notes = "; ".join(result.get("notes", [])).replace("|", "/")
            lines.append(f"| {check} | {result['status']} | {result.get('seconds', 0):.0f} | {notes} |")
        figures = found.get("figures", {})
        if figures:
            lines += ["", "| figure | value |", "|---|---|"]
            lines += [f"| {key} | {value:.1f} |" for key, value in sorted(figures.items())]
        libraries = sorted(path for path in found.get("inputs", {}) if path.startswith("lib/") and path.endswith(".lib"))
        lines += ["", "Libraries read: " + ", ".join(libraries) + ".", ""]
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines))
    print(f"signoff report: {REPORT}")
