"""Power-up benches of the whole pixel with the readout logic in the loop.

Icarus runs once in a process and cannot be restarted by ngspice's reset, so every trial of
these searches is an ngspice run of its own, filled from benches/BENCH.sp."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches" / "readout_logic_clocked.sp"
IMAGE = ROOT / "build" / "logic" / "event_readout_cosim_clocked.vvp"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
REVERSAL = re.compile(r"time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# armed time, steps of +50% and -50% from 100 pA
# The settled reference steps at 50 us, well after its own ack falls.
ARMED_CONTRAST = 0.5
ARMED_TRIALS = 8
ARMED_TOP = 400e-6
SETTLED_STEP = 50e-6
SETTLED_STOP = 250e-6

# first thresholds, searched as the threshold bench does
THRESHOLD_STEP = 150e-6
THRESHOLD_JUDGE = 100e-6
THRESHOLD_TOP = 0.64
THRESHOLD_TRIALS = 8

# ngspice can reject a time step after Icarus has run on to its next clock edge, and the
# logic then takes the inputs of the repeated step late by the time lost. The 50 ns maximum
# step bounds that lag, so a larger one fails the run.
LAG_LIMIT = 50e-9


PRINTS = {
    "startup": ("passed", "ack_fall_us", "latency_us", "vfe_v", "vsf_v"),
    "startup_threshold": ("released", "unprompted", "ack_fall_us", "fired"),
}


class BenchError(RuntimeError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1)


def setting(name, default):
    """A search setting, moved by signoff sim --at NAME=value."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    return default if value is None else spice_number(value)


def moved(text):
    """The deck with each of its own .param values that --at names put in place."""
    def place(match):
        name, value = match.group(1), match.group(2)
        given = os.environ.get(f"SIGNOFF_{name.upper()}")
        return f"{name}={value if given is None or value.startswith('@') else given}"
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            line = re.sub(r"\b(\w+)=([^\s{}]+)(?=\s|$)", place, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck_parameter(text, name):
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            match = re.search(rf"\b{name}=([^\s{{}}]+)", line)
            if match:
                return spice_number(match.group(1))
    raise BenchError(f"the deck has no .param {name}")


class Trials:
    """Fills one bench's deck for each trial and runs it in the bench's folder."""

    def __init__(self, bench, folder, header, netlist):
        self.bench = bench
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        if not IMAGE.is_file():
            raise BenchError(f"{IMAGE.relative_to(ROOT)} does not exist, run make logic")
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / LOGIC.name).write_text(LOGIC.read_text().replace("$ROOT", str(ROOT)))
        self.deck = moved((ROOT / "benches" / f"{bench}.sp").read_text())
        self.runs = 0
        self.reversals = 0
        self.lag = 0.0

    def parameter(self, name):
        return deck_parameter(self.deck, name)

    def run(self, name, **fields):
        text = self.deck
        fields = dict(HEADER=self.header, NETLIST=self.netlist, ROOT=ROOT, DIR=self.folder, **fields)
        for key, value in fields.items():
            text = text.replace(f"@{key}@", f"{value:.9g}" if isinstance(value, float) else str(value))
        leftover = re.findall(r"@[A-Z_0-9]+@", text)
        if leftover:
            raise BenchError(f"{self.bench}: no value for {', '.join(sorted(set(leftover)))}")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=environment,
                              capture_output=True, text=True, timeout=1800)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        self.runs += 1
        if done.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {done.returncode}")
        values, lags = read_log(self.bench, name, log)
        self.reversals += len(lags)
        self.lag = max([self.lag] + lags)
        return values


def read_log(bench, name, log):
    """The figures that one trial printed, and the lag of each time reversal."""
    lags = []
    for line in log.splitlines():
        reversal = REVERSAL.search(line)
        if reversal:
            lag = float(reversal.group(1)) - float(reversal.group(2))
            if lag > LAG_LIMIT:
                raise BenchError(f"{name}: the analog time fell {lag * 1e9:.1f} ns behind Icarus")
            lags.append(lag)
            continue
        lowered = line.lower().strip()
        if lowered.startswith("error") or "failed!" in lowered or "mismatched xspice" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [key for key in PRINTS[bench] if key not in values]
    if missing:
        raise BenchError(f"{name}: not printed: {', '.join(missing)}")
    return values, lags


def startup(trials, vdd):
    # settled reference
    latency = {}
    for polarity, contrast in (("on", ARMED_CONTRAST), ("off", -ARMED_CONTRAST)):
        values = trials.run(f"settled_{polarity}", SETTLED=1, T_STEP=SETTLED_STEP, T_STOP=SETTLED_STOP,
                            CONTRAST=contrast)
        if values["passed"] < 0.5:
            raise BenchError(f"the settled pixel did not answer the {polarity.upper()} step alone "
                             f"within {(SETTLED_STOP - SETTLED_STEP) * 1e6:.0f} us")
        latency[polarity] = values["latency_us"] * 1e-6
        print(f"latency_{polarity}_settled_us = {values['latency_us']:.4g}")
        if polarity == "on":
            print(f"vfe_v = {values['vfe_v']:.5g}")
            print(f"vsf_v = {values['vsf_v']:.5g}")

    # power-up trials
    # The window is 1.1 times the settled latency, so that a pixel just armed may settle a
    # little slower while one whose loads still come down fails.
    release = trials.parameter("t_ramp") * 1.62 / vdd + trials.parameter("t_hold")
    top = setting("t_top", ARMED_TOP)
    armed = {}
    for polarity, contrast in (("on", ARMED_CONTRAST), ("off", -ARMED_CONTRAST)):
        window = 1.1 * latency[polarity]
        low, high, passes = release, top, 0
        for trial in range(ARMED_TRIALS):
            middle = (low + high) / 2
            values = trials.run(f"armed_{polarity}_{trial}", SETTLED=0, T_STEP=middle, T_STOP=middle + window,
                                CONTRAST=contrast)
            verdict = "passed" if values["passed"] > 0.5 else "failed"
            answer = f"latency {values['latency_us']:.2f} us" if values["latency_us"] > 0 else "no request"
            fall = f"ack fell at {values['ack_fall_us']:.1f} us" if values["ack_fall_us"] > 0 else "ack high"
            print(f"{polarity.upper()} step at {middle * 1e6:.1f} us: {verdict}, {fall}, {answer}")
            if values["passed"] > 0.5:
                high, passes = middle, passes + 1
            else:
                low = middle
        if passes:
            armed[polarity] = high
            print(f"armed_{polarity}_us = {high * 1e6:.4g}")
        else:
            print(f"no {polarity.upper()} step up to {top * 1e6:.0f} us fired within {window * 1e6:.2f} us "
                  f"with the pixel armed")
    if len(armed) < 2:
        raise BenchError("the pixel was not armed for both polarities by the top of the search")
    print(f"settle_us = {max(armed.values()) * 1e6:.4g}")


def startup_threshold(trials, vdd):
    step = setting("t_step", THRESHOLD_STEP)
    stop = step + setting("t_judge", THRESHOLD_JUDGE)
    top = setting("contrast_top", THRESHOLD_TOP)
    unprompted = 0
    for case, held, prefix in (("held", 1, "first"), ("early", 0, "early")):
        for polarity, sign in (("on", 1), ("off", -1)):
            low, high, fired_top = 0.0, top, False
            for trial in range(THRESHOLD_TRIALS):
                middle = (low + high) / 2
                values = trials.run(f"{case}_{polarity}_{trial}", HELD=held, T_STEP=step, T_STOP=stop,
                                    CONTRAST=sign * middle)
                if values["released"] < 0.5:
                    print(f"{case} {polarity.upper()} trial at {middle * 100:.2f}%: ack was still high at the step")
                if values["unprompted"] > 0.5:
                    unprompted += 1
                    print(f"{case} {polarity.upper()} trial at {middle * 100:.2f}%: a request rose after "
                          f"ack fell at {values['ack_fall_us']:.1f} us and before the step")
                if values["fired"] > 0.5:
                    high, fired_top = middle, True
                else:
                    low = middle
            if fired_top:
                percent = 100 * (low + high) / 2
            else:
                percent = 100 * top
                print(f"note: {case} {polarity.upper()} search fired no trial up to {percent:.0f}%")
            print(f"{prefix}_{polarity}_pct = {percent:.4g}")
    print(f"unprompted = {unprompted}")


BENCHES = {"startup": startup, "startup_threshold": startup_threshold}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    options = parser.parse_args(arguments)
    for name in ("header", "netlist", "folder", "vdd"):
        if getattr(options, name) is None:
            parser.error(f"--{name} is not given and its SIGNOFF_ variable is not set")

    started = time.time()
    trials = Trials(options.bench, options.folder, options.header, options.netlist)
    BENCHES[options.bench](trials, options.vdd)
    if trials.reversals:
        print(f"the analog time fell behind Icarus {trials.reversals} times, by at most {trials.lag * 1e9:.1f} ns")
    print(f"{options.bench}_runs = {trials.runs}")
    print(f"{options.bench}_run_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'startup'} bench: {error}", file=sys.stderr)
        sys.exit(1)
