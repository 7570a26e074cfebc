"""Lirem command line"""

import argparse
import json
import sys
import time

from . import kit, netlist, plan
from .measure import condition
from .measure.search import SearchError


def stage_kit(arguments):
    texts = {}
    for kit_name in arguments.kits:
        for corner in arguments.corners:
            path = kit.liberty_path(kit_name, corner)
            print(f"kit {kit_name} {corner}: reading {path}", flush=True)
            header = kit.read_header(path)
            target = plan.header_path(kit_name, corner)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(json.dumps(header, indent=1, sort_keys=True) + "\n")
            texts[kit_name, corner] = kit.read_text(path)

    # Pair twins over the whole cell list
    corner = arguments.corners[0]
    names = {kit_name: set(kit.cell_names(texts[kit_name, corner] if (kit_name, corner) in texts
                                          else kit.read_text(kit.liberty_path(kit_name, corner)))) for kit_name in kit.KITS}
    pairs, unpaired = kit.twins(names["hd"], names["hdll"])
    for short, (hd_name, hdll_name) in pairs.items():
        print(f"twin {short}: {hd_name} and {hdll_name}")
    for short, owner in unpaired.items():
        print(f"unpaired {short}: only {kit.LIBRARY[owner]} has it")
    plan.twins_path().parent.mkdir(parents=True, exist_ok=True)
    plan.twins_path().write_text(json.dumps({"pairs": pairs, "unpaired": unpaired}, indent=1, sort_keys=True) + "\n")

    # Cells and netlists
    for kit_name in arguments.kits:
        source = kit.read_text(kit.netlist_source(kit_name))
        for short in arguments.cells:
            name = plan.full_name(kit_name, short)
            if name not in names[kit_name]:
                print(f"{kit_name} {short}: not in this kit, skipped as unpaired")
                continue
            path = netlist.write(kit_name, name, plan.BUILD / "netlists", source)
            print(f"netlist {kit_name} {short}: {path}")
            for corner in arguments.corners:
                cell = kit.read_cell(texts[kit_name, corner], name)
                cell["area"] = kit.lef_area(kit_name, name)
                target = plan.kit_cell_path(kit_name, corner, name)
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text(json.dumps(cell, indent=1) + "\n")


def stage_measure(arguments):
    from . import measure
    criteria = [plan.criterion(name, arguments.fraction) for name in arguments.criteria]
    jobs = plan.jobs(arguments.kits, arguments.corners, arguments.cells, criteria, arguments.starts)
    if arguments.only:
        jobs = [job for job in jobs if job.arc in arguments.only]
    measure.run_all(jobs, arguments.jobs, arguments.verbose, arguments.start, {"high_phase_ns": arguments.high_phase})


def stage_model(arguments):
    from .liberty import merge, writer
    criteria = [plan.criterion(name, arguments.fraction) for name in arguments.criteria]
    for kit_name in arguments.kits:
        for corner in arguments.corners:
            for short in plan.cells_in(kit_name, arguments.cells):
                for chosen in criteria:
                    cell = plan.full_name(kit_name, short)
                    fill = merge.committed_measurements(kit_name, corner, chosen).get(cell) if arguments.fill else None
                    if fill is not None and arguments.measured is not None and short not in arguments.measured:
                        # a cell that this build did not measure takes every arc from the committed measurements,
                        # whatever an earlier build left in build/runs
                        print(f"model {kit_name} {corner} {short} {chosen.name}: every arc taken from the committed measurements")
                        path = writer.write_cell(kit_name, corner, cell, chosen, measured=fill)
                    else:
                        path = writer.write_cell(kit_name, corner, cell, chosen, fill=fill)
                    print(f"model {kit_name} {corner} {short} {chosen.name}: {path}")


def stage_merge(arguments):
    from .liberty import merge
    criteria = [plan.criterion(name, arguments.fraction) for name in arguments.criteria]
    for kit_name in arguments.kits:
        for corner in arguments.corners:
            for chosen in criteria:
                path = merge.merge(kit_name, corner, chosen, [plan.full_name(kit_name, short)
                                                              for short in plan.cells_in(kit_name, arguments.cells)])
                print(f"merge {kit_name} {corner} {chosen.name}: {path}")


def stage_publish(arguments):
    from .liberty import merge
    root = plan.REMODEL if arguments.source == "remodel" else plan.BUILD
    for kit_name in arguments.kits:
        for corner in arguments.corners:
            for chosen in criteria_of(arguments):
                print(f"publish {kit_name} {corner} {chosen.name}: {merge.publish(kit_name, corner, chosen, root)}")


def stage_remodel(arguments):
    from .liberty import merge
    for kit_name in arguments.kits:
        for corner in arguments.corners:
            for chosen in criteria_of(arguments):
                cells = [plan.full_name(kit_name, short) for short in plan.cells_in(kit_name, arguments.cells)]
                print(f"remodel {kit_name} {corner} {chosen.name}: {merge.remodel(kit_name, corner, chosen, cells)}")


def stage_replay(arguments):
    from .liberty import merge
    from .prove import replay
    try:
        misses = replay.run(arguments.kits, arguments.corners, arguments.cells, criteria_of(arguments), only=arguments.only,
                            scope=arguments.scope, record=arguments.record, starts=arguments.starts,
                            binding=arguments.binding, passed=arguments.passed)
    except replay.ReplayError as error:
        raise plan.PlanError(f"replay: {error}") from None
    if not arguments.record:
        return

    # Leave the tables that missed out of the committed libraries
    for kit_name, corner, name in sorted({(miss["kit"], miss["corner"], miss["criterion"]) for miss in misses}):
        chosen = plan.criterion(name)
        cells = sorted(merge.committed_measurements(kit_name, corner, chosen))
        merge.remodel(kit_name, corner, chosen, cells)
        print(f"publish {kit_name} {corner} {name}: {merge.publish(kit_name, corner, chosen, plan.REMODEL)}, "
              "with the tables that missed left out")


def stage_omitted(arguments):
    from .prove import kitarcs, omitted
    try:
        omitted.check()
        kitarcs.check()
    except omitted.OmittedError as error:
        raise plan.PlanError(str(error)) from None


def criteria_of(arguments):
    return [plan.criterion(name, arguments.fraction) for name in arguments.criteria]


def stage_map(arguments):
    from .liberty import merge
    from .prove import mapping
    criteria = [plan.criterion(name, arguments.fraction) for name in arguments.criteria]
    failures = []
    for kit_name in arguments.kits:
        for corner in arguments.corners:
            for chosen in criteria:
                library = plan.committed_path(kit_name, corner, chosen)
                for design in mapping.DESIGNS:
                    folder = plan.BUILD / "map" / kit_name / corner / chosen.name
                    try:
                        flops = mapping.map_design(design, library, kit_name, corner, folder)
                        print(f"map {design} on {library.name}: {flops} flops of the written library, no warning")
                    except mapping.MappingError as error:
                        print(f"map {design} on {library.name}: FAILED: {error}")
                        failures.append(design)
    if failures:
        raise plan.PlanError(f"{len(failures)} mappings failed")


def stage_report(arguments):
    from .prove import report
    report.write(arguments)


def stage_compare(arguments):
    from .prove import compare
    compare.write(arguments)


def stage_phases(arguments):
    from .prove import phases
    phases.write(arguments)


def stage_dependent(arguments):
    from .prove import contour, corner
    parts = arguments.only or ["contour", "corner"]
    unknown = set(parts) - {"contour", "corner"}
    if unknown:
        raise plan.PlanError(f"make dependent runs contour and corner, not {', '.join(sorted(unknown))}")
    if "contour" in parts:
        contour.write(arguments)
    if "corner" in parts:
        corner.write(arguments)


def stage_contour_replay(arguments):
    from .prove import contour
    contour.replay_stage(arguments)


def stage_releasing_replay(arguments):
    from .prove import releasing
    releasing.replay_stage(arguments)


def stage_releasing_report(arguments):
    from .prove import releasing
    releasing.write_report(arguments)


def stage_paths(arguments):
    from .paths import correlate, sta
    started = time.time()
    try:
        paths = correlate.paths_of(arguments.only or list(correlate.PATHS), arguments.kits)
        rows, settings = correlate.run_all(paths, criteria_of(arguments), plan.BUILD / "paths" / "tt", arguments.jobs or 1)
    except sta.PathError as error:
        raise plan.PlanError(f"paths: {error}") from None
    correlate.write_report(rows, settings, took=time.time() - started)
    for row in rows:
        print(f"paths {row.path} {row.kit} {row.flop} {row.criterion} {row.check}: OpenSTA {row.sta_lirem_ps:.2f} ps "
              f"(kit {row.sta_kit_ps:.2f}), simulated {row.simulated_ps:.2f} ps from the {row.binding} start, path delay "
              f"{row.path_delay_ps:.2f} ps: {row.difference_pct:+.1f}% {'within' if row.within else 'MISS'}")
    misses = [row for row in rows if not row.within]
    print(f"paths: took {time.time() - started:.0f} s")
    if misses:
        raise plan.PlanError(f"{len(misses)} path checks miss the bound of {correlate.BOUND:.0%} of the path delay: "
                             + "; ".join(f"{row.path} {row.kit} {row.flop} {row.criterion} {row.check} OpenSTA "
                                         f"{row.sta_lirem_ps:.2f} ps against {row.simulated_ps:.2f} ps simulated"
                                         for row in misses))


def stage_signed(arguments):
    from .prove import signed
    signed.write(criteria_of(arguments))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lirem")
    parser.add_argument("-v", "--verbose", action="store_true")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function in (("kit", stage_kit), ("measure", stage_measure), ("model", stage_model),
                           ("merge", stage_merge), ("remodel", stage_remodel), ("publish", stage_publish), ("map", stage_map),
                           ("replay", stage_replay), ("omitted", stage_omitted), ("report", stage_report),
                           ("compare", stage_compare), ("phases", stage_phases), ("dependent", stage_dependent),
                           ("contour-replay", stage_contour_replay), ("releasing-replay", stage_releasing_replay),
                           ("releasing-report", stage_releasing_report), ("paths", stage_paths),
                           ("signoff-report", stage_signed)):
        command = commands.add_parser(name)
        command.set_defaults(function=function)
        command.add_argument("--kits", nargs="+", default=list(kit.KITS), choices=kit.KITS)
        command.add_argument("--corners", nargs="+", default=["tt"], choices=list(kit.CORNERS))
        command.add_argument("--cells", nargs="+", default=["dfrtp_1"])
        command.add_argument("--criteria", nargs="+", default=["passfail", "pushout"])
        command.add_argument("--fraction", type=float, default=plan.DEFAULT_FRACTION)
        command.add_argument("--high-phase", type=float, default=condition.HIGH_PHASE_NS, dest="high_phase")
        command.add_argument("--starts", nargs="+", default=list(plan.STARTS), choices=plan.STARTS)
        command.add_argument("-j", "--jobs", type=int, default=None)
        command.add_argument("--only", nargs="+", default=None)
        command.add_argument("--start", choices=["committed"], default=None)
        command.add_argument("--source", choices=["build", "remodel"], default="build")
        command.add_argument("--fill", choices=["committed"], default=None)
        command.add_argument("--measured", nargs="+", default=None)
        command.add_argument("--scope", choices=["full", "one"], default="full")
        command.add_argument("--record", action="store_true")
        # the full replay's points, each run from the start whose fit binds there (CI); make publish runs both
        command.add_argument("--binding", action="store_true")
        # cells that another replay of the same run covers in full, as KIT/CELL (CI's sample)
        command.add_argument("--passed", nargs="+", default=[], metavar="KIT/CELL")
        command.add_argument("-v", "--verbose", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except (kit.KitError, plan.PlanError, netlist.NetlistError, SearchError) as error:
        print(f"lirem: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
