import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run.py"

specification = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def paths(text):
    """The report's paths, one block each from its Startpoint line."""
    starts = [match.start() for match in re.finditer(r"^Startpoint:", text, re.M)]
    return [text[start:end] for start, end in zip(starts, starts[1:] + [len(text)])]


def finished_run(folder):
    """A work folder laid out as the flow leaves it, with the case reports."""
    reports = folder / "reports" / flow.STAGE
    logs = folder / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for corner in flow.CORNERS:
        shutil.copy(CASES / "flow_setup.rpt", reports / f"final_{corner}_setup.rpt")
        shutil.copy(CASES / "flow_hold.rpt", reports / f"final_{corner}_hold.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    return folder


# slack

def test_worst_slack_known():
    assert flow.worst_slack(case("flow_setup.rpt")) == pytest.approx(7.7230, abs=1e-6)
    assert flow.worst_slack(case("flow_hold.rpt")) == pytest.approx(0.1679, abs=1e-6)


def test_worst_slack_in_both_orders():
    for name in ("flow_setup.rpt", "flow_hold.rpt"):
        blocks = paths(case(name))
        assert len(blocks) > 1
        forward = flow.worst_slack("".join(blocks))
        backward = flow.worst_slack("".join(reversed(blocks)))
        assert forward == backward == min(flow.worst_slack(block) for block in blocks)


def test_violated_slack_keeps_its_sign():
    text = case("flow_hold.rpt").replace("0.2125   slack (MET)", "-0.0520   slack (VIOLATED)")
    blocks = paths(text)
    assert flow.worst_slack("".join(blocks)) == pytest.approx(-0.052, abs=1e-6)
    assert flow.worst_slack("".join(reversed(blocks))) == pytest.approx(-0.052, abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("7.7230   slack (MET)", "-7.7230   slack (MET)"),
    ("7.7230   slack (MET)", "7.7230   slack (VIOLATED)"),
    ("7.7230   slack (MET)", "7.7x30   slack (MET)"),
    ("7.7230   slack (MET)", "INF   slack (MET)"),
    ("7.7230   slack (MET)", "slack (MET)"),
])
def test_garbled_slack_fails(old, new):
    text = case("flow_setup.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text.replace(old, new))


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Startpoint: ack\nEndpoint: ack\n"])
def test_report_without_paths_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)


# routing violations

def test_route_violations_known():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2


def test_clean_route():
    log = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations("", log) == 0


@pytest.mark.parametrize("report, log", [
    ("", case("flow_route.log")),
    (case("flow_route_drc.rpt"), case("flow_route.log").replace("violations = 2.", "violations = 0.")),
    (case("flow_route_drc.rpt") + "Segmentation fault\n", case("flow_route.log")),
    (case("flow_route_drc.rpt"), ""),
    (case("flow_route_drc.rpt"), case("flow_route.log").replace("DRT-0199", "DRT-0000")),
])
def test_route_report_and_log_must_agree(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


# the five figures

def test_figures_known(tmp_path):
    values = flow.figures(finished_run(tmp_path))
    assert list(values) == ["setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns", "violations"]
    assert values["setup_slow_ns"] == pytest.approx(7.7230, abs=1e-6)
    assert values["hold_fast_ns"] == pytest.approx(0.1679, abs=1e-6)
    assert values["violations"] == 3


def test_slow_and_fast_are_read_apart(tmp_path):
    folder = finished_run(tmp_path)
    reports = folder / "reports" / flow.STAGE
    fast = reports / "final_fast_hold.rpt"
    fast.write_text(fast.read_text().replace("0.1679   slack (MET)", "-0.3000   slack (VIOLATED)"))
    values = flow.figures(folder)
    assert values["hold_slow_ns"] == pytest.approx(0.1679, abs=1e-6)
    assert values["hold_fast_ns"] == pytest.approx(-0.3, abs=1e-6)


@pytest.mark.parametrize("missing", [
    "reports/final_slow_setup.rpt", "reports/final_slow_hold.rpt", "reports/final_fast_setup.rpt",
    "reports/final_fast_hold.rpt", "reports/5_route_drc.rpt", "logs/5_2_route.log",
])
def test_missing_report_fails(tmp_path, missing):
    folder = finished_run(tmp_path)
    kind, name = missing.split("/")
    (folder / kind / flow.STAGE / name).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(folder)


def test_garbled_report_fails(tmp_path):
    folder = finished_run(tmp_path)
    (folder / "reports" / flow.STAGE / "final_fast_setup.rpt").write_text("\x00\x01 openroad crashed\n")
    with pytest.raises(flow.FlowError):
        flow.figures(folder)


def test_antenna_check_missing_from_log_fails(tmp_path):
    folder = finished_run(tmp_path)
    log = folder / "logs" / flow.STAGE / "5_2_route.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "ANT-0002" not in line))
    with pytest.raises(flow.FlowError):
        flow.figures(folder)


# the script

def test_script_without_the_flow_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "FLOW_HOME" in done.stderr
