import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402

ROUTE = (CASES / "flow_route.json").read_text()
STA = (CASES / "flow_sta_slow.log").read_text()


def test_route_violations_from_the_metrics():
    assert flow.read_route_violations(CASES / "flow_route.json") == 0
    assert flow.route_violations(ROUTE.replace('drc_errors": 0', 'drc_errors": 7')) == 7


def test_slack_in_ns():
    assert flow.worst_slack_ns(STA) == pytest.approx(38.613883646, abs=1e-6)
    assert flow.worst_slack_ns("worst_slack -2.5e-10\n") == pytest.approx(-0.25)


@pytest.mark.parametrize("text", [
    "",
    ROUTE[: len(ROUTE) // 2],
    ROUTE.replace('"detailedroute__route__drc_errors":', '"detailedroute__route__drc":'),
    ROUTE.replace('drc_errors": 0', 'drc_errors": "0"'),
    ROUTE.replace('drc_errors": 0', 'drc_errors": -1'),
    "[0]",
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FigureError):
        flow.route_violations(text)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(flow.FigureError, match="missing"):
        flow.read_route_violations(tmp_path / "5_2_route.json")


@pytest.mark.parametrize("text, why", [
    ("", "found 0"),
    (STA.replace("worst_slack 3.86", "worst_slak 3.86"), "found 0"),
    (STA + "worst_slack 1e-9\n", "found 2"),
    (STA.replace("3.8613883646121394e-8", "INF"), "no constrained path"),
    (STA.replace("3.8613883646121394e-8", "1e+30"), "no constrained path"),
    (STA.replace("3.8613883646121394e-8", "nan"), "no constrained path"),
    (STA.replace("3.8613883646121394e-8", "3.86e-8ns"), "unreadable"),
])
def test_garbled_slack_fails(text, why):
    with pytest.raises(flow.FigureError, match=why):
        flow.worst_slack_ns(text)
