import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLOW = CASES / "flow_timing_slow.log"
FAST = CASES / "flow_timing_fast.log"
ROUTE = CASES / "flow_route.json"


def test_known_figures():
    result, corners = flow_figures.figures(ROUTE, {"slow": SLOW, "fast": FAST})
    assert result == {
        "route_violations": 2,
        "setup_slack_ns": -0.7628,
        "hold_slack_ns": 0.0568,
        "code_arrival_min_ns": 0.5373,
        "code_arrival_max_ns": 1.6628,
    }
    assert corners["slow"]["hold_slack_ns"] == 0.2124


def test_worst_in_both_orders():
    early = {"setup_slack_ns": 0.4, "hold_slack_ns": -0.1, "code_arrival_min_ns": 0.2, "code_arrival_max_ns": 0.5}
    late = {"setup_slack_ns": -0.3, "hold_slack_ns": 0.2, "code_arrival_min_ns": 0.6, "code_arrival_max_ns": 1.1}
    wanted = {"setup_slack_ns": -0.3, "hold_slack_ns": -0.1, "code_arrival_min_ns": 0.2, "code_arrival_max_ns": 1.1}
    assert flow_figures.worst({"fast": early, "slow": late}) == wanted
    assert flow_figures.worst({"slow": late, "fast": early}) == wanted


def test_wrong_corner_fails():
    with pytest.raises(FlowError, match="names corner fast"):
        flow_figures.corner_figures(FAST.read_text(), "slow")


def test_garbled_value_fails():
    with pytest.raises(FlowError, match="hold_slack_ns"):
        flow_figures.corner_figures((CASES / "flow_timing_garbled.log").read_text(), "fast")


def test_cut_log_fails():
    with pytest.raises(FlowError, match="code_arrival_min_ns, code_arrival_max_ns"):
        flow_figures.corner_figures((CASES / "flow_timing_cut.log").read_text(), "slow")


def test_repeated_figure_fails():
    with pytest.raises(FlowError, match="twice"):
        flow_figures.corner_figures(FAST.read_text() + "setup_slack_ns = 0.2\n", "fast")


def test_route_count_missing_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow_figures.route_violations((CASES / "flow_route_no_count.json").read_text())


def test_route_metrics_garbled_fails():
    with pytest.raises(FlowError, match="not JSON"):
        flow_figures.route_violations('{"detailedroute__route__drc_errors": 0')


def test_missing_corner_or_file_fails(tmp_path):
    with pytest.raises(FlowError, match="expected slow, fast"):
        flow_figures.figures(ROUTE, {"slow": SLOW})
    with pytest.raises(FlowError, match="missing"):
        flow_figures.figures(ROUTE, {"slow": SLOW, "fast": tmp_path / "timing_fast.log"})


def test_command_exits_non_zero_on_error(capsys):
    assert flow_figures.main([str(ROUTE), f"slow={SLOW}", f"fast={CASES / 'flow_timing_garbled.log'}"]) == 1
    assert "error:" in capsys.readouterr().err
    assert flow_figures.main([str(ROUTE), f"slow={SLOW}", f"fast={FAST}"]) == 0
    printed = capsys.readouterr().out
    assert "route_violations = 2\n" in printed
    assert "code_arrival_max_ns = 1.6628\n" in printed
