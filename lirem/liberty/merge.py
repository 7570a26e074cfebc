"""One library per kit, corner and criterion"""

import json
import shutil

from .. import kit, measure, plan
from ..plan import REMODEL, committed_path, grids_path, library_path, measured_path
from . import writer


def merge(kit_name, corner, chosen, cells, root=plan.BUILD):
    groups, grids, measured = [], {}, {}
    for cell in cells:
        path = writer.cell_path(kit_name, corner, chosen, cell, root)
        if not path.exists():
            raise plan.PlanError(f"{path} is missing: run the model stage first (make model)")
        groups.append(kit.cell_text(path.read_text(), cell))
        grids[cell] = json.loads(path.with_suffix(".json").read_text())
        measured[cell] = json.loads(path.with_suffix(".measured.json").read_text())
    lines = writer.header_lines(kit_name, corner, chosen, writer.templates_of("\n".join(groups).splitlines()),
                                starts=writer.measured_starts(measured))
    text = "\n".join(lines) + "\n" + "\n".join(groups) + "\n}\n"
    path = library_path(kit_name, corner, chosen, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    measure.write_atomic(path, text)
    measure.write_atomic(grids_path(path), json.dumps(grids, indent=1, sort_keys=True) + "\n")
    measure.write_atomic(measured_path(path), json.dumps(measured, sort_keys=True, indent=0) + "\n")
    return path


def committed_measurements(kit_name, corner, chosen):
    source = measured_path(committed_path(kit_name, corner, chosen))
    if not source.exists():
        raise plan.PlanError(f"{source} is missing: make publish writes it beside the library")
    return json.loads(source.read_text())


def remodel(kit_name, corner, chosen, cells):
    """Model a committed library again from the measurements committed beside it, into build/remodel/."""
    measured = committed_measurements(kit_name, corner, chosen)
    for cell in cells:
        if cell not in measured:
            raise plan.PlanError(f"the committed measurements of {kit_name} {corner} {chosen.name} hold no {cell}")
        writer.write_cell(kit_name, corner, cell, chosen, measured[cell], REMODEL)
    return merge(kit_name, corner, chosen, cells, REMODEL)


def publish(kit_name, corner, chosen, root=plan.BUILD):
    """Copy a built library, its grids and its measurements to lib/, where they are committed."""
    built = library_path(kit_name, corner, chosen, root)
    target = committed_path(kit_name, corner, chosen)
    target.parent.mkdir(parents=True, exist_ok=True)
    for source, destination in ((built, target), (grids_path(built), grids_path(target)),
                                (measured_path(built), measured_path(target))):
        if not source.exists():
            raise plan.PlanError(f"{source} is missing: run make merge first")
        shutil.copyfile(source, destination)
    return target
