"""Strict reading of ngspice output"""

import pytest

from lirem import plan, session
from lirem.measure import constraint

GOOD = """
Note: Compatibility modes selected: hs a
Circuit: * dfrtp_1 hd tt recovery_rising of reset_b against clk, pass-fail
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00\r Reference value :  1.20817e-09
No. of Data Rows : 4014
tq                  =  1.172523e-09
lirem step 0 0 1 -500 1 162.953 1
lirem point 0 0 171.204 171.265 14 16 -1
lirem done 16
ngspice-45 done
"""

POINTS = [(0, 0, 0.01, 0.01)]


def job(arc="recovery"):
    return plan.Job("hd", "tt", "sky130_fd_sc_hd__dfrtp_1", arc, plan.criterion("passfail"))


class Header:
    time_unit = 1e-9


def test_good_output_gives_the_point():
    output = session.parse(GOOD, constraint.MEASURES)
    rows = constraint.rows(job(), Header(), output, POINTS)
    print(f"recovery {rows[0][2]} ns")
    assert rows[0][2] == pytest.approx(-0.171204)
    assert constraint.rows(job("removal"), Header(), output, POINTS)[0][2] == pytest.approx(0.171204)


def test_garbled_line_fails():
    for line in ("Warning: vd: no DC value, transient time 0 value used", "tq = 1.2e-09 garbage", "lirem"):
        with pytest.raises(session.SessionError, match="unexpected ngspice output"):
            session.parse(GOOD + line + "\n", constraint.MEASURES)


def test_measure_of_another_name_fails():
    with pytest.raises(session.SessionError, match="unexpected"):
        session.parse(GOOD + "tx = 1e-9\n", constraint.MEASURES)


def test_failed_measure_fails():
    with pytest.raises(session.SessionError, match="unexpected"):
        session.parse(GOOD + " meas tran tq when v(q)=0.9 rise=1 failed!\n", constraint.MEASURES)


def test_missing_point_fails():
    output = session.parse(GOOD, constraint.MEASURES)
    with pytest.raises(plan.PlanError, match="point 0 1 is missing"):
        constraint.rows(job(), Header(), output, POINTS + [(0, 1, 0.01, 0.5)])


def test_garbled_point_fails():
    text = GOOD.replace("lirem point 0 0 171.204 171.265 14 16 -1", "lirem point 0 0 171.204 171.265 14")
    with pytest.raises(plan.PlanError, match="garbled point"):
        constraint.rows(job(), Header(), session.parse(text, constraint.MEASURES), POINTS)
    text = GOOD.replace("171.204 171.265", "171.2o4 171.265")
    with pytest.raises(ValueError):
        constraint.rows(job(), Header(), session.parse(text, constraint.MEASURES), POINTS)


def test_deck_failure_line_fails():
    with pytest.raises(session.SessionError, match="no bracket"):
        session.parse(GOOD + "lirem fail 0 0 no bracket after 6 doublings: both ends give 1\n", constraint.MEASURES)


def test_output_without_its_end_fails():
    with pytest.raises(session.SessionError, match="did not reach its end"):
        session.parse(GOOD.replace("lirem done 16\n", ""), constraint.MEASURES)


# Transients that ngspice stopped

ABORT = 'doAnalyses: TRAN:  Timestep too small; time = 2.27705e-09, timestep = 1.25e-24: trouble with node "vd#branch"\n\n\ntran simulation(s) aborted\n'


def test_stopped_transient_matched_by_a_retry_passes():
    output = session.parse(GOOD + "lirem retry 0 0 333.3 2.27705E-09\n", constraint.MEASURES)
    session.check_stderr(ABORT, output)


def test_stopped_transient_at_its_end_passes():
    output = session.parse(GOOD + "lirem end 0 0 2.27705E-09\n", constraint.MEASURES)
    session.check_stderr(ABORT, output)


def test_stopped_transient_without_a_retry_fails():
    output = session.parse(GOOD, constraint.MEASURES)
    with pytest.raises(session.SessionError, match="neither reran it"):
        session.check_stderr(ABORT, output)
    output = session.parse(GOOD + "lirem retry 0 0 333.3 3.1E-09\nlirem end 0 0 3.2E-09\n", constraint.MEASURES)
    with pytest.raises(session.SessionError, match="neither reran it"):
        session.check_stderr(ABORT, output)


def test_retry_without_a_stopped_transient_fails():
    output = session.parse(GOOD + "lirem retry 0 0 333.3 2.27705E-09\n", constraint.MEASURES)
    with pytest.raises(session.SessionError, match="did not report"):
        session.check_stderr("", output)


def test_any_other_error_fails():
    output = session.parse(GOOD, constraint.MEASURES)
    for text in ("Error: no such vector tq\n", "Warning from checkvalid: vector const.x is not available\n"):
        with pytest.raises(session.SessionError, match="stderr"):
            session.check_stderr(text, output)


def test_ngspice_error_in_a_real_run_fails(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nx1 a nosuchcell\n.control\ntran 1p 10p\necho \"lirem done\"\n.endc\n.end\n"
    with pytest.raises(session.SessionError):
        session.run(deck, tmp_path / "run")
