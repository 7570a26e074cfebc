"""The conditioned boundary against the length of the clock's active phase"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, netlist, plan
from ..measure import constraint
from . import report

KIT, SHORT, CORNER = "hd", "dfrtp_1", "tt"
POINT = (0.01, 0.01)
PHASES_NS = (5.0, 1000.0, 10000.0)
FOLDER = Path("build/phases")
PATH = Path("reports/high_phase.md")


def boundary(header, cell, text, ports, variant, high_phase_ns, chosen, folder):
    """(passing, failing) skew in ps of recovery at POINT from a start, with its conditioning's a_639_47."""
    name = cell["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(text)
    initial = constraint.start_state(header, cell, "../cell.spice", text, ports, variant, folder / "condition",
                                     limits={"high_phase_ns": high_phase_ns} if high_phase_ns else None)
    job = plan.Job(KIT, CORNER, name, "recovery", chosen, variant)
    (request,) = constraint.search_points(job, header, cell, "../cell.spice", ports, [POINT], folder / "search", initial=initial)
    node = (initial or {}).get("a_639_47#")
    print(f"phases {name} {chosen.name} {variant} {high_phase_ns or '-'} ns: boundary {request.outcome[0]:.3f} ps", flush=True)
    return request.outcome, node, request.reference


def write(arguments):
    name = plan.full_name(KIT, SHORT)
    header = kit.Header(kit.read_header(kit.liberty_path(KIT, CORNER)))
    cell = kit.read_cell(kit.read_text(kit.liberty_path(KIT, CORNER)), name)
    text = netlist.cell_netlist(KIT, name)
    ports = netlist.ports(netlist.subckt_lines(text, name))
    criteria = [plan.criterion(criterion, arguments.fraction) for criterion in arguments.criteria]
    cases = [(chosen, "dc", None) for chosen in criteria] + [(chosen, "conditioned", phase) for chosen in criteria for phase in PHASES_NS]
    with ThreadPoolExecutor(arguments.jobs or 2) as pool:
        found = list(pool.map(lambda case: boundary(header, cell, text, ports, case[1], case[2], case[0],
                                                    FOLDER / f"{case[0].name}_{case[1]}_{case[2] or 0:g}"), cases))
    lines = [f"# The conditioned start against the clock's active phase", "",
             f"Written by `make phases` at commit {report.git_commit()}: {KIT} {SHORT} at {CORNER}, both ramps at "
             f"{POINT[0]:g} ns, the kit's lowest load, the last release that still stores in ps after the clock edge. The "
             "conditioned start is one clock cycle under the asserted RESET_B, the clock high for the phase given and low "
             "for 5 ns, simulated once and given to every transient of the search by .ic. a_639_47 is the floating stack node "
             "of the master's clocked feedback at the end of that cycle.", "",
             "| criterion | start | active phase | a_639_47 | boundary | reference clock-to-Q |", "|---|---|---|---|---|---|"]
    for (chosen, variant, phase), ((passing, _), node, reference) in zip(cases, found):
        lines.append(f"| {chosen.name} | {variant} | " + (f"{phase:g} ns" if phase else "none") + " | "
                     + (f"{node:.4f} V" if node is not None else "DC point") + f" | {passing:.2f} ps | "
                     + (f"{reference:.2f} ps" if reference and reference > 0 else "not used") + " |")
    moves = []
    for chosen in criteria:
        by_phase = {phase: outcome[0] for (found_chosen, variant, phase), (outcome, _, _) in zip(cases, found)
                    if found_chosen == chosen and variant == "conditioned"}
        moves.append(f"{by_phase[PHASES_NS[-1]] - by_phase[PHASES_NS[-2]]:+.2f} ps under {chosen.name}")
    lines += ["", f"The library states the phase it was conditioned with in its header comment. From {PHASES_NS[-2]:g} to "
              f"{PHASES_NS[-1]:g} ns the boundary moves by " + " and ".join(moves) + ", where a negative move asks the release "
              "to come earlier than the library's conditioned start does.", ""]
    PATH.parent.mkdir(parents=True, exist_ok=True)
    PATH.write_text("\n".join(lines))
    print(f"phases: {PATH}")
