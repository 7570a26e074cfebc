"""Contour point testbench"""

import re
import string
import time
from functools import partial
from pathlib import Path

import pytest

import bench_common as common
from bench_common import BenchError, KitCell, Role, committed, model_lines, port_nodes, pwl
from lirem.prove import contour
from test_bench import LEAD_NS, cycle, read_phases

CASES = Path(__file__).parent / "cases"
BENCH = CASES / "contour_bench.sp"
FRACTION = 0.10
FAR = 5000e-12              # the pushout reference's release ahead of the clock
T50 = 6500e-12              # the DC start's clock edge crosses half here, after the reference's slowest release ramp
TAIL = 1500e-12
STEP_PS = 2.0
FORCED_BAND = 0.1
# measures that a run may lack: no rail where Q stays short of it, no fall back where Q is never pulled back, no
# crossing where Q never rises
OPTIONAL = ("dq_1", "dr_1", "df_1", "dq_2", "dr_2", "df_2", "dq_3")
NEEDED = ("vc_1", "vc_2", "qs_1", "qs_2", "qp_1", "qp_2")
# a trig and targ measure prints both its times after the difference
RESULT = re.compile(rf"^(\w+)\s*=\s*({common.NUMBER})"
                    rf"(?:\s+at=\s*{common.NUMBER}|\s+targ=\s*{common.NUMBER}\s+trig=\s*{common.NUMBER})?\s*$")

# Run the conditioned start at reltol 1e-7, because over its 1 us cycle ngspice's default reltol leaves the floating
# stack nodes far from their charge. At 1e-7 a 1 ns step follows them, and hdll dfrtp_1 gave the same verdicts and
# Q peaks at a 10 ps step, while a 1 ps step stopped at the measured clock edge with "timestep too small". The DC
# start keeps the default reltol and its 1 ps step.
SOLVER = {"dc": {"reltol": 1e-3, "print_step": 1e-12, "max_step": 1e-12},
          "conditioned": {"reltol": 1e-7, "print_step": 10e-12, "max_step": 1e-9}}

POINTS = [("hd", "dfrtp_1", "passfail", "dc"), ("hd", "dlrtp_1", "passfail", "dc"),
          ("hd", "dfrtp_1", f"pushout{round(100 * FRACTION):02d}", "dc"),
          ("hdll", "dfrtp_1", "passfail", "conditioned")]

load_kit = partial(common.load_kit, kind=KitCell, role=Role)


def committed_point(kit_name, short, criterion="passfail", start="dc"):
    """The committed contour row of start and criterion at the lag nearest the removal plus 100 ps."""
    rows = contour.read_csv(contour.csv_path(kit_name, common.cell_name(kit_name, short)))
    removal = [row["lag_ps"] for row in rows if row["point"] == "removal"]
    points = [row for row in rows if (row["point"], row["start"], row["criterion"]) == ("contour", start, criterion)]
    if len(removal) != 1 or not points:
        raise BenchError(f"{kit_name} {short}: the contour CSV holds {len(removal)} removals and {len(points)} "
                         f"{start} {criterion} points")
    return min(points, key=lambda row: abs(row["lag_ps"] - (max(removal[0], 0.0) + 100.0)))


def run(text, folder, needed=NEEDED):
    """{measure: value} of the deck, a measure of OPTIONAL absent where ngspice could not take it."""
    return common.simulate(text, folder, OPTIONAL, needed, RESULT)


def stores(found, number, vdd):
    """The verdict of one instance: Q must cross half after its origin (the clock edge; for the latch, the
    release), reach 90% of the supply after the clock edge (for the latch, lie there at the closing edge or reach it
    after), and not fall back through half before that. The measures count from the clock edge."""
    crossing, fell = found.get(f"dq_{number}"), found.get(f"df_{number}")
    rail = 0.0 if found[f"vc_{number}"] >= 0.9 * vdd else found.get(f"dr_{number}")
    return crossing is not None and rail is not None and (fell is None or fell > rail)


def release_pulse(kit_cell, lead, lag, release, reassert, t50):
    """The pin's points: released lead s before the clock edge at t50 and asserted again lag s after it, each
    crossing half at that time, as a trapezoid of the two ramps."""
    up, down = kit_cell.crossing("rise"), kit_cell.crossing("fall")
    if lead + lag < up * release + down * reassert:
        raise BenchError("the window is narrower than the two ramps' halves; this bench draws trapezoids only")
    begin = t50 - lead - up * release
    return [(0.0, 0.0), (begin, 0.0), (begin + release, kit_cell.vdd), (t50 + lag - down * reassert, kit_cell.vdd),
            (t50 + lag - down * reassert + reassert, 0.0)]


def conditioned_clock(kit_cell, criterion, closing, ramps, leads, release):
    """The clock's conditioning cycle under the phases that the committed library of criterion states, the time at
    which the measured edge then crosses half, and a note of the start. ramps: (closing, opening) in seconds."""
    library = committed(kit_cell.kit_name, criterion)
    phases = read_phases(library.read_text(), library.name)
    idle = 0.0 if closing == "rise" else kit_cell.vdd
    points, end = cycle(idle, kit_cell.vdd - idle, ramps, phases.active_ns * 1e-9, phases.rest_ns * 1e-9,
                        LEAD_NS * 1e-9)

    # start the earlier of the measured ramps LEAD_NS after the rest
    clock_half = kit_cell.crossing(closing) * ramps[0]
    t50 = end + LEAD_NS * 1e-9 + max(clock_half, max(leads) + kit_cell.crossing("rise") * release)
    note = (f"after one clock cycle with the pin asserted, {phases.active_ns:g} ns in the active phase and "
            f"{phases.rest_ns:g} ns at rest")
    return points, t50, note


@pytest.mark.parametrize("kit_name, short, criterion, start", POINTS, ids=["-".join(point) for point in POINTS])
def test_a_contour_point_gives_opposite_verdicts_2_ps_either_side_in_a_separately_written_testbench(
        kit_name, short, criterion, start, tmp_path):
    label = f"bench {kit_name} {short} {start} {criterion}"
    row = committed_point(kit_name, short, criterion, start)
    lag_ps, lead_ps = row["lag_ps"], row["lead_ps"]
    print(f"\n{label}: committed row at lag {lag_ps:.3f} ps, lead {lead_ps:.3f} ps, delay {row['delay_ps']:.3f} ps, "
          f"peak {row['peak']:.3f} of the swing, interval {row['linear'] or '-'}")
    kit_cell = load_kit(kit_name, short, tmp_path)
    vdd, role = kit_cell.vdd, kit_cell.role
    closing = "fall" if role.latch else ("rise" if role.busy else "fall")
    opening = "rise" if closing == "fall" else "fall"
    clock, release, reassert = kit_cell.ramp(0.01, closing), kit_cell.ramp(0.01, "rise"), kit_cell.ramp(0.01, "fall")
    lag = lag_ps * 1e-12
    leads = [(lead_ps - STEP_PS) * 1e-12, (lead_ps + STEP_PS) * 1e-12]
    start_level = 0.0 if closing == "rise" else vdd

    # place the measured edge after the start
    if start == "dc":
        cycle_points, t50, note = [(0.0, start_level)], T50, "from the DC point"
    else:
        ramps = (clock, kit_cell.ramp(0.01, opening))
        cycle_points, t50, note = conditioned_clock(kit_cell, criterion, closing, ramps, leads, release)
    edge = t50 - kit_cell.crossing(closing) * clock
    clock_points = cycle_points + [(edge, start_level), (edge + clock, vdd - start_level)]
    reference_clock = [(0.0, start_level), (edge, start_level), (edge + clock, vdd - start_level)]

    # draw the pin and the reference's release
    pins = [release_pulse(kit_cell, lead, lag, release, reassert, t50) for lead in leads]
    # a flop's reference release takes the kit's slowest ramp, after which it has settled; a latch's its own
    settled = release if role.latch else kit_cell.ramp(kit_cell.slowest_release(), "rise")
    ahead = t50 - FAR - kit_cell.crossing("rise") * settled
    reference = [(0.0, 0.0), (ahead, 0.0), (ahead + settled, vdd)]
    first = min(edge, *(pin[1][0] for pin in pins))

    # write the deck
    data = [f"v{pin.lower()} {pin.lower()} 0 {vdd:g}" for pin in role.data if pin in ("D", "SCD")]
    data += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in role.data if pin == "SCE"]
    clocks = {1: "clk", 2: "clk", 3: "clk3"}
    instances = []
    for n in (1, 2, 3):
        nodes = {role.clock: clocks[n], role.pin: f"rst{n}", "Q": f"q{n}", **{pin: pin.lower() for pin in role.data}}
        instances += [f"x{n} {port_nodes(kit_cell, nodes)} {kit_cell.cell['name']}",
                      f"c{n} q{n} 0 {kit_cell.load():.9g}"]
    header = kit_cell.header
    origins = [t50 - lead for lead in leads] if role.latch else [t50, t50]
    stop = t50 + lag + reassert + TAIL
    solver = SOLVER[start]
    text = string.Template(BENCH.read_text()).substitute(
        title=f"contour testbench of {kit_name} {short} ({criterion}, {start} start)",
        models=model_lines(header["model_section"]), netlist=str(kit_cell.netlist),
        temperature=f"{header['operating_conditions']['temperature']:g}", vdd=f"{vdd:g}", start=note,
        reltol=f"{solver['reltol']:g}", t50=f"{t50:.12e}", lead1=f"{leads[0]:.12e}", lead2=f"{leads[1]:.12e}",
        lag=f"{lag:.12e}", far=f"{FAR:.12e}", data="\n".join(data), clock=pwl(clock_points),
        reference_clock=pwl(reference_clock), pin1=pwl(pins[0]), pin2=pwl(pins[1]), reference=pwl(reference),
        instances="\n".join(instances), print_step=f"{solver['print_step']:g}", max_step=f"{solver['max_step']:g}",
        stop=f"{stop:.12e}", half=f"{vdd / 2:g}", rail=f"{0.9 * vdd:g}", origin1=f"{origins[0]:.12e}",
        origin2=f"{origins[1]:.12e}", first=f"{first:.12e}")

    # run it and check that Q starts forced
    pushout = criterion != "passfail"
    began = time.monotonic()
    found = run(text, tmp_path / "bench", needed=NEEDED + (("dq_3",) if pushout else ()))
    print(f"{label}: deck of {stop * 1e9:.3f} ns {note}, run in {time.monotonic() - began:.1f} s")
    for number in (1, 2):
        if found[f"qs_{number}"] > FORCED_BAND * vdd:
            raise BenchError(f"{label}: Q of instance {number} reaches {found[f'qs_{number}']:.4g} V before the "
                             "measured edges, where the start must leave it forced")

    # judge both leads
    verdicts = [stores(found, number, vdd) for number in (1, 2)]
    note = ""
    if pushout:
        reference_delay = found["dq_3"]
        verdicts = [stored and found[f"dq_{number}"] <= (1 + FRACTION) * reference_delay
                    for number, stored in zip((1, 2), verdicts)]
        note = f", reference {reference_delay * 1e12:.2f} ps"
    print(f"{label}: lag {lag_ps:.2f} ps, contour lead {lead_ps:.2f} ps{note}")
    for number, (lead, verdict) in enumerate(zip(leads, verdicts), 1):
        crossing, peak = found.get(f"dq_{number}"), found[f"qp_{number}"]
        delay = f"{crossing * 1e12:.2f} ps" if crossing is not None else "no crossing"
        print(f"{label}: lead {lead * 1e12:.2f} ps {'stores' if verdict else 'fails'}, Q peak {peak:.4f} V "
              f"({100 * peak / vdd:.1f}% of {vdd:g} V), half crossed after the edge {delay}")
    print(f"{label}: measures {found}")
    assert verdicts == [False, True]
