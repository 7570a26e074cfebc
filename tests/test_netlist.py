"""Cell netlists: the CDL converter against the kit's own SPICE"""

import re
import string
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lirem import kit, netlist, plan
from lirem.measure import constraint

CASES = Path(__file__).parent / "cases"

HD_CDL = kit.PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
HDLL_CDL = kit.PDK_ROOT / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"

HD_CELL = "sky130_fd_sc_hd__dfrtp_1"
HDLL_CELL = "sky130_fd_sc_hdll__dfrtp_1"

NARROW_DEVICES = {"MI42", "MI4", "MI655", "MI649"}
CDL_ONLY = ("topography", "area", "perim", "sa", "sb", "sd", "mult")

BROKEN = {
    "m=1.5": (" m=1 ", " m=1.5 "),
    "m=0": (" m=1 ", " m=0 "),
    "mult=2": (" mult=1 ", " mult=2 "),
    "no w": (" w=0.42 ", " "),
    "resistor": (".ENDS", "RI1 net82 VGND 1000\n.ENDS"),
}

# Bounds of the hd CDL, converted, against the kit's hd SPICE
RECOVERY_BOUND_PS = 0.2
CLOCK_TO_Q_BOUND = 0.005


def subcircuit(text, name):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.I | re.M | re.S)
    assert found, f"{name} is not in the netlist"
    return found[0]


def device_table(text, letter):
    """{name: (model, w, l, m)} of the devices whose names start with letter."""
    table = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() != letter:
            continue
        values = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
        table[fields[0]] = (fields[5], float(values["w"]), float(values["l"]), int(float(values.get("m", "1"))))
    return table


# Check the converter

@pytest.mark.parametrize("name", ["sky130_fd_sc_hdll__dfrtp_1", "sky130_fd_sc_hdll__dfrtp_4", "sky130_fd_sc_hdll__dfstp_2"])
def test_converted_devices(name):
    cdl = subcircuit(HDLL_CDL.read_text(), name)
    converted = netlist.convert_cdl(HDLL_CDL.read_text(), name)
    source = device_table(cdl, "M")
    result = device_table(converted, "X")
    total = sum(count for *_, count in source.values())
    print(f"{name}: {len(source)} M lines in the CDL, {total} devices counted by m, {len(result)} X devices converted")
    assert source and not device_table(converted, "M")
    assert len(result) == total

    # Compare sizes and models, each of m parallel devices on its own line
    for device, (model, width, length, count) in source.items():
        names = [f"X{device}"] if count == 1 else [f"X{device}_{number}" for number in range(1, count + 1)]
        expected = "special_nfet_01v8" if model == "nfet_01v8" and width < 0.42 else model
        for instance in names:
            assert result.get(instance) == (f"sky130_fd_pr__{expected}", width, length, 1), instance

    # Check that the CDL-only parameters and m are gone
    for parameter in CDL_ONLY + ("m",):
        assert not re.search(rf"\b{parameter}=", converted), parameter
    assert netlist.devices(converted) == {device[1:]: value[:3] for device, value in result.items()}


def test_narrow_devices_become_special():
    converted = netlist.convert_cdl(HDLL_CDL.read_text(), HDLL_CELL)
    special = {name for name, (model, _, _) in netlist.devices(converted).items() if model == "sky130_fd_pr__special_nfet_01v8"}
    print(f"{HDLL_CELL}: special_nfet_01v8 devices {sorted(special)}")
    assert special == NARROW_DEVICES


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


# Simulate every converted cell of the plan

def test_every_converted_cell_runs(tmp_path):
    names = set(kit.cell_names(kit.read_text(kit.liberty_path("hdll", "tt"))))
    cells = [plan.full_name("hdll", short) for short in kit.CELLS if plan.full_name("hdll", short) in names]
    lines = ["* every converted hdll cell of the plan, inputs held", f'.lib "{kit.fet_models()}" tt', ".temp 25", "vpwr vpwr 0 1.8"]
    for number, name in enumerate(cells):
        text = netlist.cell_netlist("hdll", name)
        (tmp_path / f"{name}.spice").write_text(text)
        lines.append(f'.include "{name}.spice"')
        nodes = [{"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}.get(port, f"n{number}_{port.lower()}")
                 for port in netlist.ports(netlist.subckt_lines(text, name))]
        lines.append(f"x{number} {' '.join(nodes)} {name}")
        lines += [f"r{number}_{node} {node} 0 1meg" for node in nodes if node.startswith("n")]
        lines.append(f".meas tran q{number} find v(n{number}_q) at=0.15n")
    lines += [".tran 1p 0.2n", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    print(f"{len(cells)} converted cells: {', '.join(cells)}; ngspice exit {done.returncode}")
    assert len(cells) == 5
    assert done.returncode == 0 and done.stderr == "", done.stderr
    assert "error" not in done.stdout.lower()
    assert len(re.findall(r"^q\d+\s*=", done.stdout, re.M)) == len(cells)


# The hd CDL through the converter against the kit's hd SPICE

def test_converted_hd_cdl_gives_the_spice_recovery(tmp_path):
    header = kit.Header(kit.read_header(kit.liberty_path("hd", "tt")))
    cell = kit.read_cell(kit.read_text(kit.liberty_path("hd", "tt")), HD_CELL)
    texts = {"spice": netlist.cell_netlist("hd", HD_CELL), "converted": netlist.convert_cdl(HD_CDL.read_text(), HD_CELL)}

    def recovery(task):
        label, criterion = task
        folder = tmp_path / f"{label}-{criterion}"
        folder.mkdir()
        (folder / "cell.spice").write_text(texts[label])
        job = plan.Job("hd", "tt", HD_CELL, "recovery", plan.criterion(criterion))
        ports = netlist.ports(netlist.subckt_lines(texts[label], HD_CELL))
        (request,) = constraint.search_points(job, header, cell, "cell.spice", ports, [(0.01, 0.01)], folder)
        return constraint.value_of(job, header, request) * header.time_unit / 1e-12

    tasks = [(label, criterion) for criterion in ("passfail", "pushout") for label in texts]
    with ThreadPoolExecutor(2) as pool:
        found = dict(zip(tasks, pool.map(recovery, tasks)))
    for criterion in ("passfail", "pushout"):
        spice, converted = found["spice", criterion], found["converted", criterion]
        print(f"{criterion} recovery at (0.01, 0.01) ns: hd SPICE {spice:.3f} ps, hd CDL converted {converted:.3f} ps")
        assert abs(spice - converted) <= RECOVERY_BOUND_PS


def largest_load(kit_name, name):
    cell = kit.read_cell(kit.read_text(kit.liberty_path(kit_name, "tt")), name)
    return max(max(arc["tables"][table]["index_2"]) for arc in cell["arcs"] if arc["pin"] == "Q"
               for table in ("cell_rise", "cell_fall") if table in arc["tables"])


@pytest.mark.parametrize("short", ["dfrtp_1", "dfrtp_4", "dfstp_2"])
def test_converted_hd_cdl_gives_the_spice_clock_to_q(short, tmp_path):
    name = plan.full_name("hd", short)
    spice = netlist.cell_netlist("hd", name)
    converted = netlist.convert_cdl(HD_CDL.read_text(), name).replace(f".subckt {name} ", f".subckt {name}_converted ", 1)
    (tmp_path / "spice.spice").write_text(spice)
    (tmp_path / "converted.spice").write_text(converted)
    ports = netlist.ports(netlist.subckt_lines(spice, name))
    preset = "SET_B" in ports

    def instance(suffix):
        nodes = {"CLK": "clk", "D": "d", "RESET_B": "async", "SET_B": "async", "Q": f"q{suffix}",
                 "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
        return " ".join(nodes[port] for port in ports) + f" {name}" + ("_converted" if suffix == "converted" else "")

    ramp = 0.01e-9 * 100 / 60
    load = largest_load("hd", name)
    deck = string.Template((CASES / "twin_netlists.sp").read_text()).substitute(
        title=f"{short}: hd SPICE and hd CDL converted, clock to Q at {load:g} pF", models=kit.fet_models(),
        spice="spice.spice", converted="converted.spice", ramp_end=f"{0.2e-9 + ramp:.6g}",
        stored="0" if preset else "1.8", forced="1.8" if preset else "0",
        clock_rise=f"{1e-9 + ramp:.6g}", clock_fall=f"{3e-9 + ramp:.6g}", clock_rise_again=f"{5e-9 + ramp:.6g}",
        spice_instance=instance("spice"), converted_instance=instance("converted"), load=f"{load}p",
        first="fall" if preset else "rise", second="rise" if preset else "fall")
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and done.stderr == "", done.stderr
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", done.stdout, re.M)}
    for edge in ("first", "second"):
        spice_delay, converted_delay = found[f"spice_{edge}"], found[f"converted_{edge}"]
        ratio = converted_delay / spice_delay
        print(f"{short} at {load:g} pF, {edge} edge: hd SPICE {spice_delay * 1e12:.2f} ps, "
              f"converted {converted_delay * 1e12:.2f} ps ({(ratio - 1) * 100:+.3f} %)")
        assert abs(ratio - 1) <= CLOCK_TO_Q_BOUND
