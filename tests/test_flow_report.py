#==============================================================================
# test_flow_report.py  Known-answer tests of the flow figure reader
#==============================================================================

import pathlib
import shutil

import pytest

from flow import report
from flow.report import ReportError, route_violations, worst_slack

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def log_dir(tmp_path, route, final):
    shutil.copy(CASES / route, tmp_path / report.ROUTE_METRICS)
    shutil.copy(CASES / final, tmp_path / report.FINAL_METRICS)
    return tmp_path


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
def test_reads_a_routed_run():
    assert route_violations(CASES / "flow_route_clean.json") == 0
    assert worst_slack(CASES / "flow_final_known.json", "setup") == pytest.approx(9.6397, abs=1e-6)
    assert worst_slack(CASES / "flow_final_known.json", "hold") == pytest.approx(0.1143, abs=1e-6)


def test_counts_the_last_pass_of_the_router():
    assert route_violations(CASES / "flow_route_violations.json") == 3


@pytest.mark.parametrize("case", ["flow_final_slow_worse.json", "flow_final_fast_worse.json"])
def test_takes_the_worse_corner(case):
    assert worst_slack(CASES / case, "setup") == pytest.approx(1.2345, abs=1e-6)
    assert worst_slack(CASES / case, "hold") == pytest.approx(0.0432, abs=1e-6)


def test_keeps_a_negative_slack_negative():
    assert worst_slack(CASES / "flow_final_negative.json", "setup") == pytest.approx(-0.4321, abs=1e-6)
    assert worst_slack(CASES / "flow_final_negative.json", "hold") == pytest.approx(-0.0125, abs=1e-6)


def test_prints_three_figures(tmp_path, capsys):
    folder = log_dir(tmp_path, "flow_route_violations.json", "flow_final_negative.json")
    assert report.main([str(folder)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = -0.4321",
        "hold_slack_ns = -0.0125",
    ]


#------------------------------------------------------------------------------
# Missing and garbled reports
#------------------------------------------------------------------------------
@pytest.mark.parametrize("case, check", [
    ("flow_final_missing.json", "setup"),
    ("flow_final_truncated.json", "setup"),
    ("garbled_stream.txt", "setup"),
    ("flow_final_no_fast_corner.json", "hold"),
    ("flow_final_disagrees.json", "setup"),
    ("flow_final_untimed.json", "setup"),
])
def test_rejects_a_bad_final_report(case, check):
    with pytest.raises(ReportError):
        worst_slack(CASES / case, check)


@pytest.mark.parametrize("case", ["flow_route_missing.json", "flow_route_no_count.json",
                                  "flow_final_truncated.json"])
def test_rejects_a_bad_route_report(case):
    with pytest.raises(ReportError):
        route_violations(CASES / case)


def test_fails_without_the_route_report(tmp_path, capsys):
    folder = log_dir(tmp_path, "flow_route_clean.json", "flow_final_known.json")
    (folder / report.ROUTE_METRICS).unlink()
    assert report.main([str(folder)]) != 0
    assert capsys.readouterr().out == ""
