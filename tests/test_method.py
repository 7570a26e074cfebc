"""The search on the transistor netlists: criteria, methods and time step"""

import pytest

from lirem import kit, netlist, plan
from lirem.measure import constraint
from lirem.prove import replay

POINT = (0.01, 0.01)


@pytest.fixture(scope="module")
def cells():
    found = {}
    for kit_name in kit.KITS:
        name = plan.full_name(kit_name, "dfrtp_1")
        header = kit.Header(kit.read_header(kit.liberty_path(kit_name, "tt")))
        cell = kit.read_cell(kit.read_text(kit.liberty_path(kit_name, "tt")), name)
        text = netlist.cell_netlist(kit_name, name)
        found[kit_name] = (name, header, cell, text, netlist.ports(netlist.subckt_lines(text, name)))
    return found


@pytest.fixture(scope="module")
def search(cells, tmp_path_factory):
    """One point of one table, run once per set of arguments, in sessions shared by deck as CI's replay shares them."""
    done = {}
    pool = replay.Pool()

    def run(kit_name, arc, criterion, method=None, step_ps=1.0, window=None, point=None):
        key = (kit_name, arc, criterion, method, step_ps, window, point)
        if key not in done:
            name, header, cell, text, ports = cells[kit_name]
            job = plan.Job(kit_name, "tt", name, arc, plan.criterion(criterion))
            limits = {"step_ps": step_ps}
            if window:
                limits.update(lead_ps=window[0], tail_ps=window[1])
            # the deck names the netlist relative to its session's folder, so that every folder of a kit gives one deck
            folder = tmp_path_factory.mktemp("run")
            (folder / "cell.spice").write_text(text)
            (request,) = constraint.search_points(job, header, cell, "../cell.spice", ports, [point or POINT], folder / "run",
                                                  method=method, limits=limits, make_bench=pool.bench)
            value = constraint.value_of(job, header, request)
            print(f"{kit_name} {arc} {criterion} {method or 'default'} at {step_ps} ps: {value * 1e3:.3f} ps, {request.runs} transients")
            done[key] = (value, request.reference)
        return done[key]

    yield run
    pool.close()


def test_passfail_recovery_is_minus_removal(search):
    recovery = search("hd", "recovery", "passfail")
    removal = search("hd", "removal", "passfail")
    assert abs(recovery[0] + removal[0]) * 1e3 <= 0.2


def test_step_of_0p7_ps_agrees_with_1_ps(search):
    coarse = search("hd", "recovery", "passfail", step_ps=1.0)
    fine = search("hd", "recovery", "passfail", step_ps=0.7)
    assert abs(coarse[0] - fine[0]) * 1e3 <= 0.2


@pytest.mark.parametrize("kit_name", kit.KITS)
def test_secant_and_bisection_agree(search, kit_name):
    secant = search(kit_name, "recovery", "pushout", method="secant")
    bisection = search(kit_name, "recovery", "pushout", method="bisection")
    assert abs(secant[0] - bisection[0]) * 1e3 <= 0.1


def test_short_window_agrees_with_a_long_one(search):
    # the slowest point, where the pushout boundary is flattest
    slow = (1.5, 1.5)
    short = search("hd", "recovery", "pushout", point=slow)
    long = search("hd", "recovery", "pushout", point=slow, window=(1000.0, 3000.0))
    assert abs(short[0] - long[0]) * 1e3 <= 0.1


def test_reference_follows_the_clock_ramp_alone(search):
    fast_release = search("hd", "recovery", "pushout", point=(1.5, 0.01))
    slow_release = search("hd", "recovery", "pushout", point=(1.5, 1.5))
    print(f"references {fast_release[1]} and {slow_release[1]} ps")
    assert fast_release[1] == slow_release[1]
