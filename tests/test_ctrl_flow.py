import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
SCRIPT = os.path.join(ROOT, "bench", "ctrl_flow.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import ctrl_flow as cf  # noqa: E402

KNOWN = open(os.path.join(HERE, "cases", "corners_known.rpt")).read()


def corners_report(slow, fast, order=("slow", "fast")):
    values = {"slow": slow, "fast": fast}
    lines = []
    for corner in order:
        setup, hold = values[corner]
        lines += [f"corner {corner}", f"setup_slack_ns {setup:.4f}", f"hold_slack_ns {hold:.4f}"]
    return "\n".join(lines) + "\n"


# known answers

def test_known_report():
    found = cf.parse_corners(KNOWN)
    assert found["slow"] == {"setup_slack_ns": 1.25, "hold_slack_ns": 0.31}
    assert found["fast"] == {"setup_slack_ns": 4.5, "hold_slack_ns": 0.062}
    assert cf.worst(found) == {"setup_slack_ns": 1.25, "hold_slack_ns": 0.062}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_both_orders(order):
    # setup is worst at slow and hold at fast here, and the other way round below
    first = cf.worst(cf.parse_corners(corners_report((0.8, 0.4), (3.0, 0.05), order)))
    assert first == {"setup_slack_ns": 0.8, "hold_slack_ns": 0.05}
    second = cf.worst(cf.parse_corners(corners_report((3.0, 0.05), (0.8, 0.4), order)))
    assert second == {"setup_slack_ns": 0.8, "hold_slack_ns": 0.05}


def test_negative_slack_keeps_its_sign():
    found = cf.parse_corners(corners_report((-0.2, 0.1), (0.5, -0.03)))
    assert cf.worst(found) == {"setup_slack_ns": -0.2, "hold_slack_ns": -0.03}


def test_violations_from_route_metrics():
    assert cf.parse_violations(json.dumps({cf.DRC_METRIC: 0, "other": 3})) == 0
    assert cf.parse_violations(json.dumps({cf.DRC_METRIC: 17})) == 17


# garbled or missing input

@pytest.mark.parametrize("text", [
    "",
    KNOWN.replace("corner fast\n", ""),
    KNOWN.replace("hold_slack_ns 0.0620\n", ""),
    KNOWN.replace("0.3100", "0.31x"),
    KNOWN.replace("4.5000", "nan"),
    KNOWN + "worst slack max 1.0\n",
    KNOWN + "corner slow\n",
    KNOWN + "hold_slack_ns 0.1\n",
    "setup_slack_ns 1.0\n" + KNOWN,
    KNOWN.replace("fast", "typ"),
])
def test_garbled_report_fails(text):
    with pytest.raises(cf.FlowError):
        cf.parse_corners(text)


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"other": 0}),
                                  json.dumps({cf.DRC_METRIC: "0"}), json.dumps({cf.DRC_METRIC: -1}),
                                  json.dumps({cf.DRC_METRIC: 1.5})])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(cf.FlowError):
        cf.parse_violations(text)


def fake_run(tmp_path, corners=KNOWN, route=None):
    reports = tmp_path / "reports" / cf.PLATFORM / cf.DESIGN / "base"
    logs = tmp_path / "logs" / cf.PLATFORM / cf.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners is not None:
        (reports / "6_corners.rpt").write_text(corners)
    if route is not None:
        (logs / "5_2_route.json").write_text(route)
    return tmp_path


def run_report(work):
    return subprocess.run([sys.executable, SCRIPT, "--report-only", "--work", str(work)],
                          capture_output=True, text=True)


def test_report_of_an_earlier_run(tmp_path):
    result = run_report(fake_run(tmp_path, route=json.dumps({cf.DRC_METRIC: 2})))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 1.2500", "hold_slack_ns = 0.0620", "violations = 2"]


@pytest.mark.parametrize("corners, route", [(None, json.dumps({cf.DRC_METRIC: 0})), (KNOWN, None)])
def test_missing_report_fails_without_figures(tmp_path, corners, route):
    result = run_report(fake_run(tmp_path, corners, route))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_run_folder_inside_the_repository_is_refused():
    result = run_report(os.path.join(ROOT, "build", "flow"))
    assert result.returncode != 0
    assert "inside the repository" in result.stderr
