import pathlib
import re
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


def run_case(name):
    assert shutil.which("ngspice"), "ngspice is not installed"
    done = subprocess.run(["ngspice", "-b", name], cwd=CASES, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def errors_of(text):
    found = re.findall(r"(?m)^errors = (\S+)$", text)
    assert found, "the counter printed no errors line"
    return float(found[-1])


@pytest.mark.parametrize("case, expected", [
    ("count_events_known.sp", 0),
    ("count_events_fine_steps.sp", 0),
    ("count_events_misses.sp", 4),
    ("count_events_falling.sp", 0),
    ("count_events_swapped.sp", 4),
])
def test_known_counts(case, expected):
    text = run_case(case)
    assert not re.search(r"(?m)^Error", text), text
    assert errors_of(text) == expected


def test_missing_window_list_fails():
    assert re.search(r"(?m)^Error", run_case("count_events_missing.sp"))
