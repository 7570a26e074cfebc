"""A separately written testbench of one corner-case verdict: hd dfrtp_1 from its DC point at the kit's smallest
transitions, RESET_B released at the lead and asserted again at the lag that reports/corner_case.csv gives for its
own pushout set, in a plain deck with .meas and no search loop. The verdict is computed here from the measures:
Q must cross half after the clock edge and reach 90% of the supply before it first falls back through half, with
its delay within 1.10 of the reference's. The testbench must give the committed verdict, Q's peak within 1% of the
swing and the delay within 0.5 ps."""

import string
from functools import partial
from pathlib import Path


import bench_common as common
from bench_common import BenchError, KitCell, Role, model_lines, port_nodes, pwl
from lirem.prove import corner

CASES = Path(__file__).parent / "cases"
BENCH = CASES / "corner_bench.sp"
FRACTION = 0.10
FAR = 5000e-12              # the reference's release ahead of the clock
T50 = 6500e-12              # both clocks cross half here, after the reference's slowest release ramp
TAIL = 1500e-12
# measures that a run may lack: no rail where Q stays short of it, no fall back where Q is never pulled back
OPTIONAL = ("tr_1", "tf_1")

load_kit = partial(common.load_kit, kind=KitCell, role=Role)


def committed_row():
    rows = [row for row in corner.read_csv() if (row["kit"], row["cell"], row["start"], row["set"]) ==
            ("hd", "sky130_fd_sc_hd__dfrtp_1", "dc", "own-pushout10") and row["clock_ns"] == 0.01 and row["release_ns"] == 0.01]
    if len(rows) != 1:
        raise BenchError(f"reports/corner_case.csv holds {len(rows)} rows of hd dfrtp_1's own pushout set at (0.01, 0.01) ns")
    return rows[0]


def run(text, folder):
    """{measure: value} of the deck, a measure of OPTIONAL absent where ngspice could not take it."""
    return common.simulate(text, folder, OPTIONAL, ("tq_1", "pk_1", "tq_2"))


def test_the_corner_case_verdict_of_hd_dfrtp_1_holds_in_a_separately_written_testbench(tmp_path):
    row = committed_row()
    kit_cell = load_kit("hd", "dfrtp_1", tmp_path)
    vdd = kit_cell.vdd
    clock, release, reassert = (kit_cell.ramp(0.01, edge) for edge in ("rise", "rise", "fall"))
    lead, lag = row["lead_ps"] * 1e-12, row["lag_ps"] * 1e-12
    up, down = kit_cell.crossing("rise"), kit_cell.crossing("fall")
    if lead + lag < up * release + down * reassert:
        raise BenchError("the window is narrower than the two ramps' halves; this bench draws trapezoids only")
    begin = T50 - lead - up * release
    joint = [(0.0, 0.0), (begin, 0.0), (begin + release, vdd), (T50 + lag - down * reassert, vdd),
             (T50 + lag - down * reassert + reassert, 0.0)]
    # the reference release takes the kit's slowest ramp, after which the flop has settled
    settled = kit_cell.ramp(kit_cell.slowest_release(), "rise")
    ahead = T50 - FAR - up * settled
    reference = [(0.0, 0.0), (ahead, 0.0), (ahead + settled, vdd)]
    edge = T50 - up * clock
    instances = [f"x{n} {port_nodes(kit_cell, {'CLK': f'clk{n}', 'D': 'd', 'RESET_B': f'rst{n}', 'Q': f'q{n}'})} "
                 f"{kit_cell.cell['name']}\nc{n} q{n} 0 {kit_cell.load():.9g}" for n in (1, 2)]
    stop = T50 + lag + reassert + TAIL
    header = kit_cell.header
    text = string.Template(BENCH.read_text()).substitute(
        title="corner-case testbench of hd dfrtp_1", models=model_lines(header["model_section"]), netlist=str(kit_cell.netlist),
        temperature=f"{header['operating_conditions']['temperature']:g}", vdd=f"{vdd:g}", t50=f"{T50:.12e}",
        lead=f"{lead:.12e}", lag=f"{lag:.12e}", far=f"{FAR:.12e}",
        clock=pwl([(0.0, 0.0), (edge, 0.0), (edge + clock, vdd)]), joint=pwl(joint), reference=pwl(reference),
        instances="\n".join(instances), step="1e-12", stop=f"{stop:.12e}", half=f"{vdd / 2:g}", rail=f"{0.9 * vdd:g}")
    found = run(text, tmp_path / "bench")
    delay, reference_delay = found["tq_1"] - T50, found["tq_2"] - T50
    rail = found.get("tr_1")
    fell = found.get("tf_1")
    stored = rail is not None and (fell is None or fell > rail)
    stores = stored and delay <= (1 + FRACTION) * reference_delay
    print(f"bench: lead {row['lead_ps']:.2f} ps, lag {row['lag_ps']:.2f} ps: delay {delay * 1e12:.2f} ps (committed "
          f"{row['delay_ps']:.2f}), reference {reference_delay * 1e12:.2f} ps (committed {row['reference_ps']:.2f}), "
          f"Q's peak {found['pk_1'] / vdd:.4f} (committed {row['q_peak']:.4f}), {'stores' if stores else 'fails'} "
          f"(committed {row['verdict']})")
    assert ("stores" if stores else "fails") == row["verdict"]
    assert abs(found["pk_1"] / vdd - row["q_peak"]) <= 0.01
    assert abs(delay * 1e12 - row["delay_ps"]) <= 0.5 and abs(reference_delay * 1e12 - row["reference_ps"]) <= 0.5
