"""Constraint search on a behavioural flop"""

from pathlib import Path

import pytest

from lirem import decks, kit, plan, session
from lirem.measure import constraint

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_1"
PORTS = "CLK D RESET_B VGND VNB VPB VPWR Q".split()
POINT = [(0, 0, 0.01, 0.01)]

# Synthetic flop parameters (ps), as in tests/cases/synthetic_flop.spice
BOUNDARY, DELAY0, SLOPE, GLITCH_PEAK, GLITCH_SPAN = 171.3, 160.0, 0.8, 0.3, 20.0
RAMP_HALF = 2.5  # half of the stand-in's 5 ps output ramp


@pytest.fixture
def synthetic(monkeypatch, kit_inputs, tmp_path):
    """Run the search deck on the behavioural flop, with no transistor models to load."""
    monkeypatch.setattr(kit, "MODELS", (CASES / "no_models.lib").resolve())
    header, cell = kit_inputs

    def run(arc, criterion, netlist_text=None, method=None, limits=None):
        netlist = CASES / "synthetic_flop.spice"
        if netlist_text is not None:
            netlist = tmp_path / "flop.spice"
            netlist.write_text(netlist_text)
        job = plan.Job("hd", "tt", CELL, arc, plan.criterion(criterion))
        deck, points, _ = constraint.render(job, header, dict(cell, name="synthetic_flop"), str(netlist.resolve()), PORTS,
                                            points=POINT, method=method, limits=limits)
        folder = tmp_path / f"{arc}-{criterion}-{method}-{len(list(tmp_path.iterdir()))}"
        output = session.run(deck, folder, constraint.MEASURES)
        rows = constraint.rows(job, header, output, points)
        print(f"{arc} {criterion} {method or 'default'}: {rows[0][2] * 1e3:.3f} ps after {rows[0][6]} transients")
        return rows[0], output

    return run


def steps(output):
    """(skew, verdict, delay, glitch) of every search step but the reference."""
    return [(float(fields[3]), int(float(fields[4])), float(fields[5]), float(fields[6]))
            for fields in output.of("step") if fields[2] != "0"]


# Pass-fail

def test_passfail_recovery_and_removal_meet_at_the_boundary(synthetic):
    recovery, _ = synthetic("recovery", "passfail")
    removal, _ = synthetic("removal", "passfail")
    assert -BOUNDARY <= recovery[2] * 1e3 <= -BOUNDARY + 0.1
    assert BOUNDARY <= removal[2] * 1e3 <= BOUNDARY + 0.1
    assert abs(recovery[2] + removal[2]) * 1e3 <= 0.2


# Pushout

def test_pushout_recovery_by_secant_and_bisection(synthetic):
    reference = DELAY0 + RAMP_HALF
    expected = -(0.10 * reference / SLOPE)
    secant, _ = synthetic("recovery", "pushout", method="secant")
    bisection, _ = synthetic("recovery", "pushout", method="bisection")
    for row in (secant, bisection):
        assert abs(row[2] * 1e3 - expected) <= 0.1
    assert abs(secant[2] - bisection[2]) * 1e3 <= 0.1
    assert secant[6] < bisection[6]


def test_pushout_delay_just_short_passes_and_just_past_fails(synthetic):
    reference = DELAY0 + RAMP_HALF
    boundary = 0.10 * reference / SLOPE
    limits = {"first_centre_ps": boundary, "first_half_ps": 0.25, "resolution_ps": 1.0}
    row, output = synthetic("recovery", "pushout", limits=limits)
    (short, short_verdict, short_delay, _), (past, past_verdict, past_delay, _) = steps(output)
    print(f"delay {short_delay} ps passes and {past_delay} ps fails against {1.10 * reference} ps")
    assert short_delay < 1.10 * reference < past_delay
    assert (short_verdict, past_verdict) == (1, 0)
    assert row[3] == pytest.approx(short) and row[4] == pytest.approx(past)


def test_pushout_glitch_just_short_passes_and_just_past_fails(synthetic):
    boundary = BOUNDARY + GLITCH_SPAN * (1 - 0.10 / GLITCH_PEAK)
    limits = {"first_centre_ps": boundary, "first_half_ps": 0.25, "resolution_ps": 1.0}
    row, output = synthetic("removal", "pushout", limits=limits)
    (short, short_verdict, _, short_glitch), (past, past_verdict, _, past_glitch) = steps(output)
    print(f"glitch {short_glitch} passes and {past_glitch} fails against 0.10 of the swing")
    assert short_glitch < 0.10 < past_glitch
    assert (short_verdict, past_verdict) == (1, 0)


def test_pushout_removal_lies_where_the_glitch_meets_the_fraction(synthetic):
    row, _ = synthetic("removal", "pushout")
    expected = BOUNDARY + GLITCH_SPAN * (1 - 0.10 / GLITCH_PEAK)
    assert expected <= row[2] * 1e3 <= expected + 0.1


# Limits

def test_bracket_that_never_brackets_fails_with_both_verdicts(synthetic):
    text = (CASES / "synthetic_flop.spice").read_text().replace("boundary=171.3", "boundary=1e6")
    with pytest.raises(session.SessionError, match="no bracket after 6 doublings: both ends give 1"):
        synthetic("recovery", "passfail", netlist_text=text)


def test_inverted_bracket_fails(synthetic):
    text = (CASES / "synthetic_flop.spice").read_text().replace("{skew < boundary ? 1 : 0}", "{skew > boundary ? 1 : 0}")
    with pytest.raises(session.SessionError, match="inverted bracket"):
        synthetic("recovery", "passfail", netlist_text=text)


def test_search_just_past_its_step_count_fails(synthetic):
    row, _ = synthetic("recovery", "passfail")
    needed = row[5]
    synthetic("recovery", "passfail", limits={"max_steps": needed})
    with pytest.raises(session.SessionError, match=f"{needed - 1} steps left a bracket"):
        synthetic("recovery", "passfail", limits={"max_steps": needed - 1})


def test_unknown_limit_is_refused(kit_inputs):
    header, cell = kit_inputs
    job = plan.Job("hd", "tt", CELL, "recovery", plan.criterion("passfail"))
    with pytest.raises(plan.PlanError, match="unknown search limits"):
        constraint.render(job, header, cell, "cell.spice", PORTS, limits={"max_step": 3})


def test_pwl_refuses_times_that_do_not_increase():
    assert decks.pwl([(0, 0), (1e-9, 0), (1.1e-9, 1.8)]).startswith("pwl(0 0")
    for points in ([(0, 0), (1e-9, 0), (1e-9, 1.8)], [(0, 0), (2e-9, 0), (1e-9, 1.8)]):
        with pytest.raises(decks.DeckError, match="must increase"):
            decks.pwl(points)
    with pytest.raises(decks.DeckError):
        decks.pwl([])


def test_criterion_names_and_fraction():
    assert plan.criterion("passfail").name == "passfail"
    assert plan.criterion("pushout").name == "pushout10"
    assert plan.criterion("pushout", 0.05).name == "pushout05"
    assert plan.criterion("pushout20").fraction == pytest.approx(0.20)
    for wrong in ("pushout0", "pushout100", "setup"):
        with pytest.raises(plan.PlanError):
            plan.criterion(wrong)


# Checks of a prediction

def test_check_agrees_only_around_the_boundary(synthetic, kit_inputs, monkeypatch, tmp_path):
    header, cell = kit_inputs
    job = plan.Job("hd", "tt", CELL, "recovery", plan.criterion("passfail"))
    points = [(0, 0, 0.01, 0.01), (1, 0, 0.01, 0.01), (2, 0, 0.01, 0.01), (3, 0, 0.01, 0.01)]
    # pass end skews: the boundary is at 171.3 ps, and a prediction within 0.6 ps of it must agree
    seeds = {(0, 0): (BOUNDARY - 0.3, 0.6), (1, 0): (BOUNDARY + 0.5, 0.6), (2, 0): (BOUNDARY - 2.0, 0.6), (3, 0): (BOUNDARY + 2.0, 0.6)}
    deck, rendered, _ = constraint.render(job, header, dict(cell, name="synthetic_flop"), str((CASES / "synthetic_flop.spice").resolve()),
                                          PORTS, points=points, seeds=seeds, checks=set(seeds))
    output = session.run(deck, tmp_path / "check", constraint.MEASURES)
    found = constraint.verdicts(output)
    print(found)
    assert found == {(0, 0): True, (1, 0): True, (2, 0): False, (3, 0): False}
    assert not output.of("point")


def test_garbled_check_line_fails():
    output = session.Output(lines=[("agree", ["0", "0", "1"]), ("done", ["2"])])
    with pytest.raises(plan.PlanError, match="garbled agree"):
        constraint.verdicts(output)
