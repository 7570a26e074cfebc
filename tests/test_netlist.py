"""Cell netlist tests"""

import re
import shutil
import string
import subprocess
from pathlib import Path

import pytest

from lirem import kit, netlist

CASES = Path(__file__).parent / "cases"
DECK = CASES / "dfrtp_edge.sp"

HD_CDL = kit.PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
HDLL_CDL = kit.PDK_ROOT / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"
MODELS = kit.PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

HD_CELL = "sky130_fd_sc_hd__dfrtp_1"
HDLL_CELL = "sky130_fd_sc_hdll__dfrtp_1"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
NODES = {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "Q": "q",
         "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# Stimulus in V and s
VDD = 1.8
RAMP = 0.01e-9 * 100 / (80 - 20)
RELEASE = 0.5e-9
EDGE = 2e-9

NARROW_DEVICES = {"MI42", "MI4", "MI655", "MI649"}
CDL_ONLY = ("topography", "area", "perim")

BROKEN = {
    "m=2": (" m=1 ", " m=2 "),
    "no w": (" w=0.42 ", " "),
    "resistor": (".ENDS", "RI1 net82 VGND 1000\n.ENDS"),
}


def subcircuit(text, name):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.I | re.M | re.S)
    assert found, f"{name} is not in the netlist"
    return found[0]


def device_table(text, letter):
    table = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() != letter:
            continue
        values = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
        table[fields[0]] = (fields[5], float(values["w"]), float(values["l"]))
    return table


def cell_ports(text, name):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.I | re.M)
    assert found, f"{name} has no .subckt line"
    return found[1].split()


def netlist_text(label):
    if label == "hdll CDL":
        return HDLL_CELL, netlist.convert_cdl(HDLL_CDL.read_text(), HDLL_CELL)
    if label == "hd CDL":
        return HD_CELL, netlist.convert_cdl(HD_CDL.read_text(), HD_CELL)
    return HD_CELL, netlist.cell_netlist("hd", HD_CELL)


def measures(output):
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert MODELS.exists(), f"{MODELS} is not installed"
    results = {}

    def run(label):
        if label in results:
            return results[label]

        # Write the netlist, deck and spiceinit
        cell, text = netlist_text(label)
        folder = tmp_path_factory.mktemp(label.replace(" ", "_"))
        (folder / "cell.spice").write_text(text)
        (folder / ".spiceinit").write_text(SPICEINIT)
        instance = " ".join(NODES[port] for port in cell_ports(text, cell)) + f" {cell}"
        deck = string.Template(DECK.read_text()).substitute(
            models=MODELS, netlist="cell.spice", instance=instance,
            release=f"{RELEASE:.6g}", release_end=f"{RELEASE + RAMP:.6g}",
            edge=f"{EDGE:.6g}", edge_end=f"{EDGE + RAMP:.6g}", before=f"{EDGE - 0.1e-9:.6g}")
        (folder / "deck.sp").write_text(deck)

        # Run ngspice in batch mode
        print(f"{label}: running ngspice in {folder}")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        (folder / "deck.log").write_text(done.stdout)
        results[label] = (done.returncode, done.stdout, done.stderr, measures(done.stdout))
        return results[label]

    return run


# Check the converter

def test_converted_devices():
    cdl = subcircuit(HDLL_CDL.read_text(), HDLL_CELL)
    converted = netlist.convert_cdl(HDLL_CDL.read_text(), HDLL_CELL)
    source = device_table(cdl, "M")
    result = device_table(converted, "X")
    print(f"{HDLL_CELL}: {len(source)} M devices in the CDL, {len(result)} X devices converted")
    assert source
    assert len(result) == len(source)
    assert not device_table(converted, "M")

    # Compare sizes and models
    for name, (model, width, length) in source.items():
        assert f"X{name}" in result, f"{name} is missing from the converted netlist"
        new_model, new_width, new_length = result[f"X{name}"]
        assert (new_width, new_length) == (width, length), name
        if model == "nfet_01v8" and width < 0.42:
            assert new_model == "sky130_fd_pr__special_nfet_01v8", name
        else:
            assert new_model == f"sky130_fd_pr__{model}", name
    special = {name[1:] for name, (model, _, _) in result.items() if model == "sky130_fd_pr__special_nfet_01v8"}
    print(f"{HDLL_CELL}: special_nfet_01v8 devices {sorted(special)}")
    assert special == NARROW_DEVICES

    # Check that CDL-only parameters are gone
    for parameter in CDL_ONLY:
        assert not re.search(rf"\b{parameter}=", converted), parameter

    # Check the device reader on the same text
    assert netlist.devices(converted) == {name[1:]: value for name, value in result.items()}


def test_spice_devices_in_microns():
    text = netlist.cell_netlist("hd", HD_CELL)
    found = netlist.devices(text)
    widths = sorted({round(width, 9) for _, width, _ in found.values()})
    lengths = {round(length, 9) for _, _, length in found.values()}
    print(f"{HD_CELL}: {len(found)} devices, widths {widths} um, lengths {sorted(lengths)} um")
    assert len(found) == 28
    assert widths == [0.36, 0.42, 0.64, 0.65, 0.84, 1.0]
    assert lengths == {0.15}


@pytest.mark.parametrize("case", BROKEN)
def test_converter_refuses(case):
    good, bad = BROKEN[case]
    text = subcircuit(HDLL_CDL.read_text(), HDLL_CELL)
    assert good in text
    with pytest.raises(netlist.NetlistError) as raised:
        netlist.convert_cdl(text.replace(good, bad, 1), HDLL_CELL)
    print(f"{case}: {raised.value}")


def test_wrong_kit_netlist():
    with pytest.raises((kit.KitError, netlist.NetlistError)) as raised:
        netlist.cell_netlist("nokit", HDLL_CELL)
    print(f"cell_netlist: {raised.value}")


# Simulate the converted cells

@pytest.mark.parametrize("label", ["hdll CDL", "hd CDL"])
def test_transient(simulate, label):
    returncode, stdout, stderr, found = simulate(label)
    print(f"{label}: exit {returncode}, Q {found.get('q_before')} V before the edge, {found.get('q_end')} V at the end")
    assert returncode == 0, stderr
    assert stderr == ""
    assert "error" not in stdout.lower()
    assert found["q_before"] < 0.1 * VDD
    assert found["q_end"] >= 0.9 * VDD


def test_clock_to_q(simulate):
    delays = {}
    for label in ("hd CDL", "hd SPICE"):
        returncode, _, stderr, found = simulate(label)
        assert returncode == 0, stderr
        assert "clk_to_q" in found, f"{label}: no clock-to-Q measure"
        delays[label] = found["clk_to_q"]
        print(f"{label}: clock-to-Q {delays[label] * 1e12:.2f} ps")
    ratio = delays["hd CDL"] / delays["hd SPICE"]
    print(f"hd CDL against hd SPICE: {(ratio - 1) * 100:+.2f} %")
    assert abs(ratio - 1) <= 0.03
