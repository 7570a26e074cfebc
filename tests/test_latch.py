"""The latch's pushout reference: its own release to Q"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lirem import kit, netlist
from lirem.measure import constraint

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dlrtp_1"


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    header = kit.Header(kit.read_header(kit.liberty_path("hd", "tt")))
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), CELL)
    text = netlist.cell_netlist("hd", CELL)
    (folder / "cell.spice").write_text(text)
    bench = constraint.Bench(header, cell, "../cell.spice", netlist.ports(netlist.subckt_lines(text, CELL)))
    simulator = bench.start(folder / "session")
    yield folder, text, bench, simulator
    simulator.close()


def reference(bench, simulator, x, y):
    return bench.reference(simulator, bench.reference_ramps(*bench.ramps(x, y)))


def test_reference_is_the_release_to_q_of_a_second_deck(latch):
    folder, text, bench, simulator = latch
    found = reference(bench, simulator, 0.01, 0.01)
    shutil.copy(CASES / "latch_release.sp", folder / "deck.sp")
    (folder / "dlrtp_1.spice").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    release_to_q = float(re.search(r"^delay = (\S+)", done.stdout, re.M)[1]) / 1e-12
    print(f"reference {found:.2f} ps, release to Q in a second deck {release_to_q:.2f} ps")
    assert found > 0 and abs(found / release_to_q - 1) <= 0.10


def test_reference_follows_the_release_ramp(latch):
    # the delay runs from the release, so a slow release lengthens it; with the shortest ramp as its reference,
    # every point of a slow release would fail at both ends of its bracket
    _, _, bench, simulator = latch
    fast, slow = reference(bench, simulator, 0.01, 0.01), reference(bench, simulator, 0.01, 0.5)
    print(f"references {fast:.2f} and {slow:.2f} ps")
    assert slow > fast > 0
