import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def slack_report(*rows):
    return "\n".join(["corner setup_ns hold_ns", *(" ".join(row) for row in rows)]) + "\n"


def work_folder(tmp_path, slack_text, route_text):
    slack_path = tmp_path / report.SLACK_REPORT
    route_path = tmp_path / report.ROUTE_METRICS
    for path, text in ((slack_path, slack_text), (route_path, route_text)):
        if text is not None:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    return tmp_path


# known excerpts of one flow run
def test_known_slack_report():
    slacks = report.corner_slacks((CASES / "flow_corner_slack.rpt").read_text())
    assert slacks == {"slow": (0.1215, 0.2224), "fast": (0.6032, 0.0649)}
    assert report.worst_slacks(slacks) == (0.1215, 0.0649)


def test_known_route_metrics():
    assert report.route_violations((CASES / "flow_route_metrics.json").read_text()) == 0


def test_route_count_is_the_final_one():
    metrics = json.loads((CASES / "flow_route_metrics.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    assert report.route_violations(json.dumps(metrics)) == 3


def test_known_figures_printed(tmp_path, capsys):
    slack = (CASES / "flow_corner_slack.rpt").read_text()
    route = (CASES / "flow_route_metrics.json").read_text()
    assert report.main(["report.py", str(work_folder(tmp_path, slack, route))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.1215", "hold_slack_ns = 0.0649", "route_violations = 0"]


# worst of the two corners
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_slack_wins_in_either_order(order):
    rows = {"slow": ("slow", "-0.0312", "0.2500"), "fast": ("fast", "0.4100", "-0.0071")}
    slacks = report.corner_slacks(slack_report(*(rows[corner] for corner in order)))
    assert report.worst_slacks(slacks) == (-0.0312, -0.0071)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_smaller_positive_slack_wins_in_either_order(order):
    rows = {"slow": ("slow", "0.0800", "0.3000"), "fast": ("fast", "0.9000", "0.0400")}
    slacks = report.corner_slacks(slack_report(*(rows[corner] for corner in order)))
    assert report.worst_slacks(slacks) == (0.08, 0.04)


# missing or garbled reports
@pytest.mark.parametrize("text", [
    "",
    "slow 0.1 0.2\nfast 0.3 0.4\n",
    slack_report(("slow", "0.1215", "0.2224")),
    slack_report(("slow", "0.1215", "0.2224"), ("fast", "none", "0.0649")),
    slack_report(("slow", "0.1215", "0.2224"), ("fast", "0.6032")),
    slack_report(("slow", "0.1215", "0.2224"), ("fast", "nan", "0.0649")),
    slack_report(("slow", "0.1215", "0.2224"), ("fast", "1e30", "0.0649")),
    slack_report(("slow", "0.1215", "0.2224"), ("slow", "0.6032", "0.0649")),
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(report.ReportError):
        report.corner_slacks(text)


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__drc_errors__iter:0\": 69}",
    "{\"detailedroute__route__drc_errors\": \"0\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": 1.5}",
    "[0]",
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(report.ReportError):
        report.route_violations(text)


@pytest.mark.parametrize("missing", ["slack", "route"])
def test_missing_report_fails_without_figures(tmp_path, capsys, missing):
    slack = None if missing == "slack" else (CASES / "flow_corner_slack.rpt").read_text()
    route = None if missing == "route" else (CASES / "flow_route_metrics.json").read_text()
    work = work_folder(tmp_path, slack, route)
    assert report.main(["report.py", str(work)]) != 0
    assert capsys.readouterr().out == ""
