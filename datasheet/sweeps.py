"""Sweeps behind the datasheet's plots, each written to build/datasheet/NAME.csv with a record
of its commands and run time in NAME.json."""

import argparse
import csv
import datetime
import itertools
import pathlib
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from datasheet.runs import (ROOT, DatasheetError, corner_names, deck_parameters, digest, load_config,  # noqa: E402
                            parameter_files, parse_number, parse_where, read_figures, read_values, shown, spice_text,
                            write_record)

CONFIG = "signoff/pixel.toml"
RESULTS_FOLDER = "build/datasheet"
CORES = 2

THRESHOLD_BRIGHT = ["100p", "200p", "500p", "1n", "2n", "5n", "10n"]
THRESHOLD_DIM = ["20p", "50p"]
# the dim points run with the sign-off's 100 us window and with 400 us, and a search that
# reaches 128 % up, because at ff the kit photodiode's own current sits on top of 20 pA
DIM_WINDOWS = ["115u", "415u"]
DIM_TOP = "1.28"
LATENCY_CURRENTS = ["20p", "50p", "100p", "200p", "500p", "1n", "2n", "5n"]
LATENCY_JUDGE = "215u"
RIPPLE_CORNER = "ff"
SCURVE_CORNER = "tt"
SCURVE_CURRENT = 100e-12
SCURVE_TRIALS = 200


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def signoff_sim(root, bench, corners, at, out):
    """One signoff sim into its own folder; it exits 1 when a row misses its limit, which a
    sweep past the rows' conditions does, so the figures are checked one by one instead."""
    if not shutil.which("signoff"):
        raise DatasheetError("the signoff command is not on the path")
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(CORES), "--out", shown(out)]
    for name, values in at.items():
        command += ["--at", f"{name}={','.join(values)}"]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    started = time.time()
    with log.open("w") as handle:
        status = subprocess.run(command, cwd=root, stdout=handle, stderr=subprocess.STDOUT).returncode
    seconds = time.time() - started
    print(f"{' '.join(command)}: exit {status}, {seconds:.0f} s")
    return {"command": " ".join(command), "status": status, "seconds": round(seconds, 1), "log": shown(log)}


def point_value(values, row, corner, conditions, log):
    """The one value of a row at a corner and set of conditions, with its netlist."""
    wanted = {name: parse_number(value) for name, value in conditions.items()}
    hits = []
    for name, where, value, _, netlist in values:
        place, found, _ = parse_where(where)
        if name == row and place == corner and {key: parse_number(text) for key, text in found.items()} == wanted:
            hits.append((value, netlist))
    if len(hits) != 1:
        words = " ".join(f"{name}={value}" for name, value in conditions.items())
        raise DatasheetError(f"{len(hits)} values of {row} at {corner} {words}, not one; see {log}")
    return hits[0]


def write_csv(path, columns, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def sweep_threshold(root, corners):
    out_folder = root / RESULTS_FOLDER
    deck = deck_parameters("benches/threshold.sp", root)
    step, default_judge, default_top = (parse_number(deck[name]) for name in ("t_step", "t_judge", "contrast_top"))
    runs = [("threshold_bright", {"iph0": THRESHOLD_BRIGHT}),
            ("threshold_dim", {"iph0": THRESHOLD_DIM, "t_judge": DIM_WINDOWS, "contrast_top": [DIM_TOP]})]
    records, rows = [], []
    for name, at in runs:
        out = out_folder / name
        record = signoff_sim(root, "threshold", corners, at, out)
        records.append(record)
        values = read_values(out / "spec" / "values.csv")
        for corner in corners:
            for combination in itertools.product(*at.values()):
                conditions = dict(zip(at, combination))
                on, netlist = point_value(values, "threshold_on", corner, conditions, record["log"])
                off, _ = point_value(values, "threshold_off", corner, conditions, record["log"])
                judge = parse_number(conditions.get("t_judge", default_judge))
                top = parse_number(conditions.get("contrast_top", default_top))
                rows.append({"corner": corner, "photocurrent_a": parse_number(conditions["iph0"]),
                             "window_us": round((judge - step) * 1e6, 6), "top_pct": round(100 * top, 6),
                             "on_pct": on, "off_pct": off, "netlist": netlist})
    write_csv(out_folder / "threshold.csv", ["corner", "photocurrent_a", "window_us", "top_pct", "on_pct", "off_pct", "netlist"], rows)
    return records


def sweep_latency(root, corners):
    out_folder = root / RESULTS_FOLDER
    step = parse_number(deck_parameters("benches/latency.sp", root)["t_step"])
    records, rows = [], []
    for current in LATENCY_CURRENTS:
        doubled = spice_text(2 * parse_number(current))
        at = {"iph0": [current], "iph1": [doubled], "t_judge": [LATENCY_JUDGE]}
        out = out_folder / "latency" / current
        record = signoff_sim(root, "latency", corners, at, out)
        records.append(record)
        values = read_values(out / "spec" / "values.csv")
        for corner in corners:
            conditions = {name: words[0] for name, words in at.items()}
            on_us, netlist = point_value(values, "latency", corner, conditions, record["log"])
            rows.append({"corner": corner, "photocurrent_a": parse_number(current), "step_to_a": parse_number(doubled),
                         "window_us": round((parse_number(LATENCY_JUDGE) - step) * 1e6, 6),
                         "on_us": on_us, "netlist": netlist})
    write_csv(out_folder / "latency.csv", ["corner", "photocurrent_a", "step_to_a", "window_us", "on_us", "netlist"], rows)
    return records


def read_waveform(path):
    """time, vdiff and vdd from the ripple deck's wrdata file, whose scale repeats before each vector."""
    import numpy

    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no waveform (the ripple deck writes it with wrdata)")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{shown(path)}: not a table of numbers ({error})") from None
    if table.shape[1] != 4 or len(table) < 2:
        raise DatasheetError(f"{shown(path)}: {table.shape[1]} columns and {len(table)} lines, not time, vdiff, time, vdd")
    if not numpy.array_equal(table[:, 0], table[:, 2]) or not numpy.all(numpy.diff(table[:, 0]) > 0):
        raise DatasheetError(f"{shown(path)}: the two time columns differ or do not rise")
    if not numpy.all(numpy.isfinite(table)):
        raise DatasheetError(f"{shown(path)}: values that are not finite")
    return table[:, 0], table[:, 1], table[:, 3]


def sweep_ripple(root, corners):
    out = root / RESULTS_FOLDER / "ripple"
    record = signoff_sim(root, "ripple", [RIPPLE_CORNER], {}, out)
    values = read_values(out / "spec" / "values.csv")
    events, netlist = point_value(values, "ripple_events", RIPPLE_CORNER, {}, record["log"])
    excursion_pct, _ = point_value(values, "ripple_excursion", RIPPLE_CORNER, {}, record["log"])
    folder = out / "spec" / "ripple" / RIPPLE_CORNER
    figures = read_figures(folder / "run.log", ("threshold_mv", "excursion_mv"))
    time_s, vdiff, vdd = read_waveform(folder / "ripple_vdiff.txt")
    write_csv(root / RESULTS_FOLDER / "ripple.csv", ["time_s", "vdiff_v", "vdd_v"],
              [{"time_s": f"{t:.6e}", "vdiff_v": f"{a:.6e}", "vdd_v": f"{b:.6e}"} for t, a, b in zip(time_s, vdiff, vdd)])
    record.update(corner=RIPPLE_CORNER, events=events, excursion_pct=excursion_pct, netlist=netlist, **figures)
    return [record]


def sweep_model(root, corners):
    import numpy

    from model import parameters as parameter_file, pixel, scurve

    out_folder = root / RESULTS_FOLDER
    place, paths = parameter_files(corners, root)
    started = time.time()
    rows = []
    window = 200e-6
    for corner in corners:
        p = parameter_file.load(paths[corner])
        for current in LATENCY_CURRENTS:
            amps = parse_number(current)
            latency, polarity = pixel.step_latency(p, amps, 2 * amps, window=window)
            if polarity[0] != pixel.ON:
                raise DatasheetError(f"the model gave no ON event at {corner} for {current} to twice that")
            rows.append({"corner": corner, "photocurrent_a": amps, "step_to_a": 2 * amps,
                         "window_us": round(window * 1e6, 6), "model_us": latency[0] * 1e6})
    write_csv(out_folder / "model_latency.csv", ["corner", "photocurrent_a", "step_to_a", "window_us", "model_us"], rows)
    latency_seconds = time.time() - started

    # the S-curve as make scurve draws it: 17 contrasts about the slow-step threshold, seed 7
    p = parameter_file.load(paths[SCURVE_CORNER])
    rng = numpy.random.default_rng(scurve.SEED)
    centre = pixel.contrast_limit(p, p.on_trip) * (1 + p.dark_current / SCURVE_CURRENT)
    contrasts = centre * numpy.linspace(0.6, 1.4, 17)
    probabilities = [scurve.fire_probability(p, SCURVE_CURRENT, contrast, SCURVE_TRIALS, rng) for contrast in contrasts]
    threshold = scurve.nominal_threshold(contrasts, probabilities)
    write_csv(out_folder / "scurve.csv", ["contrast_pct", "probability"],
              [{"contrast_pct": 100 * contrast, "probability": probability}
               for contrast, probability in zip(contrasts, probabilities)])
    seconds = time.time() - started
    print(f"model latency: {latency_seconds:.0f} s, S-curve: {seconds - latency_seconds:.0f} s")
    return [{"command": "model.pixel.step_latency and model.scurve.fire_probability", "status": 0,
             "seconds": round(seconds, 1), "parameters": place,
             "parameter_files": {corner: shown(path) for corner, path in paths.items()},
             "parameter_digests": {corner: digest(path) for corner, path in paths.items()},
             "scurve": {"corner": SCURVE_CORNER, "current_a": SCURVE_CURRENT, "trials": SCURVE_TRIALS,
                        "seed": scurve.SEED, "threshold_pct": 100 * threshold}}]


SWEEPS = {"threshold": sweep_threshold, "latency": sweep_latency, "ripple": sweep_ripple, "model": sweep_model}
RESULTS = {"threshold": ["threshold.csv"], "latency": ["latency.csv"], "ripple": ["ripple.csv"],
           "model": ["model_latency.csv", "scurve.csv"]}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps", nargs="+", choices=sorted(SWEEPS))
    parser.add_argument("--root", type=pathlib.Path, default=ROOT, help="the project's root")
    options = parser.parse_args(arguments)
    root = options.root.resolve()
    corners = corner_names(load_config(CONFIG, root))
    out_folder = root / RESULTS_FOLDER
    out_folder.mkdir(parents=True, exist_ok=True)
    for name in options.sweeps:
        # a failed sweep must leave nothing behind for the generator to read
        record_path = out_folder / f"{name}.json"
        for path in [record_path] + [out_folder / result for result in RESULTS[name]]:
            path.unlink(missing_ok=True)
        started = now()
        clock = time.time()
        runs = SWEEPS[name](root, corners)
        write_record(record_path, {"sweep": name, "started": started, "seconds": round(time.time() - clock, 1),
                                   "commands": [run["command"] for run in runs], "runs": runs})
        print(f"{name}: {time.time() - clock:.0f} s, results in {shown(out_folder)}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        sys.exit(1)
