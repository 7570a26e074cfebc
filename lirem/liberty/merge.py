"""One library per kit, corner and criterion"""

from .. import kit, measure, plan
from . import writer


def library_path(kit_name, corner, chosen):
    return plan.BUILD / "lib" / corner / f"lirem_{kit_name}__{corner}__{chosen.name}.lib"


def merge(kit_name, corner, chosen, cells):
    groups = []
    for cell in cells:
        path = writer.cell_path(kit_name, corner, chosen, cell)
        if not path.exists():
            raise plan.PlanError(f"{path} is missing: run the model stage first (make model)")
        groups.append(kit.cell_text(path.read_text(), cell))
    lines = writer.header_lines(kit_name, corner, chosen, writer.templates_of("\n".join(groups).splitlines()))
    text = "\n".join(lines) + "\n" + "\n".join(groups) + "\n}\n"
    path = library_path(kit_name, corner, chosen)
    path.parent.mkdir(parents=True, exist_ok=True)
    measure.write_atomic(path, text)
    return path
