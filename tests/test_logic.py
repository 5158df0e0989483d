import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "logic" / "event_readout.sv"
TESTBENCH = ROOT / "tests" / "event_readout_tb.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, **kwargs):
    return subprocess.run(command, capture_output=True, text=True, timeout=300, **kwargs)


def test_logic_testbench(tmp_path):
    image = tmp_path / "event_readout_tb.vvp"
    build = run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image),
                 "-s", "event_readout_tb", str(TESTBENCH), str(DESIGN)])
    assert build.returncode == 0, build.stdout + build.stderr

    result = run([tool("vvp"), "-n", str(image)], cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert output.strip(), "the testbench printed nothing"
    assert "ERROR" not in output, output

    summary = re.search(r"event_readout_tb: (\d+) checks, (\d+) errors", output)
    assert summary, output
    assert int(summary.group(1)) > 0, output
    assert int(summary.group(2)) == 0, output
    assert re.search(r"^PASS$", output, re.M), output


def test_logic_synthesis():
    # abc inside yosys hangs when TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp")
    script = f"read_slang {DESIGN}; synth -top event_readout; stat"
    result = run([tool("yosys"), "-p", script], cwd=ROOT, env=environment)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-4000:]
    assert "=== event_readout ===" in output, output[-4000:]

    # at least the hold counter, the four synchroniser flops and ack
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+", output, re.M))
    assert flops >= 21, f"synthesis kept {flops} flip-flops"
