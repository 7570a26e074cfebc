"""Shared fixtures"""

import pytest

from lirem import kit


@pytest.fixture(scope="session")
def kit_inputs():
    """Header and cell group of hd dfrtp_1 at tt, as the kit's Liberty gives them."""
    header = kit.Header(kit.read_header(kit.liberty_path("hd", "tt")))
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), "sky130_fd_sc_hd__dfrtp_1")
    return header, cell
