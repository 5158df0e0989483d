import pathlib
import shutil
import subprocess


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


def test_budget_needs_a_whole_signoff():
    status, output = make("budget", "BUDGET_SIGNOFF=build/nosuch")
    assert status != 0
    assert "no build/nosuch/spec/values.csv" in output
