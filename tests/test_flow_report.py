import json
from pathlib import Path

import pytest

from tools.flow_report import corner_slacks, main, route_violations, worst_slacks

CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path, text, name="slack.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ROUTE VIOLATIONS

def test_final_route_count():
    assert route_violations(CASES / "trim_route_metrics.json") == 2


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors__iter:0": 0},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": 1.5},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": None},
    {"detailedroute__route__drc_errors": False},
    [0],
])
def test_route_count_unreadable(tmp_path, metrics):
    with pytest.raises(ValueError):
        route_violations(write(tmp_path, json.dumps(metrics), "route.json"))


def test_route_metrics_garbled(tmp_path):
    with pytest.raises(ValueError, match="JSON"):
        route_violations(write(tmp_path, '{"detailedroute__route__drc_errors": 0', "route.json"))


def test_route_metrics_missing(tmp_path):
    with pytest.raises(ValueError):
        route_violations(tmp_path / "absent.json")


# SLACK

def test_corner_slacks():
    corners = corner_slacks(CASES / "trim_slack.txt")
    assert corners["slow"] == pytest.approx({"setup": 17.0257, "hold": 0.43649}, abs=1e-4)
    assert corners["fast"] == pytest.approx({"setup": 18.8921, "hold": 0.14924}, abs=1e-4)


@pytest.mark.parametrize("text, setup, hold", [
    ("corner slow setup 2.5 hold 0.30\ncorner fast setup 4.0 hold 0.12\n", 2.5, 0.12),
    ("corner slow setup 4.0 hold 0.12\ncorner fast setup 2.5 hold 0.30\n", 2.5, 0.12),
    ("corner fast setup 2.5 hold 0.30\ncorner slow setup 4.0 hold 0.12\n", 2.5, 0.12),
    ("corner slow setup 1.0 hold -0.20\ncorner fast setup -3.0 hold 0.10\n", -3.0, -0.20),
])
def test_worst_over_corners(tmp_path, text, setup, hold):
    worst = worst_slacks(corner_slacks(write(tmp_path, text)))
    assert worst == pytest.approx({"setup": setup, "hold": hold})


@pytest.mark.parametrize("text", [
    "",
    "corner slow setup 2.5 hold 0.30\n",
    "corner slow setup 2.5 hold 0.30\ncorner slow setup 2.5 hold 0.30\n",
    "corner slow setup 2.5 hold 0.30\ncorner typical setup 2.5 hold 0.30\n",
    "corner slow setup 2.5 hold 0.30\ncorner fast setup 4.0 hold O.12\n",
    "corner slow setup 2.5 hold 0.30\ncorner fast setup 4.0 hold nan\n",
    "corner slow setup 2.5 hold 0.30\ncorner fast setup 1e+30 hold 0.12\n",
    "corner slow setup 2.5 hold 0.30\ncorner fast setup 4.0\n",
    "corner slow setup 2.5 hold 0.30\ncorner fast setup 4.0 hold 0.12\nError: no paths\n",
])
def test_slack_unreadable(tmp_path, text):
    with pytest.raises(ValueError):
        corner_slacks(write(tmp_path, text))


def test_slack_missing(tmp_path):
    with pytest.raises(ValueError):
        corner_slacks(tmp_path / "absent.txt")


# FIGURES

def test_figures_printed(capsys):
    main(["--route-metrics", str(CASES / "trim_route_metrics.json"), "--slack", str(CASES / "trim_slack.txt")])
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 2" in lines
    assert "setup_slack_ns = 17.0257" in lines
    assert "hold_slack_ns = 0.1492" in lines


def test_unreadable_input_exits_non_zero(tmp_path, capsys):
    slack = write(tmp_path, "corner slow setup 2.5 hold 0.30\n")
    with pytest.raises(SystemExit) as stop:
        main(["--route-metrics", str(CASES / "trim_route_metrics.json"), "--slack", str(slack)])
    assert stop.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out
