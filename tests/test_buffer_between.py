"""A separately written testbench of the buffers between their grid points: one plain deck with .meas at points
that no grid of the committed library holds, against the library read by bilinear interpolation, as OpenSTA reads
it, held to 5% or 2 ps, whichever is larger (the specification's bound against direct transistor-level runs).

The points lie where hd buf_8's rise delay falls steeply with a slow input and bends with the load: inside the last
interval of the kit's transition index (3.54 to 5 ns), around the geometric midpoint (23.2 fF) of the kit's loads
10.77 and 50 fF."""

import string
from pathlib import Path

import pytest

import bench_common as common
from bench_common import BenchError, model_lines, pwl
from lirem import kit, netlist
from lirem.liberty import table

CASES = Path(__file__).parent / "cases"
BENCH = CASES / "buffer_bench.sp"
BOUND_FRACTION = 0.05
BOUND_PS = 2.0
LEAD = 200e-12
SETTLE = 3000e-12
STEP = 1e-12

# (kit, cell, table, transition in ns, load in pF): the first four inside the kit's last transition interval, around
# its load midpoint; the last three near the centres of cells of the written grid there
POINTS = [("hd", "buf_8", "cell_rise", 4.2, 0.0232), ("hd", "buf_8", "cell_rise", 4.2, 0.030),
          ("hd", "buf_8", "cell_rise", 3.9, 0.0232), ("hd", "buf_8", "cell_rise", 4.6, 0.0232),
          ("hd", "buf_8", "cell_rise", 3.86, 0.0192), ("hd", "buf_8", "cell_rise", 4.79, 0.0413),
          ("hd", "buf_8", "cell_rise", 4.39, 0.0061)]


def bound_ps(direct_ps):
    return max(BOUND_FRACTION * abs(direct_ps), BOUND_PS)


def deck(header, name, text, ports, transition, load):
    vdd = header["operating_conditions"]["voltage"]
    unit = header["time_unit_si"]

    def ramp(edge):
        span = header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]
        return transition * unit * header["slew_derate_from_library"] * 100.0 / span

    rise_start = LEAD
    fall_start = rise_start + ramp("rise") + SETTLE
    stop = fall_start + ramp("fall") + SETTLE
    input_points = [(0.0, 0.0), (rise_start, 0.0), (rise_start + ramp("rise"), vdd), (fall_start, vdd),
                    (fall_start + ramp("fall"), 0.0)]
    nodes = {**common.SUPPLIES, "A": "a", "X": "x"}
    values = {
        "title": f"{name} cell_rise and cell_fall at transition {transition:g} ns, load {load:g} pF",
        "models": model_lines(header["model_section"]), "netlist": str(text),
        "temperature": f"{header['operating_conditions']['temperature']:g}",
        "vdd": f"{vdd:g}", "input": pwl(input_points), "instance": " ".join(nodes[port] for port in ports) + f" {name}",
        "load": f"{load * header['capacitive_load_unit_si']:.9e}", "step": f"{STEP:g}", "stop": f"{stop:.12e}",
        "end": f"{stop + 10 * STEP:.12e}", "rise_start": f"{rise_start:.12e}", "fall_start": f"{fall_start:.12e}",
        "input_rise": f"{header['input_threshold_pct_rise'] / 100 * vdd:.6g}",
        "input_fall": f"{header['input_threshold_pct_fall'] / 100 * vdd:.6g}",
        "output_rise": f"{header['output_threshold_pct_rise'] / 100 * vdd:.6g}",
        "output_fall": f"{header['output_threshold_pct_fall'] / 100 * vdd:.6g}",
    }
    return string.Template(BENCH.read_text()).substitute(values)


def source(kit_name, name, folder):
    """The kit's netlist as Lirem and signoff simulate it: hd's SPICE, hdll's converted CDL."""
    path = Path(folder) / f"{name}.spice"
    path.write_text(netlist.cell_netlist(kit_name, name))
    ports = netlist.ports(netlist.subckt_lines(path.read_text(), name))
    if set(ports) != {"A", "X", *common.SUPPLIES}:
        raise BenchError(f"{name}: ports {ports} are not a buffer's")
    return path.resolve(), ports


def simulated(kit_name, name, transition, load, folder):
    """(cell_rise, cell_fall) in ps of one direct run."""
    header = common.kit_header(kit_name)
    path, ports = source(kit_name, name, folder)
    measured = common.simulate(deck(header, name, path, ports, transition, load), Path(folder) / "bench",
                               needed=("a_rise", "x_rise", "a_fall", "x_fall", "settled_high", "settled_low"))
    vdd = header["operating_conditions"]["voltage"]
    if not (measured["settled_high"] > 0.95 * vdd and measured["settled_low"] < 0.05 * vdd):
        raise BenchError(f"X did not settle: {measured['settled_high']:.3f} V after the rise, "
                         f"{measured['settled_low']:.3f} V after the fall")
    return (measured["x_rise"] - measured["a_rise"]) / 1e-12, (measured["x_fall"] - measured["a_fall"]) / 1e-12


def read(kit_name, name, table_name, transition, load):
    """The committed pass-fail library's table of X against A at (transition, load), read bilinearly, in ps."""
    library = common.committed(kit_name, "passfail")
    written = kit.read_cell(library.read_text(), name)
    (arc,) = [arc for arc in written["arcs"] if (arc["pin"], arc["related_pin"]) == ("X", "A")]
    found = arc["tables"][table_name]
    if not (transition not in found["index_1"] and load not in found["index_2"]):
        raise BenchError(f"({transition:g}, {load:g}) is a grid point of {name}'s {table_name}, not a point between")
    unit = common.kit_header(kit_name)["time_unit_si"] / 1e-12
    return table.bilinear(found["index_1"], found["index_2"], found["values"], transition, load) * unit


@pytest.mark.parametrize("kit_name, short, table_name, transition, load", POINTS)
def test_buffer_delay_between_grid_points(tmp_path, kit_name, short, table_name, transition, load):
    name = common.cell_name(kit_name, short)
    rise_ps, fall_ps = simulated(kit_name, name, transition, load, tmp_path)
    direct = {"cell_rise": rise_ps, "cell_fall": fall_ps}[table_name]
    library = read(kit_name, name, table_name, transition, load)
    error = library - direct
    print(f"{kit_name} {short} {table_name} at {transition:g} ns, {load * 1000:g} fF: library {library:.2f} ps, "
          f"direct {direct:.2f} ps, error {error:+.2f} ps, bound {bound_ps(direct):.2f} ps")
    assert abs(error) <= bound_ps(direct)


def test_the_bound_is_five_percent_or_two_ps():
    assert bound_ps(100.0) == pytest.approx(5.0) and bound_ps(-100.0) == pytest.approx(5.0)
    assert bound_ps(39.9) == pytest.approx(2.0) and bound_ps(40.1) == pytest.approx(2.005)


def test_a_grid_point_is_refused_as_a_point_between():
    with pytest.raises(BenchError, match="is a grid point"):
        read("hd", common.cell_name("hd", "buf_8"), "cell_rise", 5.0, 0.0232)
