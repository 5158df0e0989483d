import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "benches" / "logic_bench.py"

specification = importlib.util.spec_from_file_location("logic_bench", RUNNER)
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)


def run(bench, cwd, folder=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(RUNNER), bench], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def project_with(tmp_path, bench, case):
    """A scratch project with the real logic and the testbench replaced by a case."""
    (tmp_path / "logic").mkdir()
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "logic" / "event_readout.sv", tmp_path / "logic")
    shutil.copy(CASES / case, tmp_path / "benches" / f"{bench}.sv")
    return tmp_path


# summary parsing

def test_summary_known():
    values = logic_bench.summary("FAIL at 3 ns: x\nchecks = 120\nfailures = 3\n", "failures")
    assert values == {"checks": 120, "failures": 3}


def test_summary_in_either_order():
    values = logic_bench.summary("unknown_outputs = 5\nchecks = 95\n", "unknown_outputs")
    assert values["unknown_outputs"] == 5
    assert values["checks"] == 95


@pytest.mark.parametrize("text", [
    "checks = 120\nfailures = three\n",
    "checks = 120\nfailures = 2.5\n",
    "checks = 120\nfailures = -1\n",
    "checks = 120\nfailures = \n",
    "checks = 120\nfailures = 0\nfailures = 0\n",
    "checks = 120\nfailures: 0\n",
    "failures = 0\n",
    "checks = 0\nfailures = 0\n",
    "",
])
def test_summary_garbled_or_missing(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary(text, "failures")


def test_summary_wrong_figure():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary("checks = 95\nfailures = 0\n", "unknown_outputs")


# the runner on stand-in testbenches

def test_runner_known_bench(tmp_path):
    status, figures, errors = run("logic_bench", project_with(tmp_path, "logic_bench",
                                                              "logic_bench_known.sv"))
    assert status == 0, errors
    assert figures["failures"] == 3
    assert figures["checks"] == 17
    assert "a failure the runner passes on" in errors
    assert (tmp_path / "build" / "logic_bench" / "logic_bench.log").is_file()


def test_runner_known_reset(tmp_path):
    folder = tmp_path / "run"
    status, figures, errors = run("logic_reset", project_with(tmp_path, "logic_reset",
                                                              "logic_reset_known.sv"), folder)
    assert status == 0, errors
    assert figures["unknown_outputs"] == 2
    assert figures["checks"] == 38
    assert (folder / "logic_reset.vvp").is_file()


@pytest.mark.parametrize("case", ["logic_bench_garbled.sv", "logic_bench_missing.sv",
                                  "logic_bench_no_checks.sv", "logic_bench_fatal.sv",
                                  "logic_bench_broken.sv"])
def test_runner_bad_bench_fails(tmp_path, case):
    status, figures, _ = run("logic_bench", project_with(tmp_path, "logic_bench", case))
    assert status != 0
    assert not figures


def test_runner_without_logic_fails(tmp_path):
    project = project_with(tmp_path, "logic_bench", "logic_bench_known.sv")
    (project / "logic" / "event_readout.sv").unlink()
    status, figures, _ = run("logic_bench", project)
    assert status != 0
    assert not figures


def test_runner_unknown_bench_fails(tmp_path):
    status, figures, _ = run("logic_flow", ROOT, tmp_path)
    assert status != 0
    assert not figures


# the product

def test_bench_passes_on_the_product(tmp_path):
    status, figures, errors = run("logic_bench", ROOT, tmp_path)
    assert status == 0, errors
    assert figures["failures"] == 0, errors
    assert figures["checks"] > 100000
    assert figures["words"] == figures["events"]
    assert figures["wraps"] > 0


def test_reset_passes_on_the_product(tmp_path):
    status, figures, errors = run("logic_reset", ROOT, tmp_path)
    assert status == 0, errors
    assert figures["unknown_outputs"] == 0, errors
    assert figures["checks"] > 0
