import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402
from measure import BenchError  # noqa: E402


def test_worst_slack_takes_the_lower_in_either_order():
    assert flow.worst_slack({"finish__timing__setup__ws": 4998.8, "finish__timing__hold__ws": 0.093}) == 0.093
    assert flow.worst_slack({"finish__timing__setup__ws": -0.25, "finish__timing__hold__ws": 0.4}) == -0.25


def test_worst_slack_refuses_a_missing_or_garbled_figure():
    with pytest.raises(BenchError):
        flow.worst_slack({"finish__timing__setup__ws": 1.0})
    with pytest.raises(BenchError):
        flow.worst_slack({"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": "N/A"})
    with pytest.raises(BenchError):
        flow.worst_slack({"finish__timing__setup__ws": float("nan"), "finish__timing__hold__ws": 1.0})


def test_route_violations_adds_drc_and_antenna():
    found = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert flow.route_violations(found) == 5


def test_route_violations_refuses_a_missing_or_fractional_count():
    with pytest.raises(BenchError):
        flow.route_violations({"detailedroute__route__drc_errors": 0})
    with pytest.raises(BenchError):
        flow.route_violations({"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0})


def test_timed_corners_reads_the_report():
    report = "worst slack max 4998.81\nCorner: fast\nx\nCorner: slow\nCorner: slow\n"
    assert flow.timed_corners(report) == {"slow", "fast"}
    assert flow.timed_corners("worst slack max 1.0\n") == set()


def test_read_json_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(BenchError):
        flow.read_json(tmp_path / "6_report.json")
    garbled = tmp_path / "5_2_route.json"
    garbled.write_text("{not json")
    with pytest.raises(BenchError):
        flow.read_json(garbled)
