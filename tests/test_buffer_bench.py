"""A separately written testbench of hdll buf_8: one plain deck with .meas at one point of the kit's grid, its
ramps taken from the kit's header, against the committed library's cell_rise within 1 ps. The same run's cell_rise
must lie more than 1 ps from the library's cell_fall there, so that a library with the two tables exchanged fails."""

import string
from pathlib import Path

import pytest

import bench_common as common
from bench_common import BenchError, model_lines, pwl
from lirem import kit, netlist

CASES = Path(__file__).parent / "cases"
BENCH = CASES / "buffer_bench.sp"
KIT, SHORT = "hdll", "buf_8"
# the kit's fourth transition and fifth load, inside both axes
POINT = (3, 4)
BOUND_PS = 1.0
LEAD = 200e-12
SETTLE = 3000e-12
STEP = 1e-12


def table_at(cell, name, transition, load):
    """A table's entry of X against A at one of its grid points."""
    (arc,) = [arc for arc in cell["arcs"] if (arc["pin"], arc["related_pin"]) == ("X", "A")]
    table = arc["tables"][name]
    return table["values"][table["index_1"].index(transition)][table["index_2"].index(load)]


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
        "models": model_lines(header["model_section"]), "netlist": str(text), "temperature": f"{header['operating_conditions']['temperature']:g}",
        "vdd": f"{vdd:g}", "input": pwl(input_points), "instance": " ".join(nodes[port] for port in ports) + f" {name}",
        "load": f"{load * header['capacitive_load_unit_si']:.9e}", "step": f"{STEP:g}", "stop": f"{stop:.12e}", "end": f"{stop + 10 * STEP:.12e}",
        "rise_start": f"{rise_start:.12e}", "fall_start": f"{fall_start:.12e}",
        "input_rise": f"{header['input_threshold_pct_rise'] / 100 * vdd:.6g}",
        "input_fall": f"{header['input_threshold_pct_fall'] / 100 * vdd:.6g}",
        "output_rise": f"{header['output_threshold_pct_rise'] / 100 * vdd:.6g}",
        "output_fall": f"{header['output_threshold_pct_fall'] / 100 * vdd:.6g}",
    }
    return string.Template(BENCH.read_text()).substitute(values)


def test_buffer_cell_rise_at_one_grid_point(tmp_path):
    name = common.cell_name(KIT, SHORT)
    header = common.kit_header(KIT)
    kit_cell = kit.read_cell(common.kit_text(KIT), name)
    (arc,) = [arc for arc in kit_cell["arcs"] if (arc["pin"], arc["related_pin"]) == ("X", "A")]
    transition = arc["tables"]["cell_rise"]["index_1"][POINT[0]]
    load = arc["tables"]["cell_rise"]["index_2"][POINT[1]]

    # the converted CDL, as Lirem and signoff simulate hdll
    source = tmp_path / f"{name}.spice"
    source.write_text(netlist.cell_netlist(KIT, name))
    ports = netlist.ports(netlist.subckt_lines(source.read_text(), name))
    if set(ports) != {"A", "X", *common.SUPPLIES}:
        raise BenchError(f"{name}: ports {ports} are not a buffer's")

    print(f"{KIT} {SHORT} at transition {transition:g} ns, load {load:g} pF", flush=True)
    measured = common.simulate(deck(header, name, source.resolve(), ports, transition, load), tmp_path / "bench")
    vdd = header["operating_conditions"]["voltage"]
    if not (measured["settled_high"] > 0.95 * vdd and measured["settled_low"] < 0.05 * vdd):
        raise BenchError(f"X did not settle: {measured['settled_high']:.3f} V after the rise, {measured['settled_low']:.3f} V after the fall")
    unit = header["time_unit_si"] / 1e-12
    rise_ps = (measured["x_rise"] - measured["a_rise"]) / 1e-12
    fall_ps = (measured["x_fall"] - measured["a_fall"]) / 1e-12

    library = common.committed(KIT, "passfail")
    written = kit.read_cell(library.read_text(), name)
    library_rise = table_at(written, "cell_rise", transition, load) * unit
    library_fall = table_at(written, "cell_fall", transition, load) * unit
    print(f"cell_rise: bench {rise_ps:.3f} ps, library {library_rise:.3f} ps, {rise_ps - library_rise:+.3f} ps")
    print(f"cell_fall: bench {fall_ps:.3f} ps, library {library_fall:.3f} ps, {fall_ps - library_fall:+.3f} ps")
    print(f"bench cell_rise against the library's cell_fall: {rise_ps - library_fall:+.3f} ps")
    assert abs(rise_ps - library_rise) <= BOUND_PS
    # an exchanged pair of tables would fail the check above
    assert abs(rise_ps - library_fall) > BOUND_PS
