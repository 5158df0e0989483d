"""Block runs of the pixel in ngspice, for the model's parameters."""

import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

PRINTED = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def printed_values(text):
    """Every `name = number` line of an ngspice log; a name printed twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_columns(path, columns):
    """A wrdata file as an array of (time, value, ...) rows; wrdata repeats the time column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path.name}, line {number}: not a number: {line.strip()}") from None
        if len(numbers) != 2 * columns:
            raise SimulationError(f"{path.name}, line {number}: {len(numbers)} columns, expected {2 * columns}")
        rows.append([numbers[0]] + numbers[1::2])
    if len(rows) < 10:
        raise SimulationError(f"{path.name} holds {len(rows)} rows")
    return np.array(rows)


class Runner:
    """Fills the model's deck templates for one corner and runs them in one folder."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.vdd = vdd
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

    def run(self, deck, name, expected, **fields):
        text = (DECKS / f"{deck}.sp").read_text()
        fields = dict(HEADER=self.header, NETLIST=self.netlist, ROOT=ROOT, DIR=self.folder,
                      VDD=self.vdd, **fields)
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        leftover = re.findall(r"@[A-Z_0-9]+@", text)
        if leftover:
            raise SimulationError(f"{deck}: no value for {', '.join(sorted(set(leftover)))}")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=environment,
                              capture_output=True, text=True, timeout=1800)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
        for line in log.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "measure" in lowered and "failed" in lowered:
                raise SimulationError(f"{name}: {line.strip()}")
        values = printed_values(log)
        missing = [key for key in expected if key not in values]
        if missing:
            raise SimulationError(f"{name}: not printed: {', '.join(missing)}")
        return values
