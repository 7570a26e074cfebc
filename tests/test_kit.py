"""Kit reader tests"""

import gzip
import re
from pathlib import Path

import pytest

from lirem import kit

CASES = Path(__file__).parent / "cases"
GOOD_HEADER = CASES / "header_tt.lib"

REQUIRED = kit.HEADER_ATTRIBUTES + ("time_unit", "voltage_unit", "capacitive_load_unit", "default_operating_conditions")

# Derate and 0.5 ns ramp of each kit
KIT_HEADERS = {"hd": (1.0, 0.5e-9 / 0.6), "hdll": (0.75, 0.625e-9)}

GARBLED = {
    "slew_derate_text": ("slew_derate_from_library : 0.5;", 'slew_derate_from_library : "abc";', "slew_derate_from_library"),
    "load_unit_name": ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, "furlong");', "capacitive_load_unit"),
    "load_unit_scale": ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (one, "pf");', "capacitive_load_unit"),
    "load_unit_short": ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit ("pf");', "capacitive_load_unit"),
    "load_unit_zero": ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (0, "pf");', "capacitive_load_unit"),
}


@pytest.fixture(scope="module")
def kit_cells():
    names = {}
    for kit_name in kit.KITS:
        names[kit_name] = kit.cell_names(kit.read_text(kit.liberty_path(kit_name, "tt")))
        print(f"{kit_name}: {len(names[kit_name])} cells in the tt Liberty")
    return names


def write_variant(folder, text, name="header_tt.lib"):
    path = folder / name
    path.write_text(text)
    return path


def comparable(header):
    return {key: value for key, value in header.items() if key != "source"}


# Read the kit headers

@pytest.mark.parametrize("kit_name", kit.KITS)
def test_kit_header(kit_name):
    path = kit.liberty_path(kit_name, "tt")
    assert path.exists(), f"{path} is not installed"
    values = kit.read_header(path)
    header = kit.Header(values)
    derate, ramp = KIT_HEADERS[kit_name]
    print(f"{kit_name}: slew_derate_from_library {values['slew_derate_from_library']}, "
          f"ramp of 0.5 ns {header.ramp(0.5) * 1e9:.6f} ns")

    # Check derate and ramp
    assert values["slew_derate_from_library"] == derate
    for edge in ("rise", "fall"):
        assert header.ramp(0.5, edge) == pytest.approx(ramp, rel=1e-12, abs=0)

    # Check thresholds
    for edge in ("rise", "fall"):
        assert values[f"input_threshold_pct_{edge}"] == 50.0
        assert values[f"output_threshold_pct_{edge}"] == 50.0
        assert values[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert values[f"slew_upper_threshold_pct_{edge}"] == 80.0
        assert header.threshold("input", edge) == 0.5

    # Check units and conditions
    assert header.time_unit == 1e-9
    assert header.load_unit == 1e-12
    assert header.vdd == 1.8
    assert header.temperature == 25.0
    assert values["model_section"] == "tt"


# Read the hand-written headers

def test_good_header():
    values = kit.read_header(GOOD_HEADER)
    header = kit.Header(values)
    print(f"{GOOD_HEADER.name}: derate {values['slew_derate_from_library']}, ramp of 0.5 ns {header.ramp(0.5) * 1e9:.6f} ns")
    assert values["library"] == "case_header_tt"
    assert values["slew_derate_from_library"] == 0.5
    assert values["slew_lower_threshold_pct_rise"] == 10.0
    assert values["slew_upper_threshold_pct_fall"] == 90.0
    assert values["capacitive_load_unit_si"] == 1e-12
    assert values["operating_conditions"] == {"name": "tt_025C_1v80", "voltage": 1.8, "temperature": 25.0, "process": 1.0}
    assert list(values["templates"]) == ["vio_3_3_1"]
    assert header.ramp(0.5) == pytest.approx(0.3125e-9, rel=1e-12, abs=0)


def test_gzip_header(tmp_path):
    packed = tmp_path / "header_tt.lib.gz"
    with gzip.open(packed, "wt") as stream:
        stream.write(GOOD_HEADER.read_text())
    print(f"{packed.name}: reading through gzip")
    assert comparable(kit.read_header(packed)) == comparable(kit.read_header(GOOD_HEADER))


@pytest.mark.parametrize("name", REQUIRED)
def test_missing_attribute(tmp_path, name):
    text, count = re.subn(rf"^\s*{name}\s*[:(].*\n", "", GOOD_HEADER.read_text(), flags=re.M)
    assert count == 1, f"{name} is not exactly once in {GOOD_HEADER.name}"
    with pytest.raises(kit.KitError, match=name) as raised:
        kit.read_header(write_variant(tmp_path, text))
    print(f"without {name}: {raised.value}")


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_attribute(tmp_path, case):
    good, bad, name = GARBLED[case]
    text = GOOD_HEADER.read_text()
    assert good in text
    with pytest.raises(kit.KitError, match=name) as raised:
        kit.read_header(write_variant(tmp_path, text.replace(good, bad)))
    print(f"{case}: {raised.value}")


def test_missing_operating_conditions(tmp_path):
    text, count = re.subn(r"^\s*operating_conditions\s*\(.*?^\s*\}\n", "", GOOD_HEADER.read_text(), flags=re.M | re.S)
    assert count == 1
    with pytest.raises(kit.KitError, match="operating_conditions") as raised:
        kit.read_header(write_variant(tmp_path, text))
    print(f"without the operating_conditions group: {raised.value}")


# Pair the kits

def test_twins(kit_cells):
    pairs, unpaired = kit.twins(kit_cells["hd"], kit_cells["hdll"])
    print(f"paired {sorted(pairs)}, unpaired {unpaired}")
    assert unpaired == {"dfrtn_1": "hd"}
    assert set(pairs) == set(kit.CELLS + kit.BUFFERS) - {"dfrtn_1"}
    for short, (hd_name, hdll_name) in pairs.items():
        assert hd_name == f"sky130_fd_sc_hd__{short}"
        assert hdll_name == f"sky130_fd_sc_hdll__{short}"


def test_twins_in_neither_kit(kit_cells):
    absent = "dfrtp_3"
    assert f"sky130_fd_sc_hd__{absent}" not in kit_cells["hd"]
    assert f"sky130_fd_sc_hdll__{absent}" not in kit_cells["hdll"]
    with pytest.raises(kit.KitError, match=absent) as raised:
        kit.twins(kit_cells["hd"], kit_cells["hdll"], wanted=("dfrtp_1", absent))
    print(f"{absent}: {raised.value}")


# Refuse a wrong kit name

def test_wrong_kit_liberty():
    with pytest.raises(kit.KitError, match="nokit") as raised:
        kit.liberty_path("nokit", "tt")
    print(f"liberty_path: {raised.value}")


def test_wrong_kit_area():
    # Ask for an hdll cell because a fall back to the hdll LEF would find it and return its area.
    with pytest.raises(kit.KitError, match="nokit") as raised:
        kit.lef_area("nokit", "sky130_fd_sc_hdll__dfrtp_1")
    print(f"lef_area: {raised.value}")


# Read a cell and its area

def test_read_cell():
    name = "sky130_fd_sc_hd__dfrtp_1"
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), name)

    # Check the storage group
    storage = cell["storage"]
    print(f"{name}: {storage['kind']} {storage['attributes']}")
    assert storage["kind"] == "ff"
    assert storage["attributes"]["clear"] == "!RESET_B"
    assert storage["attributes"]["clocked_on"] == "CLK"

    # Check the reset arcs
    for timing_type in ("recovery_rising", "removal_rising"):
        arcs = kit.find_arc(cell, "RESET_B", "CLK", timing_type)
        assert len(arcs) == 1
        table = arcs[0]["tables"]["rise_constraint"]
        print(f"{name}: {timing_type} index_1 {table['index_1']} index_2 {table['index_2']}")
        assert len(table["index_1"]) == 3
        assert len(table["index_2"]) == 3
        assert len(table["values"]) == 3
        assert all(len(row) == 3 for row in table["values"])


@pytest.mark.parametrize("kit_name, area", [("hd", 25.024), ("hdll", 26.2752)])
def test_lef_area(kit_name, area):
    name = f"{kit.LIBRARY[kit_name]}__dfrtp_1"
    found = kit.lef_area(kit_name, name)
    print(f"{name}: {found} um2")
    assert found == pytest.approx(area, abs=1e-6)


# The FET model library that the decks include

def test_the_fet_library_keeps_each_sections_parameters_and_fet_models():
    text = kit.fet_models().read_text()
    section = text.split(".lib tt\n")[1].split(".endl tt")[0]
    names = [Path(line.split('"')[1]).name for line in section.splitlines() if line.startswith(".include")]
    print("\n".join(names))
    assert names == ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice", "models_global.spice",
                     "models_fet.spice", "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice",
                     "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice",
                     "sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice",
                     "sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice"]
    assert ".param mismatch_factor=1" in section and "models_bjt" not in text and ".lib ss\n" in text
    assert kit.fet_models() == kit.fet_models()


@pytest.mark.parametrize("kit_name", kit.KITS)
def test_a_transient_with_the_fet_library_equals_one_with_the_whole_library(kit_name, tmp_path):
    import string
    import subprocess
    from lirem import netlist, plan

    name = plan.full_name(kit_name, "dfrtp_1")
    text = netlist.cell_netlist(kit_name, name)
    (tmp_path / "cell.spice").write_text(text)
    nodes = " ".join(f"v(x1.{node})" for node in netlist.internal_nodes(netlist.subckt_lines(text, name)))
    found = {}
    for label, models in (("whole", kit.MODELS), ("fets", kit.fet_models())):
        folder = tmp_path / label
        folder.mkdir()
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "deck.sp").write_text(string.Template((CASES / "fet_models_transient.sp").read_text()).substitute(
            title=f"{name} with {label} models", models=models, netlist="../cell.spice", cell=name, nodes=nodes))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0 and not done.stderr.strip(), done.stdout[-2000:] + done.stderr
        found[label] = (folder / "values.dat").read_text()
    rows = found["whole"].splitlines()
    print(f"{kit_name}: {len(rows) - 1} time points of Q and {len(nodes.split())} internal nodes")
    assert len(rows) > 1000 and found["fets"] == found["whole"]


@pytest.mark.parametrize("damage", ["stray line", "missing file", "endl outside", "unclosed section"])
def test_a_garbled_model_library_fails(tmp_path, damage):
    good = '.lib tt\n.param corner_factor=1\n.include "continuous/models_fet.spice"\n.endl tt\n'
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "models_fet.spice").write_text("* models\n")
    text = {"stray line": good.replace(".param", ".option scale=1\n.param"), "missing file": good.replace("models_fet", "models_global"),
            "endl outside": good + ".endl tt\n", "unclosed section": good.replace(".endl tt\n", "")}[damage]
    (tmp_path / "sky130.lib.spice").write_text(text)
    (tmp_path / "good.lib.spice").write_text(good)
    assert "models_fet.spice" in kit.fet_models(tmp_path / "good.lib.spice").read_text()
    with pytest.raises(kit.KitError):
        kit.fet_models(tmp_path / "sky130.lib.spice")
