import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*arguments):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py"), *arguments],
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_known_coupling():
    status, figures, _ = run(str(CASES / "coupling_known.spice"))
    assert status == 0
    assert figures["vx_ff"] == pytest.approx(0.045)
    assert figures["vdiff_ff"] == pytest.approx(0.06)
    assert figures["pd_ff"] == pytest.approx(0.02)
    assert figures["vsf_ff"] == pytest.approx(0.003)


def test_worst_in_both_orders():
    _, known, known_from = run(str(CASES / "coupling_known.spice"))
    _, swapped, swapped_from = run(str(CASES / "coupling_swapped.spice"))
    assert known["vdiff_ff"] == pytest.approx(0.06)
    assert "vdiff_from = ack_b" in known_from
    assert swapped["vdiff_ff"] == pytest.approx(0.07)
    assert "vdiff_from = reset" in swapped_from


@pytest.mark.parametrize("case", ["coupling_garbled.spice", "coupling_no_ack_b.spice", "coupling_missing.spice"])
def test_bad_input_fails(case):
    status, figures, _ = run(str(CASES / case))
    assert status != 0
    assert not figures
