# ---------------------------------------------------------------------------
# test_flow_figures.py  Known-answer tests of the flow figures
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import figures                                # noqa: E402
from figures import FlowError                 # noqa: E402

DRC_ENTRY = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""

SPEF = """*SPEF "ieee 1481-1999"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*D_NET *12 0.00125
*CONN
*END

*D_NET *13 0.0400
*CONN
*END
"""


def timing_text(setup, hold, slew=0, capacitance=0, antenna=0, problems=0):
    return (f"setup_slack_ns = {setup}\n"
            f"hold_slack_ns = {hold}\n"
            f"slew_violations = {slew}\n"
            f"capacitance_violations = {capacitance}\n"
            f"antenna_violations = {antenna}\n"
            f"setup_problems = {problems}\n")


def make_run(work, drc=0, route_antenna=0, placement=0, slow=None, fast=None, spef=None):
    logs = work / "logs" / figures.STAGES
    reports = work / "reports" / figures.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * drc)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": route_antenna}))
    (logs / "5_3_fillcell.json").write_text(json.dumps({"design__violations": placement}))
    (work / "timing_slow.txt").write_text(timing_text(2989.79, 0.52) if slow is None else slow)
    (work / "timing_fast.txt").write_text(timing_text(2998.02, 0.31) if fast is None else fast)
    results = work / "results" / figures.STAGES
    results.mkdir(parents=True)
    (results / "6_final.spef").write_text(SPEF if spef is None else spef)
    return work


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_clean_run_gives_worst_slack_of_each_kind(tmp_path):
    result = figures.figures(make_run(tmp_path))
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(2989.79)
    assert result["hold_slack_ns"] == pytest.approx(0.31)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_slack_is_taken_in_either_order(tmp_path, slow_first):
    worse, better = timing_text(-0.25, 0.8), timing_text(10.0, -0.04)
    slow, fast = (worse, better) if slow_first else (better, worse)
    result = figures.figures(make_run(tmp_path, slow=slow, fast=fast))
    assert result["setup_slack_ns"] == pytest.approx(-0.25)
    assert result["hold_slack_ns"] == pytest.approx(-0.04)


def test_violations_add_up(tmp_path):
    run = make_run(tmp_path, drc=3, route_antenna=1, placement=2,
                   slow=timing_text(1, 1, slew=4, antenna=2),
                   fast=timing_text(1, 1, capacitance=5, problems=1))
    result = figures.figures(run)
    assert result["route_drc"] == 3
    assert result["antenna_nets"] == 2
    assert result["setup_problems"] == 1
    assert result["violations"] == 3 + 2 + 2 + 4 + 5 + 1


def test_constraint_problem_alone_is_a_violation(tmp_path):
    run = make_run(tmp_path, slow=timing_text(2989.79, 0.52, problems=1))
    assert figures.figures(run)["violations"] == 1


def test_drc_report_counts_when_metric_is_lower(tmp_path):
    run = make_run(tmp_path, drc=2)
    (run / "logs" / figures.STAGES / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": 0,
        "detailedroute__antenna__violating__nets": 0}))
    assert figures.figures(run)["violations"] == 2


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------
def test_missing_drc_report_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "reports" / figures.STAGES / "5_route_drc.rpt").unlink()
    with pytest.raises(FlowError):
        figures.figures(run)


def test_missing_corner_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "timing_fast.txt").unlink()
    with pytest.raises(FlowError):
        figures.figures(run)


def test_missing_metric_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "logs" / figures.STAGES / "5_3_fillcell.json").write_text("{}")
    with pytest.raises(FlowError):
        figures.figures(run)


@pytest.mark.parametrize("text", [
    timing_text(1, 1).replace("hold_slack_ns = 1\n", ""),
    timing_text(1, 1).replace("setup_problems = 0\n", ""),
    timing_text(1, 1) + "Warning: no clock\n",
    timing_text("abc", 1),
    timing_text("nan", 1),
    timing_text(1e30, 1),
    timing_text(1, 1) + "hold_slack_ns = 2\n",
    "",
])
def test_garbled_timing_fails(tmp_path, text):
    run = make_run(tmp_path, slow=text)
    with pytest.raises(FlowError):
        figures.figures(run)


def test_metric_that_is_not_a_number_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "logs" / figures.STAGES / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": "N/A",
        "detailedroute__antenna__violating__nets": 0}))
    with pytest.raises(FlowError):
        figures.figures(run)


def test_wire_capacitance_sums_the_nets(tmp_path):
    result = figures.figures(make_run(tmp_path))
    assert result["wire_nets"] == 2
    assert result["wire_pF"] == pytest.approx(0.04125)


def test_wire_capacitance_follows_the_unit(tmp_path):
    result = figures.figures(make_run(tmp_path, spef=SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")))
    assert result["wire_pF"] == pytest.approx(0.04125e-3)


@pytest.mark.parametrize("spef", ["", SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 QF"),
                                  SPEF.replace("*D_NET", "*R_NET"),
                                  SPEF.replace("0.0400", "many")])
def test_spef_without_unit_nets_or_numbers_fails(tmp_path, spef):
    with pytest.raises(FlowError):
        figures.figures(make_run(tmp_path, spef=spef))


def test_missing_spef_fails(tmp_path):
    work = make_run(tmp_path)
    (work / "results" / figures.STAGES / "6_final.spef").unlink()
    with pytest.raises(FlowError, match="6_final.spef"):
        figures.figures(work)
