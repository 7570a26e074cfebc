"""Deck verdicts either side of each limit"""

import re
from pathlib import Path

import pytest

from lirem import kit, plan
from lirem.measure import constraint, search

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_1"
PORTS = "CLK D RESET_B VGND VNB VPB VPWR Q".split()
POINT = (0.01, 0.01)


def level(value):
    return {"peak": value, "dip": value, "final": value}


@pytest.fixture
def verdicts(monkeypatch, kit_inputs, tmp_path):
    """Check one point on verdict_flop with the given shape; returns the OK field of each run but the reference."""
    monkeypatch.setattr(kit, "MODELS", (CASES / "no_models.lib").resolve())
    header, cell = kit_inputs

    def run(arc, criterion, **shape):
        # set the shape
        text = (CASES / "verdict_flop.spice").read_text()
        for name, value in shape.items():
            text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
            assert count == 1, name
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        folder.mkdir()
        (folder / "flop.spice").write_text(text)

        # run both ends of a bracket around the output's fixed edge, and the reference
        job = plan.Job("hd", "tt", CELL, arc, plan.criterion(criterion))
        bench = constraint.Bench(header, dict(cell, name="verdict_flop"), str(folder / "flop.spice"), PORTS)
        verdict = constraint.verdict_of(job)
        simulator = bench.start(folder / "session")
        clock_ramp, release_ramp = bench.ramps(*POINT)
        runs = [bench.run(simulator, clock_ramp, release_ramp, skew) for skew in (-100.0, 100.0)]
        reference = bench.reference(simulator, bench.reference_ramps(clock_ramp, release_ramp)) if verdict.uses_reference else None
        simulator.close()

        # read the verdicts
        found = [int(search.judge(verdict, run, reference)[0]) for run in runs]
        print(f"{arc} {criterion} {shape}: ok {found}, delay {runs[0].delay}, glitch {runs[0].peak}, reference {reference}")
        return found

    return run


# Recovery pass-fail

def test_recovery_end_level(verdicts):
    assert verdicts("recovery", "passfail", **level(0.92)) == [1, 1]
    assert verdicts("recovery", "passfail", **level(0.88)) == [0, 0]


def test_recovery_fall_back_below_half(verdicts):
    assert verdicts("recovery", "passfail", dip=0.52) == [1, 1]
    assert verdicts("recovery", "passfail", dip=0.48) == [0, 0]


def test_recovery_q_ahead_of_the_clock(verdicts):
    assert verdicts("recovery", "passfail", delay=2) == [1, 1]
    assert verdicts("recovery", "passfail", delay=-2) == [0, 0]


# Recovery pushout

def test_recovery_pushout_delay(verdicts):
    assert verdicts("recovery", "pushout10", stretch=1.09) == [1, 1]
    assert verdicts("recovery", "pushout10", stretch=1.11) == [0, 0]


# Removal

def test_removal_glitch(verdicts):
    assert verdicts("removal", "passfail", peak=0.48, dip=0, final=0) == [1, 1]
    assert verdicts("removal", "passfail", peak=0.52, dip=0, final=0) == [0, 0]


def test_removal_pushout_glitch(verdicts):
    assert verdicts("removal", "pushout10", peak=0.09, dip=0, final=0) == [1, 1]
    assert verdicts("removal", "pushout10", peak=0.11, dip=0, final=0) == [0, 0]


@pytest.mark.parametrize("criterion", ["passfail", "pushout10"])
def test_removal_end_level(verdicts, criterion):
    assert verdicts("removal", criterion, **level(0.08)) == [1, 1]
    assert verdicts("removal", criterion, **level(0.12)) == [0, 0]
