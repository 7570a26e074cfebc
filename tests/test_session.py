"""Strict reading of ngspice output"""

import pytest

from lirem import session
from lirem.measure import constraint, search

GOOD = """
Note: Compatibility modes selected: hs a
Circuit: * dfrtp_1 hd tt recovery_rising of reset_b against clk, pass-fail
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00\r Reference value :  1.20817e-09
No. of Data Rows : 4014
tq                  =  1.172523e-09
lirem levels 1 1
lirem crossing 0.530231
lirem done 16
ngspice-45 done
"""

MEASURES = "tq"


def test_good_output_gives_its_figures():
    output = session.parse(GOOD, MEASURES)
    assert output.measures == [("tq", 1.172523e-09)]
    assert constraint.figures(output, "levels", 2) == [1.0, 1.0]


def test_garbled_line_fails():
    for line in ("Warning: vd: no DC value, transient time 0 value used", "tq = 1.2e-09 garbage", "lirem"):
        with pytest.raises(session.SessionError, match="unexpected ngspice output"):
            session.parse(GOOD + line + "\n", MEASURES)


def test_measure_of_another_name_fails():
    with pytest.raises(session.SessionError, match="unexpected"):
        session.parse(GOOD + "tx = 1e-9\n", MEASURES)


def test_failed_measure_fails():
    with pytest.raises(session.SessionError, match="unexpected"):
        session.parse(GOOD + " meas tran tq when v(q)=0.9 rise=1 failed!\n", MEASURES)


def test_missing_or_garbled_figures_fail():
    output = session.parse(GOOD, MEASURES)
    with pytest.raises(search.SearchError, match="expected one 'end' line"):
        constraint.figures(output, "end", 1)
    with pytest.raises(search.SearchError, match="expected one 'levels' line of 3"):
        constraint.figures(output, "levels", 3)
    with pytest.raises(search.SearchError, match="garbled 'levels' line"):
        constraint.figures(session.parse(GOOD.replace("lirem levels 1 1", "lirem levels 1 l"), MEASURES), "levels", 2)
    twice = session.parse(GOOD + "lirem levels 1 1\n", MEASURES)
    with pytest.raises(search.SearchError, match="expected one 'levels' line"):
        constraint.figures(twice, "levels", 2)


def test_deck_failure_line_fails():
    with pytest.raises(session.SessionError, match="no bracket"):
        session.parse(GOOD + "lirem fail 0 0 no bracket after 6 doublings: both ends give 1\n", MEASURES)


def test_output_without_its_end_fails():
    with pytest.raises(session.SessionError, match="did not reach its end"):
        session.parse(GOOD.replace("lirem done 16\n", ""), MEASURES)


# Transients that ngspice stopped

ABORT = 'doAnalyses: TRAN:  Timestep too small; time = 2.27705e-09, timestep = 1.25e-24: trouble with node "vd#branch"\n\n\ntran simulation(s) aborted\n'


def test_stopped_transient_matched_by_a_retry_passes():
    output = session.parse(GOOD + "lirem retry 0 0 333.3 2.27705E-09\n", MEASURES)
    session.check_stderr(ABORT, output)


def test_stopped_transient_at_its_end_passes():
    output = session.parse(GOOD + "lirem end 0 0 2.27705E-09\n", MEASURES)
    session.check_stderr(ABORT, output)


def test_stopped_transient_without_a_retry_fails():
    output = session.parse(GOOD, MEASURES)
    with pytest.raises(session.SessionError, match="neither reran it"):
        session.check_stderr(ABORT, output)
    output = session.parse(GOOD + "lirem retry 0 0 333.3 3.1E-09\nlirem end 0 0 3.2E-09\n", MEASURES)
    with pytest.raises(session.SessionError, match="neither reran it"):
        session.check_stderr(ABORT, output)


def test_retry_without_a_stopped_transient_fails():
    output = session.parse(GOOD + "lirem retry 0 0 333.3 2.27705E-09\n", MEASURES)
    with pytest.raises(session.SessionError, match="did not report"):
        session.check_stderr("", output)


def test_any_other_error_fails():
    output = session.parse(GOOD, MEASURES)
    for text in ("Error: no such vector tq\n", "Warning from checkvalid: vector const.x is not available\n"):
        with pytest.raises(session.SessionError, match="stderr"):
            session.check_stderr(text, output)


def test_ngspice_error_in_a_real_run_fails(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nx1 a nosuchcell\n.control\ntran 1p 10p\necho \"lirem done\"\n.endc\n.end\n"
    with pytest.raises(session.SessionError):
        session.run(deck, tmp_path / "run")


# Pipe-mode sessions

def test_pipe_session_returns_each_command_output(tmp_path):
    deck = "* pipe session\nv1 a 0 1\nr1 a 0 1k\n.end\n"
    simulator = session.Simulator(deck, tmp_path / "pipe")
    output = simulator.command(["op", "let lirem_a = v(a)", "echo lirem levels $&lirem_a 0"])
    assert constraint.figures(output, "levels", 2) == [1.0, 0.0]
    simulator.close()


@pytest.mark.parametrize("term", [None, "dumb"])
def test_a_command_longer_than_a_terminal_line_reads_back_whole_without_a_terminal(term, tmp_path, monkeypatch):
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    monkeypatch.delenv("COLUMNS", raising=False)
    simulator = session.Simulator("* pipe session\nv1 a 0 1\nr1 a 0 1k\n.end\n", tmp_path / "pipe")
    long = " + ".join(["v(a)"] * 40)            # some 280 columns
    output = simulator.command(["op", f"let lirem_a = ({long}) / 40", "echo lirem levels $&lirem_a 0"])
    assert constraint.figures(output, "levels", 2) == [1.0, 0.0]
    simulator.close()


def test_pipe_session_error_fails(tmp_path):
    simulator = session.Simulator("* pipe session\nv1 a 0 1\nr1 a 0 1k\n.end\n", tmp_path / "pipe")
    with pytest.raises(session.SessionError, match="stderr"):
        simulator.command(["let lirem_a = v(nosuchnode)"])
    simulator.kill()


def test_pipe_session_unexpected_output_fails(tmp_path):
    simulator = session.Simulator("* pipe session\nv1 a 0 1\nr1 a 0 1k\n.end\n", tmp_path / "pipe")
    with pytest.raises(session.SessionError, match="unexpected ngspice output"):
        simulator.command(["echo something else"])
    simulator.kill()
