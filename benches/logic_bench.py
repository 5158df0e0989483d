"""Compiles and runs one Icarus testbench of the readout logic, and prints its summary.

    python3 benches/logic_bench.py logic_bench
    python3 benches/logic_bench.py logic_reset

The sources are read from the working directory, because a fault run simulates a
patched copy of the project there.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FIGURES = {"logic_bench": "failures", "logic_reset": "unknown_outputs"}
DESIGN = Path("logic") / "event_readout.sv"
SUMMARY_LINE = re.compile(r"^(\w+) = (.*)$")
TIME_LIMIT_S = 600


class BenchError(Exception):
    pass


def summary(text, figure):
    """{name: value} from the testbench's 'name = integer' lines."""
    values = {}
    for line in text.splitlines():
        match = SUMMARY_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"summary line '{line.strip()}' does not hold a whole number")
        if name in values:
            raise BenchError(f"{name} is printed twice")
        values[name] = int(value)
    for name in (figure, "checks"):
        if name not in values:
            raise BenchError(f"the testbench printed no '{name} = N' line")
    if values["checks"] == 0:
        raise BenchError("the testbench made no checks")
    return values


def run(bench, folder):
    """Compiles and runs benches/BENCH.sv in folder and returns the vvp output."""
    source = Path("benches") / f"{bench}.sv"
    for path in (source, DESIGN):
        if not path.is_file():
            raise BenchError(f"{path} is not in {Path.cwd()}")
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    for name, path in tools.items():
        if path is None:
            raise BenchError(f"{name} is not on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    if image.exists():
        image.unlink()
    compiled = subprocess.run([tools["iverilog"], "-g2012", "-Wall", "-o", str(image), "-s", bench,
                               str(source), str(DESIGN)], capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    try:
        simulated = subprocess.run([tools["vvp"], "-n", str(image.resolve())], cwd=folder,
                                   capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp did not finish within {TIME_LIMIT_S} s")
    output = simulated.stdout + simulated.stderr
    (folder / f"{bench}.log").write_text(output)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with status {simulated.returncode}:\n{output[-3000:]}")
    return output


def main(arguments):
    if len(arguments) != 2 or arguments[1] not in FIGURES:
        print(f"usage: logic_bench.py {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    bench = arguments[1]
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path("build") / bench)
    start = time.monotonic()
    try:
        output = run(bench, folder)
        values = summary(output, FIGURES[bench])
    except BenchError as error:
        print(f"logic_bench.py {bench}: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith(("FAIL", "unknown after reset")):
            print(line, file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"run_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
