"""Yosys maps small designs onto the written flops"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import kit

# Designs and the flops each must map to
DESIGNS = {"reset_sync": ("tests/cases/reset_sync.v", 2), "counter4": ("tests/cases/counter4.v", 4)}


class MappingError(Exception):
    pass


SCRIPT = """read_verilog -sv {design}
read_liberty -lib {library}
read_liberty -lib -ignore_redef {gates}
synth -top {top} -flatten
dfflibmap -liberty {library}
abc -liberty {gates}
opt_clean
check -assert
stat
write_verilog -noattr {netlist}
"""


def kit_gates(kit_name, corner, folder):
    """The kit's Liberty of the corner, unpacked where Yosys and abc can read it."""
    source = kit.liberty_path(kit_name, corner)
    target = Path(folder) / f"{kit_name}_{corner}_kit.lib"
    target.write_text(kit.read_text(source))
    return target


def cells_of(netlist_text):
    """{cell type: count} of the instances in a netlist that write_verilog -noattr wrote."""
    counts = {}
    for found in re.finditer(r"^\s*([A-Za-z_\\$][^\s(]*)\s+([^\s(]+)\s*\($", netlist_text, re.M):
        kind = found[1]
        if kind in ("module", "input", "output", "wire", "reg", "assign"):
            continue
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def check_mapping(counts, library_cells, flops):
    """Every flop of the design is a cell of the written library, and nothing is left unmapped."""
    generic = sorted(kind for kind in counts if kind.startswith("\\$") or kind.startswith("$"))
    if generic:
        raise MappingError(f"unmapped cells left: {', '.join(generic)}")
    ours = sum(count for kind, count in counts.items() if kind in library_cells)
    if ours != flops:
        raise MappingError(f"{ours} instances of the written library's cells, where the design has {flops} flops")
    return ours


def library_cells(library_path):
    """The flops and latches of a written library; its buffers are left to abc, which maps gates onto the kit's."""
    text = Path(library_path).read_text()
    found = set()
    for name in kit.cell_names(text):
        if kit.read_cell(text, name)["storage"] is None:
            print(f"map: {name} of {Path(library_path).name} is a buffer, passed over in the count of written flops")
            continue
        found.add(name)
    return found


def map_design(name, library, kit_name, corner, folder):
    design, flops = DESIGNS[name]
    if not shutil.which("yosys"):
        raise MappingError("yosys is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gates = kit_gates(kit_name, corner, folder)
    netlist = folder / f"{name}.mapped.v"
    script = folder / f"{name}.ys"
    script.write_text(SCRIPT.format(design=Path(design).resolve(), top=name, library=Path(library).resolve(), gates=gates, netlist=netlist))
    # abc hangs where TERM is unset and TMPDIR is long, so both are set here
    result = subprocess.run(["yosys", "-q", "-l", str(folder / f"{name}.log"), "-s", str(script)], capture_output=True, text=True,
                            env=dict(os.environ, TERM="xterm", TMPDIR="/tmp"))
    log = (folder / f"{name}.log").read_text() if (folder / f"{name}.log").exists() else ""
    if result.returncode != 0:
        raise MappingError(f"yosys failed on {name} with {library}: {(result.stderr or log).strip().splitlines()[-1:]}")
    warnings = [line for line in log.splitlines() if line.startswith("Warning")]
    if warnings:
        raise MappingError(f"yosys warned on {name} with {library}: {warnings[0]}")
    return check_mapping(cells_of(netlist.read_text()), library_cells(library), flops)
