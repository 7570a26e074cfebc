"""Yosys mapping onto the written libraries"""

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


def test_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError):
        mapping.map_design("reset_sync", tmp_path / "none.lib", "hd", "tt", tmp_path)
