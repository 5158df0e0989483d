import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def make(*arguments):
    assert shutil.which("make"), "make is not installed"
    done = subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_step_refuses_an_unknown_corner():
    status, output = make("step", "CORNER=nokit", "IPH0=1n", "IPH1=2n")
    assert status != 0
    assert "CORNER=nokit is not a corner of this design" in output


def test_step_needs_both_photocurrents():
    status, output = make("step", "CORNER=tt", "IPH1=2n")
    assert status != 0
    assert "IPH0 is not set" in output
    status, output = make("step", "CORNER=tt", "IPH0=1n")
    assert status != 0
    assert "IPH1 is not set" in output


def test_mismatch_needs_a_seed():
    status, output = make("mismatch")
    assert status != 0
    assert "SEED is not set" in output


def test_model_refuses_an_unknown_corner():
    status, output = make("model", "CORNER=nokit")
    assert status != 0
    assert "CORNER=nokit is not a corner of this design" in output


def test_scurve_needs_a_light():
    status, output = make("scurve", "CORNER=tt")
    assert status != 0
    assert "IPH is not set" in output


@pytest.mark.parametrize("target, part", [
    ("budget", "budget"), ("datasheet", "datasheet"),
])
def test_later_parts_stop_with_a_message(target, part):
    status, output = make(target)
    assert status != 0
    assert "not built yet" in output and part in output
