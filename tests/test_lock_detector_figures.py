import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "lock_detector_figures.py"
CASES = Path(__file__).resolve().parent / "cases" / "lock_detector_flow"

specification = importlib.util.spec_from_file_location("lock_detector_figures", SCRIPT)
figures = importlib.util.module_from_spec(specification)
specification.loader.exec_module(figures)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def case(name):
    return str(CASES / name)


# KNOWN ANSWER

def test_known_answer():
    result = run("--drc-report", case("drc_clean.rpt"), "--route-log", case("route_clean.log"),
                 "--corner", "slow", "--corner", "fast",
                 "--timing-log", case("timing_slow.log"), "--timing-log", case("timing_fast.log"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["route_violations = 0", "setup_slack_ns = 0.0646",
                                          "hold_slack_ns = 0.1188"]


def test_violations_counted():
    assert figures.route_violations(case("drc_two.rpt"), case("route_two.log")) == 2


# WORST OF TWO CORNERS

@pytest.mark.parametrize("order", [1, -1])
def test_setup_from_slow_hold_from_fast(order):
    logs = [case("timing_slow.log"), case("timing_fast.log")][::order]
    assert figures.worst_slacks(logs, ["slow", "fast"]) == (0.0646, 0.1188)


@pytest.mark.parametrize("order", [1, -1])
def test_setup_from_fast_hold_from_slow(order):
    logs = [case("timing_slow_hold_worse.log"), case("timing_fast_setup_worse.log")][::order]
    assert figures.worst_slacks(logs, ["slow", "fast"]) == (-0.015, -0.042)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("report, log", [
    ("drc_two.rpt", "route_clean.log"),         # report and log disagree
    ("drc_clean.rpt", "route_two.log"),
    ("drc_garbled.rpt", "route_two.log"),
    ("drc_clean.rpt", "route_unfinished.log"),
    ("drc_clean.rpt", "timing_slow.log"),       # no router output at all
    ("missing.rpt", "route_clean.log"),
    ("drc_clean.rpt", "missing.log"),
])
def test_bad_routing_fails(report, log):
    with pytest.raises(figures.FigureError):
        figures.route_violations(case(report), case(log))


@pytest.mark.parametrize("logs", [
    ["timing_slow.log", "timing_garbled.log"],
    ["timing_slow.log", "timing_not_a_number.log"],
    ["timing_slow.log", "timing_error.log"],
    ["timing_twice.log", "timing_fast.log"],
    ["timing_slow.log"],                         # fast corner not timed
    ["timing_slow.log", "timing_slow.log"],
    ["timing_slow.log", "missing.log"],
])
def test_bad_timing_fails(logs):
    with pytest.raises(figures.FigureError):
        figures.worst_slacks([case(name) for name in logs], ["slow", "fast"])


def test_failure_prints_no_figure():
    result = run("--drc-report", case("drc_clean.rpt"), "--route-log", case("route_clean.log"),
                 "--corner", "slow", "--corner", "fast",
                 "--timing-log", case("timing_slow.log"), "--timing-log", case("timing_garbled.log"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "timing_garbled.log" in result.stderr
