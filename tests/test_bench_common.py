"""Shared parts of the second testbenches"""

from pathlib import Path

import pytest

import bench_common as common
from bench_common import CELLS, KINDS, BenchError, bracketed, cell_name, kit_text, simulate, troubles
from lirem import kit


# ngspice output

def test_failed_measure_stops_the_run(tmp_path):
    with pytest.raises(BenchError, match="failed") as error:
        simulate(Path("tests/cases/failed_measure.sp").read_text(), tmp_path)
    print(error.value)


WARNINGS = [
    ("Warning: Eta0 = -4.44089e-16 is negative.", []),
    ("Warning: Eta0 = -4.44089e-14 is negative.", ["Warning: Eta0 = -4.44089e-14 is negative."]),
    ("Warning: Eta0 = -1.00000e-03 is negative.", ["Warning: Eta0 = -1.00000e-03 is negative."]),
    ("Warning: K1 = -4.44089e-16 is negative.", ["Warning: K1 = -4.44089e-16 is negative."]),
    ("Circuit: hd dfrtp_1 dc: failed runs are errors", []),
]


@pytest.mark.parametrize("line, expected", WARNINGS, ids=[case[0] for case in WARNINGS])
def test_only_a_rounding_eta0_warning_passes(line, expected):
    found = troubles(f"ngspice-45\n{line}\ntstart_1 = 1e-09\n")
    print(f"{line!r}: {found or 'passes'}")
    assert found == expected


# Every run on the safe side, some run on the unsafe side

RULES = [
    ("every start passes and one fails", {"dc": True, "conditioned": True}, {"dc": True, "conditioned": False}, True),
    ("every start passes and the other fails", {"dc": True, "conditioned": True}, {"dc": False, "conditioned": True}, True),
    ("both fail on the unsafe side", {"dc": True, "conditioned": True}, {"dc": False, "conditioned": False}, True),
    ("the conditioned start fails on the safe side", {"dc": True, "conditioned": False}, {"dc": False, "conditioned": False}, False),
    ("the DC start fails on the safe side", {"dc": False, "conditioned": True}, {"dc": False, "conditioned": False}, False),
    ("no start fails on the unsafe side", {"dc": True, "conditioned": True}, {"dc": True, "conditioned": True}, False),
]


@pytest.mark.parametrize("name, safe, unsafe, expected", RULES, ids=[case[0] for case in RULES])
def test_every_start_must_pass_on_the_safe_side(name, safe, unsafe, expected):
    found = bracketed(safe, unsafe)
    print(f"{name}: {'bracketed' if found else 'not bracketed'}")
    assert found is expected


# The pulse widths' wider side is their safe side. The runs are given in the opposite order here, because the
# verdict must not depend on which run comes first.
@pytest.mark.parametrize("name, wider, narrower, expected", RULES, ids=[case[0] for case in RULES])
def test_every_run_passes_wider_and_some_run_fails_narrower(name, wider, narrower, expected):
    found = bracketed(dict(reversed(wider.items())), dict(reversed(narrower.items())))
    print(f"{name}: {'bracketed' if found else 'not bracketed'}")
    assert found is expected


def test_a_side_without_runs_fails():
    with pytest.raises(BenchError, match="no run"):
        bracketed({"dc": True}, {})
    with pytest.raises(BenchError, match="different states"):
        bracketed({"dc": True, "conditioned": True}, {"dc": False})


# Coverage of the kits

def test_every_kind_is_covered_where_the_kit_has_it():
    for kit_name, shorts in CELLS.items():
        names = set(kit.cell_names(kit_text(kit_name)))
        present = tuple(short for short in KINDS if cell_name(kit_name, short) in names)
        print(f"{kit_name}: {', '.join(present)}")
        assert present == shorts


def test_the_benches_include_the_same_model_files_as_the_fet_library():
    """The benches list their model files apart from lirem/kit.py; tests/test_kit.py holds a transient with the
    FET library to one with the whole combined library, so both lists must name the same files."""
    from lirem import kit
    section = kit.fet_models().read_text().split(".lib tt\n")[1].split(".endl tt")[0]
    derived = [Path(line.split('"')[1]).resolve() for line in section.splitlines() if line.startswith(".include")]
    listed = [Path(line.split('"')[1]).resolve() for line in common.model_lines("tt").splitlines() if line.startswith(".include")]
    assert listed == derived
    assert [line for line in section.splitlines() if line.startswith(".param")] == \
        [line for line in common.model_lines("tt").splitlines() if line.startswith(".param")]
    with pytest.raises(common.BenchError, match="tt section only"):
        common.model_lines("ss")
