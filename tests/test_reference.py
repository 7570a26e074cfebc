"""The pushout reference of a flop: clock-to-Q with the release so far ahead of the clock that relaxing it further no
longer moves it, and a 10% pushout recovery searched directly against such a reference.

Both cases take hd dfrtp_1 on the kit's SPICE at tt, Q at the kit's smallest load, D = 1. A fast release edge leaves
the flop unsettled for hundreds of ns, so clock-to-Q taken 5 ns after it is shorter than the settled one at slow
clocks; near the 1.10 limit at slow transitions clock-to-Q moves only about 0.16 ps per ps of lead, so a reference
0.27 ps short moves the boundary by some 1.8 ps."""

from pathlib import Path

import pytest

from lirem import kit, netlist, plan
from lirem.liberty import table
from lirem.measure import constraint

KIT, SHORT = "hd", "dfrtp_1"
CLOCK_NS = 1.1398           # a clock transition of the committed DC table's measured grid
FAST_NS = 0.01              # the kit's shortest release transition
FAR_AHEAD_PS = 200000.0     # the release this far ahead is the settled state
AGREE_PS = 0.05             # the reference against the settled one
BOUND_PS = 2.0              # the specification's figure for a constraint against a direct run
POINT = (1.2, 1.1)          # clock and release transitions (ns) that no grid holds


class Flop:
    def __init__(self, folder):
        self.name = plan.full_name(KIT, SHORT)
        self.header = kit.Header(kit.read_header(kit.liberty_path(KIT, "tt")))
        self.cell = kit.read_cell(kit.read_text(kit.liberty_path(KIT, "tt")), self.name)
        self.text = netlist.cell_netlist(KIT, self.name)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "cell.spice").write_text(self.text)
        self.ports = netlist.ports(netlist.subckt_lines(self.text, self.name))

    def bench(self, variant=None, initial=None, kind=constraint.Bench):
        return kind(self.header, self.cell, str((self.folder / "cell.spice").resolve()), self.ports, variant=variant,
                    initial=initial)


def clock_to_q(bench, simulator, clock_ramp, release_ramp, lead_ps):
    run = bench.run(simulator, clock_ramp, release_ramp, -lead_ps)
    if run.delay < 0:
        raise AssertionError(f"the release {lead_ps:g} ps ahead did not store the data")
    return run.delay


def test_the_reference_is_the_settled_clock_to_q(tmp_path):
    flop = Flop(tmp_path)
    bench = flop.bench()
    simulator = bench.start(tmp_path / "session")
    clock_ramp = bench.ramp(CLOCK_NS, "rise")
    own, fast = bench.ramp(CLOCK_NS, "rise"), bench.ramp(FAST_NS, "rise")
    found = {
        "fast release 5 ns ahead": clock_to_q(bench, simulator, clock_ramp, fast, 5000.0),
        "fast release 200 ns ahead": clock_to_q(bench, simulator, clock_ramp, fast, FAR_AHEAD_PS),
        "own release 5 ns ahead": clock_to_q(bench, simulator, clock_ramp, own, 5000.0),
        "own release 200 ns ahead": clock_to_q(bench, simulator, clock_ramp, own, FAR_AHEAD_PS),
    }
    taken = bench.reference(simulator, bench.reference_ramps(clock_ramp, own))
    simulator.close()
    for name, value in found.items():
        print(f"{KIT} {SHORT} clock {CLOCK_NS} ns: {name}: clock-to-Q {value:.3f} ps")
    settled = found["own release 200 ns ahead"]
    print(f"the reference that the library takes: {taken:.3f} ps, {taken - settled:+.3f} ps from the settled one")
    # the deck resolves the unsettled state, so the check below can see it
    assert settled - found["fast release 5 ns ahead"] > 0.1
    assert abs(found["fast release 200 ns ahead"] - settled) <= AGREE_PS
    assert abs(taken - settled) <= AGREE_PS


class FarAhead(constraint.Bench):
    """The constraint deck, its reference the settled clock-to-Q that the test measured apart."""
    settled = None

    def reference(self, simulator, ramps, gate=None):
        if self.settled is None:
            raise AssertionError("no settled reference was measured")
        return self.settled


def library_value(flop):
    """The committed 10% pushout library's recovery at POINT, read bilinearly, in ps."""
    path = Path("lib") / "tt" / f"lirem_{KIT}__tt__pushout10.lib"
    written = kit.read_cell(path.read_text(), flop.name)
    (arc,) = [arc for arc in written["arcs"] if arc["timing_type"] == "recovery_rising" and arc["related_pin"] == "CLK"]
    found = arc["tables"]["rise_constraint"]
    if POINT[0] in found["index_1"] or POINT[1] in found["index_2"]:
        raise AssertionError(f"{POINT} is on the grid of the written table")
    return table.bilinear(found["index_1"], found["index_2"], found["values"], *POINT) * flop.header.time_unit / 1e-12


def test_pushout_recovery_between_grid_points_against_a_settled_reference(tmp_path):
    flop = Flop(tmp_path)
    dc = flop.bench()
    simulator = dc.start(tmp_path / "reference")
    clock_ramp, release_ramp = dc.ramps(*POINT)
    FarAhead.settled = clock_to_q(dc, simulator, clock_ramp, release_ramp, FAR_AHEAD_PS)
    simulator.close()
    print(f"settled clock-to-Q at clock {POINT[0]} ns, release {POINT[1]} ns: {FarAhead.settled:.3f} ps")

    chosen = plan.criterion("pushout", 0.10)
    leads = {}
    for variant in ("dc", "conditioned"):
        initial = constraint.start_state(flop.header, flop.cell, str((tmp_path / "cell.spice").resolve()), flop.text, flop.ports, variant,
                                         tmp_path / f"conditioning-{variant}")
        job = plan.Job(KIT, "tt", flop.name, "recovery", chosen, variant)
        (request,) = constraint.search_points(job, flop.header, flop.cell, str((tmp_path / "cell.spice").resolve()), flop.ports,
                                              [POINT], tmp_path / variant, make_bench=FarAhead, initial=initial)
        leads[variant] = constraint.value_of(job, flop.header, request) * flop.header.time_unit / 1e-12
        print(f"{variant} start: least lead {leads[variant]:.2f} ps")
    direct = max(leads.values())
    library = library_value(flop)
    print(f"library {library:.2f} ps, direct {direct:.2f} ps, error {library - direct:+.2f} ps")
    assert abs(library - direct) <= BOUND_PS
