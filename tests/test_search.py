"""Constraint search on a behavioural flop"""

from pathlib import Path

import pytest

from lirem import decks, kit, plan, session
from lirem.measure import constraint, search

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_1"
PORTS = "CLK D RESET_B VGND VNB VPB VPWR Q".split()
POINT = [(0.01, 0.01)]

# Synthetic flop parameters (ps), as in tests/cases/synthetic_flop.spice
BOUNDARY, DELAY0, SLOPE, GLITCH_PEAK, GLITCH_SPAN = 171.3, 160.0, 0.8, 0.3, 20.0
RAMP_HALF = 2.5  # half of the stand-in's 5 ps output ramp


@pytest.fixture
def synthetic(monkeypatch, kit_inputs, tmp_path):
    """Search one point on the behavioural flop, with no transistor models to load."""
    monkeypatch.setattr(kit, "MODELS", (CASES / "no_models.lib").resolve())
    header, cell = kit_inputs

    def run(arc, criterion, netlist_text=None, method=None, limits=None):
        netlist = CASES / "synthetic_flop.spice"
        if netlist_text is not None:
            netlist = tmp_path / "flop.spice"
            netlist.write_text(netlist_text)
        job = plan.Job("hd", "tt", CELL, arc, plan.criterion(criterion))
        folder = tmp_path / f"{arc}-{criterion}-{method}-{len(list(tmp_path.iterdir()))}"
        (request,) = constraint.search_points(job, header, dict(cell, name="synthetic_flop"), str(netlist.resolve()), PORTS,
                                              POINT, folder, method=method, limits=limits)
        value = constraint.value_of(job, header, request)
        print(f"{arc} {criterion} {method or 'default'}: {value * 1e3:.3f} ps after {request.runs} transients")
        return value, request

    return run


def steps(request):
    """(skew, verdict, delay, glitch) of every run of the search."""
    return [(run.skew, int(search.judge(request.verdict, run, request.reference if request.reference >= 0 else None)[0]),
             run.delay, run.peak) for run in request.history]


# Pass-fail

def test_passfail_recovery_and_removal_meet_at_the_boundary(synthetic):
    recovery, _ = synthetic("recovery", "passfail")
    removal, _ = synthetic("removal", "passfail")
    assert -BOUNDARY <= recovery * 1e3 <= -BOUNDARY + 0.1
    assert BOUNDARY <= removal * 1e3 <= BOUNDARY + 0.1
    assert abs(recovery + removal) * 1e3 <= 0.2


# Pushout

def test_pushout_recovery_by_secant_and_bisection(synthetic):
    reference = DELAY0 + RAMP_HALF
    expected = -(0.10 * reference / SLOPE)
    secant, by_secant = synthetic("recovery", "pushout", method="secant")
    bisection, by_bisection = synthetic("recovery", "pushout", method="bisection")
    for value in (secant, bisection):
        assert abs(value * 1e3 - expected) <= 0.1
    assert abs(secant - bisection) * 1e3 <= 0.1
    assert by_secant.runs < by_bisection.runs


def test_pushout_delay_just_short_passes_and_just_past_fails(synthetic):
    reference = DELAY0 + RAMP_HALF
    boundary = 0.10 * reference / SLOPE
    limits = {"first_centre_ps": boundary, "first_half_ps": 0.25, "resolution_ps": 1.0}
    _, request = synthetic("recovery", "pushout", limits=limits)
    (short, short_verdict, short_delay, _), (past, past_verdict, past_delay, _) = steps(request)
    print(f"delay {short_delay} ps passes and {past_delay} ps fails against {1.10 * reference} ps")
    assert short_delay < 1.10 * reference < past_delay
    assert (short_verdict, past_verdict) == (1, 0)
    assert request.outcome == pytest.approx((short, past))


def test_pushout_glitch_just_short_passes_and_just_past_fails(synthetic):
    boundary = BOUNDARY + GLITCH_SPAN * (1 - 0.10 / GLITCH_PEAK)
    limits = {"first_centre_ps": boundary, "first_half_ps": 0.25, "resolution_ps": 1.0}
    _, request = synthetic("removal", "pushout", limits=limits)
    (short, short_verdict, _, short_glitch), (past, past_verdict, _, past_glitch) = steps(request)
    print(f"glitch {short_glitch} passes and {past_glitch} fails against 0.10 of the swing")
    assert short_glitch < 0.10 < past_glitch
    assert (short_verdict, past_verdict) == (1, 0)


def test_pushout_removal_lies_where_the_glitch_meets_the_fraction(synthetic):
    value, _ = synthetic("removal", "pushout")
    expected = BOUNDARY + GLITCH_SPAN * (1 - 0.10 / GLITCH_PEAK)
    assert expected <= value * 1e3 <= expected + 0.1


# Limits

def test_bracket_that_never_brackets_fails_with_both_verdicts(synthetic):
    text = (CASES / "synthetic_flop.spice").read_text().replace("boundary=171.3", "boundary=1e6")
    with pytest.raises(search.SearchError, match="no bracket for passfail recovery after 6 doublings: both ends give 1"):
        synthetic("recovery", "passfail", netlist_text=text)


def test_inverted_flop_finds_no_bracket(synthetic):
    # the pass end of the seed fails, so the search looks further on the pass side, where every run fails too
    text = (CASES / "synthetic_flop.spice").read_text().replace("{skew < boundary ? 1 : 0}", "{skew > boundary ? 1 : 0}")
    with pytest.raises(search.SearchError, match="no bracket for passfail recovery after 6 doublings: both ends give 0"):
        synthetic("recovery", "passfail", netlist_text=text)


def test_search_just_past_its_step_count_fails(synthetic):
    _, request = synthetic("recovery", "passfail")
    needed = request.steps
    synthetic("recovery", "passfail", limits={"max_steps": needed})
    with pytest.raises(search.SearchError, match=f"{needed - 1} steps left a bracket"):
        synthetic("recovery", "passfail", limits={"max_steps": needed - 1})


def test_unknown_limit_is_refused(kit_inputs):
    header, cell = kit_inputs
    with pytest.raises(plan.PlanError, match="unknown search limits"):
        constraint.Bench(header, cell, "cell.spice", PORTS, limits={"max_step": 3})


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
    # pass end skews: the boundary is at 171.3 ps, and a prediction within 0.6 ps of it must agree
    centres = [BOUNDARY - 0.3, BOUNDARY + 0.5, BOUNDARY - 2.0, BOUNDARY + 2.0]
    found = constraint.search_points(job, header, dict(cell, name="synthetic_flop"), str((CASES / "synthetic_flop.spice").resolve()),
                                     PORTS, [POINT[0]] * 4, tmp_path / "check", seeds={k: (centre, 0.6) for k, centre in enumerate(centres)},
                                     checks=set(range(4)))
    print([request.outcome for request in found])
    assert [request.outcome for request in found] == [(True,), (True,), (False,), (False,)]
    assert [request.runs for request in found] == [2, 2, 3, 2]
