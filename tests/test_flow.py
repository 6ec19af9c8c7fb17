# Flow report reading

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from crest import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*\w+\s*=")


def case(name):
    return (CASES / name).read_text()


def test_known_report():
    result = flow.parse_report(case("flow_report.log"), case("flow_route.log"))
    assert result["slacks"] == {"slow": (1.25, 7.1), "fast": (3.5, 6.25)}
    assert result["setup"] == pytest.approx(1.25)
    assert result["hold"] == pytest.approx(6.25)
    assert result["routing"] == 3
    assert result["antennas"] == 2
    assert result["violations"] == 5
    assert result["timed"] == 21


def test_fast_corner_first_with_negative_slack():
    result = flow.parse_report(case("flow_report_fast_first.log"), case("flow_route.log"))
    assert result["setup"] == pytest.approx(-0.042)
    assert result["hold"] == pytest.approx(5.4)
    assert result["violations"] == 3


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_either_order(order):
    values = {"slow": (0.8, 6.0), "fast": (2.4, 4.5)}
    setup, hold = flow.worst_slack({corner: values[corner] for corner in order})
    assert setup == pytest.approx(0.8)
    assert hold == pytest.approx(4.5)


def test_last_route_iteration_counts():
    assert flow.parse_route(case("flow_route.log")) == 3


@pytest.mark.parametrize("report, route", [
    ("flow_report_missing_corner.log", "flow_route.log"),
    ("flow_report_infinite.log", "flow_route.log"),
    ("flow_report_garbled.log", "flow_route.log"),
    ("flow_report_untimed.log", "flow_route.log"),
    ("flow_report_truncated.log", "flow_route.log"),
    ("flow_report.log", "flow_route_unfinished.log"),
])
def test_bad_report_fails(report, route):
    with pytest.raises(flow.FlowError):
        flow.parse_report(case(report), case(route))


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_report("", "")


def test_missing_flow_home_fails(tmp_path):
    environment = {**os.environ, "FLOW_HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    print("test: running crest.flow without a flow folder")
    result = subprocess.run([sys.executable, "-m", "crest.flow"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]
