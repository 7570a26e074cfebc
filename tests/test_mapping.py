"""Yosys mapping onto the written libraries"""

from pathlib import Path

import pytest

from lirem.prove import mapping

NETLIST = """module counter4(clk, rst_n, enable, count);
  input clk;
  wire _0_;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(_0_),
    .Q(count[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__xor2_1 _2_ (
    .A(count[0]),
    .B(enable),
    .X(_0_)
  );
endmodule
"""
OURS = {"sky130_fd_sc_hd__dfrtp_1"}


def test_cells_of_counts_instances():
    assert mapping.cells_of(NETLIST) == {"sky130_fd_sc_hd__dfrtp_1": 1, "sky130_fd_sc_hd__xor2_1": 1}


def test_mapping_with_every_flop_ours_passes():
    assert mapping.check_mapping(mapping.cells_of(NETLIST), OURS, 1) == 1


def test_generic_cell_left_fails():
    counts = mapping.cells_of(NETLIST.replace("sky130_fd_sc_hd__xor2_1", "\\$_XOR_"))
    with pytest.raises(mapping.MappingError, match="unmapped"):
        mapping.check_mapping(counts, OURS, 1)


def test_flop_count_just_off_fails():
    counts = mapping.cells_of(NETLIST)
    for flops in (0, 2):
        with pytest.raises(mapping.MappingError, match="instances of the written library"):
            mapping.check_mapping(counts, OURS, flops)


@pytest.mark.parametrize("kit_name", ["hd", "hdll"])
@pytest.mark.parametrize("criterion", ["passfail", "pushout10"])
@pytest.mark.parametrize("design", sorted(mapping.DESIGNS))
def test_built_library_maps(kit_name, criterion, design, tmp_path):
    library = Path(f"build/lib/tt/lirem_{kit_name}__tt__{criterion}.lib")
    if not library.exists():
        pytest.fail(f"{library} is missing: run make lib first")
    flops = mapping.map_design(design, library, kit_name, "tt", tmp_path)
    print(f"{design} on {library.name}: {flops} flops")
    assert flops == mapping.DESIGNS[design][1]


def test_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError):
        mapping.map_design("reset_sync", tmp_path / "none.lib", "hd", "tt", tmp_path)
