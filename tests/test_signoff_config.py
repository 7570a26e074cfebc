"""Every committed library is in signoff's configuration"""

import glob
import re
import tomllib
from pathlib import Path

from lirem import kit

CONFIGURATION = Path("signoff/lirem.toml")


def criteria():
    """The criteria that make signoff runs, read from its recipe."""
    recipe = re.search(r"^signoff:.*?(?=^\S)", Path("Makefile").read_text(), re.M | re.S)[0]
    found = re.findall(r"-D criterion=(\w+)", recipe)
    assert found, "make signoff names no criterion"
    return found


def configured(text):
    """(library files, cells, cells with a netlist of their own) that signoff's configuration names."""
    settings = tomllib.loads(text)
    files = set()
    for criterion in criteria():
        for corner in settings["corner"]:
            for pattern in corner["lib"]:
                files |= {Path(path) for path in glob.glob(pattern.replace("$criterion", criterion))}
    return files, set(settings["library"]["cells"]), {cell["name"] for cell in settings.get("cell", [])}


def test_every_committed_library_and_cell_is_signed_off():
    committed = {path for path in Path("lib").glob("*/*.lib")}
    files, cells, netlists = configured(CONFIGURATION.read_text())
    print(f"committed {sorted(map(str, committed))}; configured {sorted(map(str, files))}")
    assert committed and committed == files
    written = {name for path in committed for name in kit.cell_names(path.read_text())}
    assert written == cells
    assert {name for name in written if name.startswith("sky130_fd_sc_hdll__")} <= netlists


def test_library_left_out_of_the_configuration_is_found():
    text = CONFIGURATION.read_text().replace('"lib/tt/lirem_hd__tt__$criterion.lib", ', "")
    assert text != CONFIGURATION.read_text()
    files, _, _ = configured(text)
    unsigned = {path for path in Path("lib").glob("*/*.lib")} - files
    print(f"left out of the configuration: {sorted(map(str, unsigned))}")
    assert {path.name for path in unsigned} == {"lirem_hd__tt__passfail.lib", "lirem_hd__tt__pushout10.lib"}
