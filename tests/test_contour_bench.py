"""A separately written testbench of one contour point of hd dfrtp_1 and one of hd dlrtp_1, and of one point of hd
dfrtp_1's 10% pushout contour: from the DC point at the kit's smallest transitions, the asynchronous pin released
2 ps short of and 2 ps beyond the contour's lead at the contour lag nearest its removal plus 100 ps, and asserted
again at that lag, in a plain deck with .meas and no search loop. The verdict is computed here from the measures: Q
must cross half after its origin (the clock edge; for the latch, the release), reach 90% of the supply after the
clock edge (for the latch, lie there at the closing edge or reach it after), and not fall back through half before
that; under the pushout its delay must also lie within 1.10 of the reference's: every deck holds a third instance,
released 5 ns ahead of the clock and never asserted again, whose crossing only the pushout case reads. The shorter
lead must fail and the longer store."""

import string
import subprocess
from functools import partial
from pathlib import Path

import pytest

import bench_common as common
from bench_common import BenchError, KitCell, Role, model_lines, port_nodes, pwl, troubles
from lirem.prove import contour

CASES = Path(__file__).parent / "cases"
BENCH = CASES / "contour_bench.sp"
FRACTION = 0.10
FAR = 5000e-12              # the pushout reference's release ahead of the clock
T50 = 5300e-12              # the clock edge crosses half here
TAIL = 1500e-12
STEP_PS = 2.0
# measures that a run may lack: no rail where Q stays short of it, no fall back where Q is never pulled back, no
# crossing where Q never rises
OPTIONAL = ("tq_1", "tr_1", "tf_1", "tq_2", "tr_2", "tf_2", "tq_3")

load_kit = partial(common.load_kit, kind=KitCell, role=Role)


def committed_point(kit_name, short, criterion="passfail"):
    """(lag, lead) in ps of the DC start's contour of criterion at the lag nearest the removal plus 100 ps."""
    rows = contour.read_csv(contour.csv_path(kit_name, common.cell_name(kit_name, short)))
    removal = [row["lag_ps"] for row in rows if row["point"] == "removal"]
    points = [(row["lag_ps"], row["lead_ps"]) for row in rows
              if (row["point"], row["start"], row["criterion"]) == ("contour", "dc", criterion)]
    if len(removal) != 1 or not points:
        raise BenchError(f"{kit_name} {short}: the contour CSV holds {len(removal)} removals and {len(points)} DC {criterion} points")
    return min(points, key=lambda point: abs(point[0] - (max(removal[0], 0.0) + 100.0)))


def run(text, folder, needed=("vc_1", "vc_2")):
    """{measure: value} of the deck, a measure of OPTIONAL absent where ngspice could not take it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(common.SPICEINIT)
    (folder / "bench.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + "\n" + done.stderr
    (folder / "bench.log").write_text(output)
    allowed = [line for line in troubles(output)
               if any(f" {name} " in f" {line} " or f"measure  {name}  " in line for name in OPTIONAL)]
    trouble = [line for line in troubles(output) if line not in allowed]
    if done.returncode != 0 or trouble:
        raise BenchError(f"{folder}: ngspice exit {done.returncode}: {'; '.join(trouble[:5])}")
    found = {}
    for line in done.stdout.splitlines():
        match = common.RESULT.match(line.strip())
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"{folder}: ngspice gave no {', '.join(missing)}")
    return found


def stores(found, number, vdd):
    """The verdict of one instance from its measures."""
    crossing, fell = found.get(f"tq_{number}"), found.get(f"tf_{number}")
    rail = T50 if found[f"vc_{number}"] >= 0.9 * vdd else found.get(f"tr_{number}")
    return crossing is not None and rail is not None and (fell is None or fell > rail)


def release_pulse(kit_cell, lead, lag, release, reassert):
    """The pin's points: released lead s before the clock edge and asserted again lag s after it, each crossing half
    at that time, as a trapezoid of the two ramps."""
    up, down = kit_cell.crossing("rise"), kit_cell.crossing("fall")
    if lead + lag < up * release + down * reassert:
        raise BenchError("the window is narrower than the two ramps' halves; this bench draws trapezoids only")
    begin = T50 - lead - up * release
    return [(0.0, 0.0), (begin, 0.0), (begin + release, kit_cell.vdd), (T50 + lag - down * reassert, kit_cell.vdd),
            (T50 + lag - down * reassert + reassert, 0.0)]


@pytest.mark.parametrize("short, criterion", [("dfrtp_1", "passfail"), ("dlrtp_1", "passfail"),
                                              ("dfrtp_1", f"pushout{round(100 * FRACTION):02d}")])
def test_a_contour_point_gives_opposite_verdicts_2_ps_either_side_in_a_separately_written_testbench(short, criterion,
                                                                                                    tmp_path):
    lag_ps, lead_ps = committed_point("hd", short, criterion)
    kit_cell = load_kit("hd", short, tmp_path)
    vdd, role = kit_cell.vdd, kit_cell.role
    closing = "fall" if role.latch else ("rise" if role.busy else "fall")
    clock, release, reassert = kit_cell.ramp(0.01, closing), kit_cell.ramp(0.01, "rise"), kit_cell.ramp(0.01, "fall")
    lag = lag_ps * 1e-12
    leads = [(lead_ps - STEP_PS) * 1e-12, (lead_ps + STEP_PS) * 1e-12]
    pins = [release_pulse(kit_cell, lead, lag, release, reassert) for lead in leads]
    ahead = T50 - FAR - kit_cell.crossing("rise") * release
    reference = [(0.0, 0.0), (ahead, 0.0), (ahead + release, vdd)]
    start_level = 0.0 if closing == "rise" else vdd
    edge = T50 - kit_cell.crossing(closing) * clock
    clock_points = [(0.0, start_level), (edge, start_level), (edge + clock, vdd - start_level)]
    data = [f"v{pin.lower()} {pin.lower()} 0 {vdd:g}" for pin in role.data if pin in ("D", "SCD")]
    data += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in role.data if pin == "SCE"]
    instances = [f"x{n} {port_nodes(kit_cell, {role.clock: 'clk', role.pin: f'rst{n}', 'Q': f'q{n}', **{pin: pin.lower() for pin in role.data}})} "
                 f"{kit_cell.cell['name']}\nc{n} q{n} 0 {kit_cell.load():.9g}" for n in (1, 2, 3)]
    header = kit_cell.header
    origins = [T50 - lead for lead in leads] if role.latch else [T50, T50]
    text = string.Template(BENCH.read_text()).substitute(
        title=f"contour testbench of hd {short} ({criterion})", models=model_lines(header["model_section"]),
        netlist=str(kit_cell.netlist), temperature=f"{header['operating_conditions']['temperature']:g}", vdd=f"{vdd:g}",
        t50=f"{T50:.12e}", lead1=f"{leads[0]:.12e}", lead2=f"{leads[1]:.12e}", lag=f"{lag:.12e}", far=f"{FAR:.12e}",
        data="\n".join(data), clock=pwl(clock_points), pin1=pwl(pins[0]), pin2=pwl(pins[1]), reference=pwl(reference),
        instances="\n".join(instances), step="1e-12", stop=f"{T50 + lag + reassert + TAIL:.12e}", half=f"{vdd / 2:g}",
        rail=f"{0.9 * vdd:g}", origin1=f"{origins[0]:.12e}", origin2=f"{origins[1]:.12e}")
    pushout = criterion != "passfail"
    found = run(text, tmp_path / "bench", needed=("vc_1", "vc_2") + (("tq_3",) if pushout else ()))
    verdicts = [stores(found, number, vdd) for number in (1, 2)]
    note = ""
    if pushout:
        reference_delay = found["tq_3"] - T50
        verdicts = [stored and found[f"tq_{number}"] - T50 <= (1 + FRACTION) * reference_delay
                    for number, stored in zip((1, 2), verdicts)]
        note = f", reference {reference_delay * 1e12:.2f} ps"
    print(f"bench hd {short} {criterion}: lag {lag_ps:.2f} ps, contour lead {lead_ps:.2f} ps{note}: at "
          f"{lead_ps - STEP_PS:.2f} ps {'stores' if verdicts[0] else 'fails'}, at {lead_ps + STEP_PS:.2f} ps "
          f"{'stores' if verdicts[1] else 'fails'} ({found})")
    assert verdicts == [False, True]
