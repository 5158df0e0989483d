"""Model bench: block runs, the model's parameters, and the model against the transistors.

Run by the sign-off at one corner, or by hand with --header, --netlist and --folder."""

import argparse
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import extract, parameters as parameter_file, pixel  # noqa: E402
from model.spice import Runner, SimulationError  # noqa: E402

STEPS = {"low": (100e-12, 200e-12), "high": (1e-9, 2e-9)}
WINDOW = 200e-6


def transistor_latency(runner, name, current0, current1):
    values = runner.run("pixel_step", f"pixel_step_{name}", ["step_latency"],
                        IPH0=f"{current0:.6g}", IPH1=f"{current1:.6g}", STOP=f"{15e-6 + WINDOW:.6g}")
    return values["step_latency"]


def agreement(model_time, transistor_time):
    """Magnitude of the model's latency error against the transistors, in percent."""
    if not transistor_time > 0:
        raise SimulationError(f"transistor latency {transistor_time} s is not positive")
    return abs(model_time - transistor_time) / transistor_time * 100


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temperature", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    options = parser.parse_args(arguments)
    for name in ("header", "netlist", "folder", "corner", "vdd", "temperature"):
        if getattr(options, name) is None:
            parser.error(f"--{name} is not given and its SIGNOFF_ variable is not set")

    started = time.time()
    runner = Runner(options.folder, options.header, options.netlist, options.vdd)
    found = extract.extract(runner, options.corner, options.vdd, options.temperature)
    parameter_path = pathlib.Path(options.folder) / "parameters.json"
    parameter_file.save(found, parameter_path)
    p = parameter_file.load(parameter_path)

    for name, (current0, current1) in STEPS.items():
        transistors = transistor_latency(runner, name, current0, current1)
        latency, polarity = pixel.step_latency(p, current0, current1, window=WINDOW)
        if polarity[0] != pixel.ON:
            raise SimulationError(f"the model gave no ON event for the {current0:g} A step")
        print(f"transistor_{name}_us = {transistors * 1e6:.4g}")
        print(f"model_{name}_us = {latency[0] * 1e6:.4g}")
        print(f"error_{name}_pct = {agreement(latency[0], transistors):.4g}")
    print(f"closed_form_high_us = {pixel.event_time_closed_form(p, *STEPS['high']) * 1e6:.4g}")
    for name, value in pixel.time_constants(p).items():
        print(f"{name}_tau_us = {value * 1e6:.4g}")
    print(f"model_run_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, parameter_file.ParameterError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
