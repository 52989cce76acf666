import json

import pytest

from abelift import flow
from abelift.flow import FlowError, corner_figures, route_violations

VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def corner_log(corner, setup="118.7917", hold="0.6710", antenna="0"):
    return (f"[INFO] report_checks output\nsetup_slack_{corner}_ns = {setup}\n"
            f"hold_slack_{corner}_ns = {hold}\n[INFO ANT-0002] Found {antenna} net violations.\n"
            f"antenna_violations = {antenna}\n")


# ROUTE
def test_route_count_comes_from_the_metrics_and_matches_the_report():
    metrics = json.dumps({"detailedroute__route__drc_errors__iter:0": 50, "detailedroute__route__drc_errors": 2})
    assert route_violations(metrics, VIOLATION * 2) == 2
    assert route_violations(json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0


def test_route_report_that_disagrees_fails():
    with pytest.raises(FlowError):
        route_violations(json.dumps({"detailedroute__route__drc_errors": 0}), VIOLATION)
    with pytest.raises(FlowError):
        route_violations(json.dumps({"detailedroute__route__drc_errors": 2}), VIOLATION)


@pytest.mark.parametrize("metrics", ["", "{", json.dumps({"other": 1}), json.dumps({"detailedroute__route__drc_errors": "x"}),
                                     json.dumps({"detailedroute__route__drc_errors": -1}), json.dumps([1])])
def test_missing_or_garbled_route_metrics_fail(metrics):
    with pytest.raises(FlowError):
        route_violations(metrics, "")


# CORNER LOGS
def test_corner_figures_are_read_with_their_sign():
    found = corner_figures(corner_log("fast", setup="119.618", hold="-0.0213", antenna="3"), "fast")
    assert found == {"setup_slack_fast_ns": 119.618, "hold_slack_fast_ns": -0.0213, "antenna_violations": 3}


def test_another_corner_is_not_taken():
    with pytest.raises(FlowError):
        corner_figures(corner_log("slow"), "fast")


@pytest.mark.parametrize("text", [
    "",
    corner_log("slow").replace("hold_slack_slow_ns = 0.6710\n", ""),
    corner_log("slow").replace("antenna_violations = 0\n", ""),
    corner_log("slow", hold="nan"),
    corner_log("slow", setup="1.2.3"),
    corner_log("slow", antenna="0.5"),
    corner_log("slow") + "setup_slack_slow_ns = 1.0\n",
])
def test_missing_garbled_or_repeated_figures_fail(text):
    with pytest.raises(FlowError):
        corner_figures(text, "slow")


# WORK FOLDER
def work_folder(tmp_path, slow_antenna, fast_antenna):
    base = ("logs", "reports")
    for kind in base:
        (tmp_path / kind / "sky130hd" / "sequencer_block" / "base").mkdir(parents=True)
    (tmp_path / "logs/sky130hd/sequencer_block/base/5_2_route.json").write_text(
        json.dumps({"detailedroute__route__drc_errors": 0}))
    (tmp_path / "reports/sky130hd/sequencer_block/base/5_route_drc.rpt").write_text("")
    (tmp_path / "report_slow.log").write_text(corner_log("slow", antenna=slow_antenna))
    (tmp_path / "report_fast.log").write_text(corner_log("fast", setup="119.5", hold="0.2", antenna=fast_antenna))
    return tmp_path


@pytest.mark.parametrize("slow, fast", [("0", "2"), ("2", "0")])
def test_antenna_count_is_the_larger_in_either_order(tmp_path, slow, fast):
    found = flow.figures(work_folder(tmp_path, slow, fast))
    assert found["antenna_violations"] == 2
    assert found["setup_slack_slow_ns"] == pytest.approx(118.7917)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.2)
    assert found["route_violations"] == 0


def test_missing_report_fails_the_command(tmp_path, capsys):
    work = work_folder(tmp_path, "0", "0")
    (work / "reports/sky130hd/sequencer_block/base/5_route_drc.rpt").unlink()
    assert flow.main([str(work)]) == 1
    assert "slack" not in capsys.readouterr().out
    work = work_folder(tmp_path / "second", "0", "0")
    (work / "report_fast.log").unlink()
    assert flow.main([str(work)]) == 1


def test_command_prints_every_figure(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path, "0", "0"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in lines and "hold_slack_slow_ns = 0.671" in lines
    assert len(lines) == 6
