"""Each cell kind's constraint deck stores the value opposite the forced state"""

import pytest

from lirem import decks, kit, netlist, plan
from lirem.measure import constraint

# One cell of each kind that dfrtp_1 does not stand for: the preset flop, the falling-edge flop, the latch and the
# scan flop at each SCE level
KINDS = [("hd", "dfstp_2", None), ("hd", "dfrtn_1", None), ("hdll", "dfstp_2", None), ("hd", "dlrtp_1", None),
         ("hdll", "dlrtp_1", None), ("hd", "sdfrtp_1", "sce0-dc"), ("hd", "sdfrtp_1", "sce1-dc"), ("hdll", "sdfrtp_1", "sce1-dc")]


def raw_output(bench, simulator, skew):
    """Q in volts at the end of one transient, read apart from the bench's own normalised levels."""
    clock_ramp, release_ramp = bench.ramps(0.01, 0.01)
    _, _, stop = bench.window(clock_ramp, release_ramp, skew)
    step = decks.number(bench.limits["step_ps"] * 1e-12)
    output = simulator.command([f"alterparam rclk={decks.number(clock_ramp)}", f"alterparam rrel={decks.number(release_ramp)}",
                                f"alterparam skew={decks.number(skew)}", "reset", f"tran {step} {stop}e-12 0 {step}",
                                f"let lirem_q = v({bench.role.output.lower()})", "let lirem_end = lirem_q[length(lirem_q)-1]",
                                "echo lirem levels $&lirem_end 0", "destroy all"])
    return constraint.figures(output, "levels", 2)[0]


@pytest.mark.parametrize("kit_name, short, variant", KINDS)
def test_release_ahead_stores_the_data_and_behind_keeps_the_forced_level(kit_name, short, variant, tmp_path):
    name = plan.full_name(kit_name, short)
    header = kit.Header(kit.read_header(kit.liberty_path(kit_name, "tt")))
    cell = kit.read_cell(kit.read_text(kit.liberty_path(kit_name, "tt")), name)
    text = netlist.cell_netlist(kit_name, name)
    tmp_path.joinpath("cell.spice").write_text(text)
    bench = constraint.Bench(header, cell, "cell.spice", netlist.ports(netlist.subckt_lines(text, name)), variant=variant)
    role = bench.role
    simulator = bench.start(tmp_path)
    clock_ramp, release_ramp = bench.ramps(0.01, 0.01)
    ahead, behind = (bench.run(simulator, clock_ramp, release_ramp, skew) for skew in (-1000.0, 1000.0))
    volts = {skew: raw_output(bench, simulator, skew) for skew in (-1000.0, 1000.0)}
    simulator.close()
    stored_volts = header.vdd * (1 - role.forced)
    print(f"{kit_name} {short}: {role.async_pin} against {role.clock} ({role.clock_edge}), {role.action}, data {role.data}; "
          f"deck levels {bench.data}; Q ends at {volts[-1000.0]:.3f} V with the release ahead and {volts[1000.0]:.3f} V behind")
    # the selected data input holds the value opposite the forced one, and a scan flop's other input the forced one
    selected = "SCD" if bench.data.get("SCE") == 1 else "D"
    assert bench.data[selected] == 1 - role.forced
    assert all(level == role.forced for pin, level in bench.data.items() if pin in ("D", "SCD") and pin != selected)
    assert abs(volts[-1000.0] - stored_volts) <= 0.1 * header.vdd
    assert abs(volts[1000.0] - (header.vdd - stored_volts)) <= 0.1 * header.vdd
    assert ahead.final >= 0.9 and ahead.delay > 0 and behind.final <= 0.1
