import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "flow"))
from flow import ReportError, slacks, violations  # noqa: E402


@pytest.fixture
def logs(tmp_path):
    shutil.copy(CASES / "flow_5_2_route.json", tmp_path / "5_2_route.json")
    shutil.copy(CASES / "flow_6_report.json", tmp_path / "6_report.json")
    return tmp_path


def test_known_reports_give_known_figures(logs):
    # drc 3, antenna nets 1 (the last of two), max cap 1, setup endpoints 2
    assert violations(logs) == 7
    assert slacks(CASES / "flow_6_corner_slack.rpt") == (-0.1234, 0.0734)


def test_missing_metrics_fail(logs):
    (logs / "5_2_route.json").unlink()
    with pytest.raises(ReportError, match="missing"):
        violations(logs)


def test_truncated_metrics_fail(logs):
    shutil.copy(CASES / "flow_6_report_truncated.json", logs / "6_report.json")
    with pytest.raises(ReportError, match="can't be read"):
        violations(logs)


def test_metric_left_out_fails(logs):
    text = (logs / "6_report.json").read_text()
    (logs / "6_report.json").write_text(text.replace('"finish__timing__drv__max_fanout"', '"other"'))
    with pytest.raises(ReportError, match="max_fanout"):
        violations(logs)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        slacks(tmp_path / "6_corner_slack.rpt")


def test_missing_corner_fails(tmp_path):
    lines = (CASES / "flow_6_corner_slack.rpt").read_text().splitlines()
    (tmp_path / "slack.rpt").write_text("\n".join(line for line in lines if not line.startswith("fast hold")))
    with pytest.raises(ReportError, match="fast hold"):
        slacks(tmp_path / "slack.rpt")


def test_garbled_slack_fails(tmp_path):
    text = (CASES / "flow_6_corner_slack.rpt").read_text().replace("0.2431", "0.24x1")
    (tmp_path / "slack.rpt").write_text(text)
    with pytest.raises(ReportError, match="not a number"):
        slacks(tmp_path / "slack.rpt")


def test_unconstrained_corner_fails():
    with pytest.raises(ReportError, match="no hold path"):
        slacks(CASES / "flow_6_corner_slack_no_path.rpt")
