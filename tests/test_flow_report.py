import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "report.py"
spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def path(corner, delay, slack, group="OUT"):
    state = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: count[2]$_DFFE_PN0P_
            (rising edge-triggered flip-flop clocked by OUT)
Endpoint: count[10]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by OUT)
Path Group: {group}
Path Type: {delay}
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock OUT (rise edge)
   0.3442    0.6801 ^ count[2]$_DFFE_PN0P_/Q (sg13g2_dfrbpq_1)
   0.0001    1.9286 v count[10]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)
             1.9286   data arrival time
-------------------------------------------------------------
             2.6350   data required time
            -1.9286   data arrival time
-------------------------------------------------------------
{slack:17.4f}   slack ({state})

"""


def text(values):
    parts = []
    for corner in ("slow", "fast"):
        for check, delay in (("setup", "max"), ("hold", "min")):
            parts.append(f"=== {corner} {check}\n")
            for group, slack in zip(("asynchronous", "CLK", "OUT"), values[(corner, check)]):
                parts.append(path(corner, delay, slack, group))
    return "".join(parts)


KNOWN = {
    ("slow", "setup"): [14.8522, 15.199, 0.7064],
    ("slow", "hold"): [0.588, 0.2743, 0.2929],
    ("fast", "setup"): [15.5414, 15.6702, 1.612],
    ("fast", "hold"): [0.2404, 0.1161, 0.1233],
}


def write_run(tmp_path, slack_text, route_text):
    logs = tmp_path / "logs" / report.STAGE
    reports = tmp_path / "reports" / report.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route_text is not None:
        (logs / "5_2_route.json").write_text(route_text)
    if slack_text is not None:
        (reports / "6_final_slack.rpt").write_text(slack_text)
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


ROUTE = json.dumps({"detailedroute__route__drc_errors__iter:0": 111, "detailedroute__route__drc_errors": 3})


# KNOWN ANSWERS
def test_known_figures(tmp_path):
    found = report.figures(write_run(tmp_path, text(KNOWN), ROUTE))
    assert found["route_violations"] == 3
    assert found["setup_slack_ns"] == pytest.approx(0.7064, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.1161, abs=1e-6)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.612, abs=1e-6)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.2743, abs=1e-6)


def test_negative_slack_keeps_its_sign(tmp_path):
    values = dict(KNOWN)
    values[("fast", "hold")] = [0.2404, -0.0420, 0.1233]
    found = report.figures(write_run(tmp_path, text(values), ROUTE))
    assert found["hold_slack_ns"] == pytest.approx(-0.042, abs=1e-6)


def test_printed_figures(tmp_path):
    done = run(write_run(tmp_path, text(KNOWN), ROUTE))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "route_violations = 3" in lines
    assert "setup_slack_ns = 0.7064" in lines
    assert "hold_slack_ns = 0.1161" in lines


# WORST OF TWO CORNERS
@pytest.mark.parametrize("slow, fast", [(0.30, 0.12), (0.12, 0.30)])
def test_worst_corner_either_order(tmp_path, slow, fast):
    values = dict(KNOWN)
    values[("slow", "setup")] = [5.0, 5.0, slow]
    values[("fast", "setup")] = [5.0, 5.0, fast]
    values[("slow", "hold")] = [1.0, slow, 1.0]
    values[("fast", "hold")] = [1.0, fast, 1.0]
    found = report.figures(write_run(tmp_path, text(values), ROUTE))
    assert found["setup_slack_ns"] == pytest.approx(0.12, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.12, abs=1e-6)


# MISSING OR GARBLED REPORTS
def test_missing_slack_report_fails(tmp_path):
    done = run(write_run(tmp_path, None, ROUTE))
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_route_log_fails(tmp_path):
    done = run(write_run(tmp_path, text(KNOWN), None))
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("route", ["", "{not json", json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
                                   json.dumps({"detailedroute__route__drc_errors": "none"})])
def test_garbled_route_log_fails(tmp_path, route):
    done = run(write_run(tmp_path, text(KNOWN), route))
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_corner_fails():
    whole = text(KNOWN)
    with pytest.raises(report.ReportError):
        report.corner_slacks(whole[:whole.index("=== fast setup")])


def test_unreadable_slack_fails():
    with pytest.raises(report.ReportError):
        report.corner_slacks(text(KNOWN).replace("0.7064   slack", "0.7x64   slack"))


def test_section_without_paths_fails():
    whole = text(KNOWN)
    start = whole.index("=== fast hold")
    with pytest.raises(report.ReportError):
        report.corner_slacks(whole[:start] + "=== fast hold\nNo paths found.\n")


def test_path_of_the_wrong_corner_fails():
    whole = text(KNOWN)
    start = whole.index("=== fast hold")
    with pytest.raises(report.ReportError):
        report.corner_slacks(whole[:start] + whole[start:].replace("Corner: fast", "Corner: slow", 1))


def test_setup_section_with_hold_paths_fails():
    with pytest.raises(report.ReportError):
        report.corner_slacks(text(KNOWN).replace("Path Type: max", "Path Type: min", 1))
