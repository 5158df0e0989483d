"""doc/datasheet.rst and its plots, from the last whole sign-off runs, the error budget, the
model's parameters and the sweeps of make datasheet-sweeps."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from datasheet.runs import (ROOT, DatasheetError, corner_names, deck_parameters, digest, file_date,  # noqa: E402
                            load_config, parameter_files, parse_number, parse_where, read_record, read_report,
                            read_table, read_values, shown)

CONFIGS = [
    ("signoff/pixel.toml", "build/signoff/pixel", ["signoff/pixel.limits.toml", "signoff/pixel.toml"]),
    ("signoff/pixel_layout.toml", "build/signoff/pixel_layout",
     ["signoff/pixel_layout.limits.toml", "signoff/pixel_layout.toml"]),
]
GROUPS = {
    "signoff/pixel.limits.toml": "Rows of the specification",
    "signoff/pixel.toml": "Rows of the project",
    "signoff/pixel_layout.limits.toml": "Drawn pixel, rows of the specification",
    "signoff/pixel_layout.toml": "Drawn pixel, rows of the project",
}
BUDGET = "build/budget/budget.csv"
SWEEPS = "build/datasheet"
COMMAND_SOURCES = {
    "model": "model against the extracted pixel",
    "logic_bench": "readout logic in Icarus",
    "logic_reset": "readout logic in Icarus",
    "flow": "routed readout logic",
}
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
BUDGET_TERMS = {
    "comparator_offset": "comparator offset",
    "reset_injection": "reset charge injection",
    "capacitor_ratio": "capacitor ratio",
    "noise": "noise (.noise estimate)",
    "mismatch_rss": "mismatch terms, root sum square",
    "total_rss": "all four terms, root sum square",
    "mismatch_per_sample": "mismatch summed in each sample",
    "measured_sigma": "measured sigma, whole sign-off",
}
PARAMETERS = {
    "vdd": "supply",
    "temperature": "temperature",
    "amplifier_gain": "photoreceptor amplifier gain A",
    "zeta": "slope factor of M1",
    "coupling_capacitance": "coupling capacitance C_C",
    "dark_current": "dark current, kit junction and bench source",
    "follower_zeta": "slope factor of the follower",
    "follower_current": "follower current I_BSF",
    "follower_capacitance": "follower load C_LSF",
    "input_capacitance": "input capacitance C1",
    "feedback_capacitance": "feedback capacitance C2",
    "vx_capacitance": "total capacitance on vx",
    "differencer_load": "differencer load on vdiff",
    "differencer_current": "differencer current I_diff",
    "differencer_zeta": "slope factor of M6",
    "leak_current": "net current into vx",
    "release_step": "step left at vdiff by the release",
    "on_trip": "ON trip level at vdiff",
    "off_trip": "OFF trip level at vdiff",
    "on_drain_factor": "ON comparator drain factor",
    "on_slew_time": "ON comparator slew time",
    "on_latch_delay": "ON latch delay",
    "off_drain_factor": "OFF comparator drain factor",
    "off_slew_time": "OFF comparator slew time",
    "off_latch_delay": "OFF latch delay",
    "noise_current": "photocurrent of the noise run",
    "vsf_noise": "rms noise at vsf, whole .noise run",
    "fe_noise": "rms noise at vfe",
    "fe_noise_time": "time constant of the vfe noise",
    "sf_noise": "follower's own rms noise at vsf",
    "sf_noise_time": "time constant of the vsf noise",
}
PREFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")]
RIPPLE_REST = (13e-6, 15e-6)
RIPPLE_WINDOW = (15e-6, 215e-6)
PLOT_BYTES = 60_000


def number(value):
    return "0" if value == 0 else f"{value:.4g}"


# rows of a sign-off run

def worst(values, row):
    """The value nearest its limit (a lone max: the largest, a lone min: the smallest)."""
    low, high = row.get("min"), row.get("max")
    if not values:
        raise DatasheetError(f"row {row['name']}: no values to pick from")
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    if low is None:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(values, key=lambda value: min(value - low, high - value))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}{unit}"
    elif high is not None:
        text = f"at most {number(high)}{unit}"
    elif low is not None:
        text = f"at least {number(low)}{unit}"
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    return text + " (stretch)" * bool(row.get("stretch"))


def source_of(row, netlists, config):
    bench = row["figure"].split(".")[0]
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    drawn = any(cell.get("layout") for cell in config.get("cell", []))
    words = {"schematic": "schematic", "layout": "extracted layout",
             "configured": "extracted layout" if drawn else "schematic"}
    unknown = sorted(set(netlists) - set(words))
    if unknown:
        raise DatasheetError(f"row {row['name']}: unknown netlist {', '.join(unknown)}")
    return ", ".join(sorted({words[netlist] for netlist in netlists}))


def read_statuses(path):
    """The status column of a run's table.md, by the row's words; stretch rows are judged only there."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no table of the run")
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{shown(path)}: '{line}' is not a row of eight cells")
        statuses[cells[0]] = cells[7]
    return statuses


def row_entry(row, corners, values, items, config, path, statuses=None):
    """One row's figure at each of its corners, or the report's reason that it has none."""
    name = row["name"]
    expected = row.get("corners") or corners
    entry = {"name": name, "about": row.get("about", name), "limit": limit_text(row), "stretch": bool(row.get("stretch")),
             "corners": expected, "figures": {}, "detail": "", "source": "", "missing": None}
    item = items.get(name)
    found = [value for value in values if value[0] == name]
    if not found:
        if item is None or item.get("status") == "pass":
            raise DatasheetError(f"{shown(path)}: no value of row {name}, and the run's report gives no reason "
                                 "(the run may be older than the row: run make signoff)")
        entry["missing"] = item.get("text", "no figure")
        entry["pending"] = item.get("pending")
        entry["status"] = "open (pending)" if item.get("pending") else "failed"
        return entry

    by_corner, details, netlists = {}, set(), set()
    for _, where, value, unit, netlist in found:
        corner, conditions, detail = parse_where(where)
        if conditions:
            raise DatasheetError(f"{shown(path)}: row {name} at '{where}' comes from a sweep, not a sign-off run")
        if unit != row.get("unit", ""):
            raise DatasheetError(f"{shown(path)}: row {name} is in '{unit}', its limit in '{row.get('unit', '')}'")
        by_corner.setdefault(corner, []).append(value)
        details.add(detail.split(" ")[0] if detail.startswith("sample") else detail)
        netlists.add(netlist)
    lacking = [corner for corner in expected if corner not in by_corner]
    extra = [corner for corner in by_corner if corner not in expected]
    if lacking or extra:
        raise DatasheetError(f"{shown(path)}: row {name} has values at {', '.join(by_corner)}, not at {', '.join(expected)}")
    counts = {len(by_corner[corner]) for corner in expected}
    if details == {"sample"}:
        entry["detail"] = f"worst of {counts.pop()} samples a corner" if len(counts) == 1 else "worst of its samples"
    elif len(counts) > 1 or counts != {1}:
        raise DatasheetError(f"{shown(path)}: row {name} has more than one value at a corner")
    elif details != {""}:
        entry["detail"] = "; ".join(sorted(details))
    entry["figures"] = {corner: worst(by_corner[corner], row) for corner in expected}
    entry["source"] = source_of(row, netlists, config)
    if item is not None:
        entry["status"] = {"pass": "met"}.get(item.get("status"), "open (pending)" if item.get("pending") else "failed")
    elif row.get("stretch") and (statuses or {}).get(row.get("about", name)):
        entry["status"] = statuses[row.get("about", name)]
    else:
        raise DatasheetError(f"{shown(path)}: the report does not judge row {name}")
    return entry


def read_run(config_path, folder, row_files, root):
    config = load_config(config_path, root)
    corners = corner_names(config)
    values_path = root / folder / "spec" / "values.csv"
    values = read_values(values_path)
    report = read_report(root / folder / "report.json")
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    statuses = read_statuses(root / folder / "spec" / "table.md")
    groups = []
    for row_file in row_files:
        try:
            own = tomllib.loads((root / row_file).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{row_file}: cannot read its rows ({error})") from None
        groups.append((row_file, [row_entry(row, corners, values, items, config, values_path, statuses) for row in own]))
    return {"config": config_path, "config_table": config, "corners": corners, "values": values,
            "values_path": values_path, "date": file_date(values_path), "report": report, "groups": groups}


# error budget

def read_budget(path, corners):
    rows = read_table(path, {"corner": str, "term": str, "on_pct": float, "off_pct": float, "source": str},
                      "make budget")
    table = {}
    for row in rows:
        if row["corner"] not in corners:
            raise DatasheetError(f"{shown(path)}: corner '{row['corner']}' is not one of {', '.join(corners)}")
        if (row["term"], row["corner"]) in table:
            raise DatasheetError(f"{shown(path)}: {row['term']} appears twice at {row['corner']}")
        table[row["term"], row["corner"]] = row
    terms = list(dict.fromkeys(row["term"] for row in rows))
    for term in terms:
        lacking = [corner for corner in corners if (term, corner) not in table]
        if lacking:
            raise DatasheetError(f"{shown(path)}: {term} has no value at {', '.join(lacking)}")
    return terms, table


# model parameters

def scaled(unit, values):
    """A prefix for a row of values in unit, chosen by the largest magnitude."""
    if unit in ("", "C") or unit == "V" and max(abs(value) for value in values) >= 1:
        return 1.0, unit
    largest = max(abs(value) for value in values) or 1.0
    scale, prefix = PREFIXES[0]
    for candidate, name in PREFIXES:
        if largest >= candidate:
            scale, prefix = candidate, name
    return scale, prefix + unit


def read_parameters(corners, root):
    from model import parameters as parameter_file

    place, paths = parameter_files(corners, root)
    try:
        tables = {corner: parameter_file.load(path) for corner, path in paths.items()}
    except parameter_file.ParameterError as error:
        raise DatasheetError(f"model parameters: {error}") from None
    return place, paths, tables, parameter_file.FIELDS


# sweeps

def read_sweeps(root, corners, parameter_paths):
    folder = root / SWEEPS
    sweeps = {name: read_record(folder / f"{name}.json") for name in ("threshold", "latency", "ripple", "model")}
    threshold = read_table(folder / "threshold.csv", {"corner": str, "photocurrent_a": float, "window_us": float,
                                                      "top_pct": float, "on_pct": float, "off_pct": float, "netlist": str})
    latency = read_table(folder / "latency.csv", {"corner": str, "photocurrent_a": float, "step_to_a": float,
                                                  "window_us": float, "on_us": float, "netlist": str})
    model_latency = read_table(folder / "model_latency.csv", {"corner": str, "photocurrent_a": float,
                                                              "step_to_a": float, "model_us": float})
    scurve = read_table(folder / "scurve.csv", {"contrast_pct": float, "probability": float})
    ripple = read_table(folder / "ripple.csv", {"time_s": float, "vdiff_v": float, "vdd_v": float})
    for name, rows in (("threshold", threshold), ("latency", latency), ("model_latency", model_latency)):
        lacking = [corner for corner in corners if not any(row["corner"] == corner for row in rows)]
        if lacking:
            raise DatasheetError(f"{shown(folder / name)}.csv: nothing at {', '.join(lacking)}")
    digests = sweeps["model"]["runs"][0].get("parameter_digests", {})
    for corner, path in parameter_paths.items():
        if digests.get(corner) != digest(path):
            raise DatasheetError(f"the model sweep used other parameters than {shown(path)}: remove "
                                 "build/datasheet/model.json and run make datasheet-sweeps")
    return {"records": sweeps, "threshold": threshold, "latency": latency, "model_latency": model_latency,
            "scurve": scurve, "ripple": ripple}


def rest_level(time_s, vdiff, start, stop):
    """Time average of vdiff from start to stop, on the simulator's uneven time points."""
    import numpy

    inside = (time_s >= start) & (time_s <= stop)
    if inside.sum() < 2:
        raise DatasheetError(f"the waveform has fewer than two points from {start * 1e6:g} us to {stop * 1e6:g} us")
    t, v = time_s[inside], vdiff[inside]
    return float(numpy.sum((v[1:] + v[:-1]) / 2 * numpy.diff(t)) / (t[-1] - t[0]))


def peak_excursion(time_s, vdiff, rest, start, stop):
    import numpy

    inside = (time_s >= start) & (time_s <= stop)
    if not inside.any():
        raise DatasheetError("the waveform has no point in the ripple window")
    return float(numpy.max(numpy.abs(vdiff[inside] - rest)))


def agreement_pct(model, transistors):
    """Magnitude of the model's error against the transistors, in percent."""
    if not transistors > 0:
        raise DatasheetError(f"transistor latency {transistors} us is not positive")
    return abs(model - transistors) / transistors * 100


# plots

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 8.5, "legend.fontsize": 7})
    figure, axes = pyplot.subplots(rows, 1, figsize=(6, 4), dpi=100, squeeze=False)
    return pyplot, figure, [axis[0] for axis in axes]


def save(pyplot, figure, path):
    from PIL import Image

    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)

    # 128 colours keep each plot near 15 kB, where full colour takes 50 kB
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=128)
    small.save(path, optimize=True)
    if path.stat().st_size > PLOT_BYTES:
        raise DatasheetError(f"{shown(path)} takes {path.stat().st_size} bytes, more than {PLOT_BYTES}")


def plot_thresholds(rows, path, title):
    from matplotlib.ticker import EngFormatter

    pyplot, figure, (axes,) = new_figure()
    for corner, colour in COLOURS.items():
        chosen = chosen_thresholds(rows, corner)
        if not chosen:
            continue
        currents = [row["photocurrent_a"] for row in chosen]
        axes.plot(currents, [row["on_pct"] for row in chosen], "o-", color=colour, markersize=3, label=f"ON, {corner}")
        axes.plot(currents, [row["off_pct"] for row in chosen], "s--", color=colour, markersize=3, label=f"OFF, {corner}")
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(EngFormatter(unit="A"))
    axes.set_xlabel("photocurrent before the step")
    axes.set_ylabel("threshold (% of the photocurrent)")
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(ncol=3)
    save(pyplot, figure, path)


def chosen_thresholds(rows, corner):
    """At each light the longest window that was run."""
    best = {}
    for row in rows:
        if row["corner"] != corner:
            continue
        kept = best.get(row["photocurrent_a"])
        if kept is None or row["window_us"] > kept["window_us"]:
            best[row["photocurrent_a"]] = row
    return [best[current] for current in sorted(best)]


def plot_latency(transistors, model, path, title):
    from matplotlib.ticker import EngFormatter, FuncFormatter

    pyplot, figure, (axes,) = new_figure()
    for corner, colour in COLOURS.items():
        mine = sorted((row for row in transistors if row["corner"] == corner), key=lambda row: row["photocurrent_a"])
        theirs = sorted((row for row in model if row["corner"] == corner), key=lambda row: row["photocurrent_a"])
        if mine:
            axes.plot([row["photocurrent_a"] for row in mine], [row["on_us"] for row in mine], "o", color=colour,
                      markersize=4, label=f"transistors, {corner}")
        if theirs:
            axes.plot([row["photocurrent_a"] for row in theirs], [row["model_us"] for row in theirs], "-",
                      color=colour, linewidth=1, label=f"model, {corner}")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.xaxis.set_major_formatter(EngFormatter(unit="A"))
    for formatter in (axes.yaxis.set_major_formatter, axes.yaxis.set_minor_formatter):
        formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("photocurrent I before a step to 2I")
    axes.set_ylabel("latency to the ON request (us)")
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(ncol=2)
    save(pyplot, figure, path)


def plot_scurve(rows, threshold_pct, path, title):
    pyplot, figure, (axes,) = new_figure()
    axes.plot([row["contrast_pct"] for row in rows], [row["probability"] for row in rows], "o-", markersize=3)
    axes.axhline(0.5, color="grey", linewidth=0.6)
    axes.axvline(threshold_pct, color="grey", linewidth=0.6)
    axes.set_xlabel("contrast step (%)")
    axes.set_ylabel("ON fire probability")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    save(pyplot, figure, path)


def plot_ripple(time_s, vdiff, vdd, rest, threshold_mv, path, title):
    import numpy

    pyplot, figure, (top, bottom) = new_figure(2)
    window = (time_s >= RIPPLE_WINDOW[0]) & (time_s <= RIPPLE_WINDOW[1])
    top.plot(time_s[window] * 1e6, (vdiff[window] - rest) * 1e3, linewidth=0.4, rasterized=True)
    for sign in (1, -1):
        top.axhline(sign * threshold_mv / 2, color="tab:red", linewidth=0.8, linestyle="--")
    top.set_ylabel("vdiff from rest (mV)")
    top.set_xlabel("time (us)")
    top.set_title(title)
    top.grid(True, linewidth=0.3)

    middle = (RIPPLE_WINDOW[0] + RIPPLE_WINDOW[1]) / 2
    zoom = (time_s >= middle) & (time_s <= middle + 3e-6)
    supply = numpy.mean(vdd[window])
    bottom.plot(time_s[zoom] * 1e6, (vdd[zoom] - supply) * 1e3, color="grey", linewidth=0.8, label="vdd from its mean")
    bottom.plot(time_s[zoom] * 1e6, (vdiff[zoom] - rest) * 1e3, color="tab:blue", linewidth=0.8, label="vdiff from rest")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(loc="upper right")
    save(pyplot, figure, path)


def plot_leak(entry, limits, path, title):
    pyplot, figure, (axes,) = new_figure()
    corners = entry["corners"]
    figures = [entry["figures"][corner] for corner in corners]
    bars = axes.bar(corners, figures, color=[COLOURS.get(corner, "grey") for corner in corners], width=0.5)
    for bar, value in zip(bars, figures):
        axes.annotate(f"{value:.3g} Hz", (bar.get_x() + bar.get_width() / 2, value), ha="center", va="bottom",
                      xytext=(0, 2), textcoords="offset points")
    for (label, value), style in zip(limits, ("--", ":")):
        axes.axhline(value, color="grey", linestyle=style, linewidth=0.8, label=label)
    axes.set_ylabel("leak events at 100 pA (Hz)")
    axes.set_title(title)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="upper left")
    save(pyplot, figure, path)


# text

def list_table(headers, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [headers] + rows:
        for index, cell in enumerate(row):
            lines.append((("   * - " if index == 0 else "     - ") + str(cell)).rstrip())
    return "\n".join(lines) + "\n"


def section(title, underline="-"):
    return f"{title}\n{underline * len(title)}\n"


def results_table(entries, corners):
    rows = []
    for entry in entries:
        about = entry["about"][0].upper() + entry["about"][1:]
        if entry["detail"]:
            about += f", {entry['detail']}"
        cells = [f"{about} (``{entry['name']}``)", entry["limit"]]
        if entry["missing"] is not None:
            cells += ["not measured" if corner in entry["corners"] else "" for corner in corners]
        else:
            cells += [number(entry["figures"][corner]) if corner in entry["corners"] else "" for corner in corners]
        cells += [entry["source"], entry["status"]]
        rows.append(cells)
    return list_table(["Row", "Limit", *corners, "Source", "Status"], rows, [34, 14, 8, 8, 8, 14, 14])


def find_entry(run, name):
    for _, entries in run["groups"]:
        for entry in entries:
            if entry["name"] == name:
                return entry
    raise DatasheetError(f"{run['config']} has no row {name}")


def fixture_biases(root):
    path = root / "benches" / "fixture.sp"
    try:
        text = path.read_text()
    except OSError:
        raise DatasheetError(f"{shown(path)}: no column fixture") from None
    biases = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            biases.update({name: parse_number(value) for name, value in re.findall(r"(i_\w+)=(\S+)", line)})
    wanted = ["i_pr", "i_sf", "i_diff", "i_on", "i_off"]
    lacking = [name for name in wanted if name not in biases]
    if lacking:
        raise DatasheetError(f"{shown(path)}: no {', '.join(lacking)}")
    return biases


def gather_inputs(root):
    """The sign-off runs, the budget and the model's parameters, which the sweeps do not make."""
    runs = [read_run(config, folder, files, root) for config, folder, files in CONFIGS]
    corners = runs[0]["corners"]
    budget_terms, budget = read_budget(root / BUDGET, corners)
    place, parameter_paths, parameters, fields = read_parameters(corners, root)
    return runs, budget_terms, budget, place, parameter_paths, parameters, fields


def deck_value(path, name, root):
    """One .param of a deck as a number."""
    parameters = deck_parameters(path, root)
    if name not in parameters:
        raise DatasheetError(f"{path}: no .param {name}")
    return parse_number(parameters[name])


def gather(root):
    """Everything the datasheet shows, read and checked before any file is written."""
    import numpy

    runs, budget_terms, budget, place, parameter_paths, parameters, fields = gather_inputs(root)
    pixel, drawn = runs
    corners = pixel["corners"]
    sweeps = read_sweeps(root, corners, parameter_paths)
    if not (root / "doc" / "pixel_layout.png").is_file():
        raise DatasheetError("doc/pixel_layout.png is missing (make picture)")
    area = drawn["report"].get("figures", {}).get("pixel.area_um2")
    if area is None:
        raise DatasheetError(f"{CONFIGS[1][1]}/report.json: no pixel.area_um2")

    ripple_record = sweeps["records"]["ripple"]["runs"][0]
    columns = {name: numpy.array([row[name] for row in sweeps["ripple"]]) for name in ("time_s", "vdiff_v", "vdd_v")}
    rest = rest_level(columns["time_s"], columns["vdiff_v"], *RIPPLE_REST)
    excursion_mv = peak_excursion(columns["time_s"], columns["vdiff_v"], rest, *RIPPLE_WINDOW) * 1e3
    if abs(excursion_mv - ripple_record["excursion_mv"]) > 0.05 * ripple_record["excursion_mv"] + 0.1:
        raise DatasheetError(f"the ripple waveform peaks {excursion_mv:.2f} mV from rest, the run printed "
                             f"{ripple_record['excursion_mv']:.2f} mV")

    leak = find_entry(pixel, "leak_rate")
    if leak["missing"] is not None:
        raise DatasheetError(f"{shown(pixel['values_path'])}: no leak_rate figure")
    leak_limits = [(find_entry(pixel, name)["limit"], row["max"]) for name in ("leak_rate", "leak_rate_stretch")
                   for row in pixel["config_table"]["spec"] if row["name"] == name]

    model_index = {(row["corner"], row["photocurrent_a"]): row["model_us"] for row in sweeps["model_latency"]}
    errors = {}
    for row in sweeps["latency"]:
        key = (row["corner"], row["photocurrent_a"])
        if key in model_index:
            errors.setdefault(row["corner"], []).append(agreement_pct(model_index[key], row["on_us"]))

    return {"root": root, "runs": runs, "pixel": pixel, "drawn": drawn, "corners": corners,
            "budget_terms": budget_terms, "budget": budget, "place": place, "parameter_paths": parameter_paths,
            "parameters": parameters, "fields": fields, "sweeps": sweeps, "biases": fixture_biases(root),
            "latency_deck": deck_parameters("benches/latency.sp", root),
            "startup_hold_us": deck_value("benches/startup.sp", "t_hold", root) * 1e6, "area": area,
            "ripple": columns,
            "rest": rest, "leak": leak, "leak_limits": leak_limits, "errors": errors}


def write(root):
    data = gather(root)
    doc = root / "doc"
    pixel, drawn, corners = data["pixel"], data["drawn"], data["corners"]
    sweeps = data["sweeps"]
    records = sweeps["records"]
    sweep_date = {name: record["started"].split(" ")[0] for name, record in records.items()}
    pixel_run = f"signoff run signoff/pixel.toml, {pixel['date']}"
    drawn_run = f"signoff run signoff/pixel_layout.toml, {drawn['date']}"
    biases = data["biases"]
    text = []
    add = text.append

    # the pixel
    add(f".. generated by datasheet/datasheet.py (make datasheet) from {pixel_run}, {drawn_run}, make budget and "
        "make datasheet-sweeps; edit the generator, not this file\n")
    add(section("nikta pixel", "="))
    add("nikta is a temporal-contrast (event-vision) pixel for SKY130, delivered as hard IP for an automotive "
        "and industrial event camera. A photoreceptor with a low-threshold feedback transistor around a "
        "common-source amplifier turns the photodiode current into a logarithmic voltage (vfe), which an NMOS "
        "source follower buffers (vsf). A switched-capacitor differencer of gain C1/C2 compares vsf with its "
        "level at the last reset, and ON and OFF comparators detect a rise or fall of about 20% in light. A "
        "crossing sets the event latch, which raises req_on or req_off and holds the differencer in reset "
        "until the readout logic asserts ack. Every pfet current source is regenerated inside the pixel from "
        "an nfet bias referred to vss, with its gate held to vdd by a MIM capacitor, so 50 mV of digital ripple "
        "on the shared supply gives no false event. The drawn pixel is one rectangle of "
        f"{number(data['area'])} um2 ({number(math.sqrt(data['area']))} um square) that tiles in a column.\n")

    # ports
    add(section("Ports"))
    add(list_table(["Pin", "Direction", "Description"], [
        ["``vdd``, ``vss``", "supply", "supply shared with the readout logic, and quiet ground (met1 rails at the "
                                       "top and bottom edges)"],
        ["``pd``", "analog", "photodiode cathode, anode at vss (met1 at the left edge)"],
        ["``pr_bias``", "bias", f"nfet gate voltage for the photoreceptor reference "
                                f"({number(biases['i_pr'] * 1e9)} nA, mirrored 1:4 to Ib)"],
        ["``sf_bias``", "bias", f"nfet gate voltage for the follower current ({number(biases['i_sf'] * 1e9)} nA)"],
        ["``diff_bias``", "bias", f"nfet gate voltage for the differencer current "
                                  f"({number(biases['i_diff'] * 1e9)} nA)"],
        ["``on_bias``, ``off_bias``", "bias", f"nfet gate voltages for the comparator currents "
                                              f"({number(biases['i_on'] * 1e9)} nA and "
                                              f"{number(biases['i_off'] * 1e9)} nA), which set the thresholds"],
        ["``req_on``, ``req_off``", "output", "event requests, active high, latched"],
        ["``ack``", "input", "acknowledge, active high, which clears a request once its comparator is idle and "
                             "holds the differencer in reset while high"],
    ], [20, 12, 68]))
    add("The bias pins, ack, req_on and req_off run as vertical met2 column lines through the cell. In the "
        "testbenches each bias comes from a diode-connected nfet_01v8 of the pixel's sink size carrying the "
        "current above, with 5 fF of column wire. req_on, req_off and ack see 50 fF of column wire, and ack is "
        "driven through 1 kohm with 200 ps edges. The photodiode on pd is the kit junction "
        "sky130_fd_pr__photodiode, 10 um by 10 um, with the photocurrent and dark current as sources.\n")

    # operating conditions
    add(section("Operating conditions"))
    by_name = {corner["name"]: corner for corner in pixel["config_table"]["corner"]}
    typical = by_name.get("tt")
    if typical is None:
        raise DatasheetError(f"{pixel['config']}: no tt corner")
    supplies = [corner["vdd"] for corner in by_name.values()]
    temperatures = [corner["temp"] for corner in by_name.values()]
    add(list_table(["Condition", "Minimum", "Typical", "Maximum", "Unit"], [
        ["Supply vdd", number(min(supplies)), number(typical["vdd"]), number(max(supplies)), "V"],
        ["Temperature", number(min(temperatures)), number(typical["temp"]), number(max(temperatures)), "C"],
        ["Photocurrent, on top of the dark current", "0.02", "", "10", "nA"],
        ["Supply ripple, square, 1 MHz, 1 ns edges, behind 10 ohm", "", "", "50", "mV peak to peak"],
        ["Reset hold after a request falls (ack high)", "12", "", "", "us"],
        ["Reset (rst) hold at power-up, after vdd reaches 1.62 V", number(data["startup_hold_us"]), "", "", "us"],
    ], [46, 12, 12, 12, 18]))
    add("Every figure holds for the benches' photodiode, the kit junction sky130_fd_pr__photodiode of 10 um by "
        "10 um. A larger photodiode adds capacitance inside the photoreceptor's loop and lowers its phase margin "
        "at high light, and no larger photodiode has been run.\n")
    add("At power-up every regenerated pfet gate rises with vdd through its hold, and a start-up path pulls the "
        "comparator and differencer load gates down while a copy of the ON load's diode carries less than half "
        "its sink current. The photoreceptor then settles at the light's own pace, so rst must stay high for the "
        "hold above after vdd reaches 1.62 V, and the readout logic holds ack 12 us more. The hold was chosen from "
        "startup_threshold's searches on the extracted pixel at 100 pA with holds of 40 us to 150 us, run by hand "
        "on 2026-12-21 (the README gives them). At lower light the photoreceptor settles more slowly and the hold "
        "grows, which has not been run.\n")
    add("The sign-off runs every row at the three corners below. The passives take the corner named, and the "
        "bench photodiode's dark current source adds to the kit junction's own current.\n")
    add(list_table(["Corner", "Devices", "Resistors and MIM", "vdd (V)", "Temperature (C)", "Dark current source (A)"],
                   [[name, corner.get("process", ""), corner.get("res", "typical"), number(corner["vdd"]),
                     number(corner["temp"]), number(corner.get("params", {}).get("idark", 0))]
                    for name, corner in by_name.items()], [12, 12, 18, 12, 18, 28]))

    # results
    add(section("Results"))
    verdicts = []
    for run, name in ((pixel, pixel_run), (drawn, drawn_run)):
        failing = [f"{check} ({entry['status']}: "
                   + "; ".join(f"{item['name']}, {item['text']}" for item in entry["items"] if item["status"] != "pass")
                   + ")"
                   for check, entry in run["report"]["checks"].items()
                   if check != "spec" and entry["status"] not in ("pass", "n/a")]
        sentence = f"The verdict of {name} was {run['report']['verdict']}"
        sentence += (", and these checks other than the rows did not pass: " + "; ".join(failing) + ".") if failing else "."
        verdicts.append(sentence)
    add(f"Every figure below was read from the last whole sign-off runs, {pixel_run} "
        f"({shown(pixel['values_path'])}) and {drawn_run} ({shown(drawn['values_path'])}). Whole-pixel "
        "benches simulate the drawn pixel's extraction (Magic, capacitance only) and block benches the block "
        "schematics with their estimated wire loads, as the source column says. Each figure is the value "
        "nearest the limit at that corner, and a blank cell is a corner at which the row is not judged. "
        + " ".join(verdicts) + "\n")
    missing = []
    for run in data["runs"]:
        for row_file, entries in run["groups"]:
            if not entries:
                continue
            add(section(f"{GROUPS.get(row_file, row_file)} ({row_file})", "~"))
            add(results_table(entries, corners))
            missing += [entry for entry in entries if entry["missing"] is not None]
    if missing:
        add("These rows have no figure in the runs above:\n")
        for entry in missing:
            reason = f" It stands in signoff/pending: {entry['pending']}." if entry.get("pending") else ""
            add(f"- ``{entry['name']}``: {entry['missing']}.{reason}")
        add("")

    # physical verification
    checks = drawn["report"]["checks"]
    add(section("Physical verification"))
    rows = []
    for check, words in (("drc", "DRC, KLayout deck and Magic"), ("lvs", "LVS, Magic and netgen"),
                         ("pex", "extraction, capacitance only")):
        entry = checks.get(check)
        if entry is None:
            raise DatasheetError(f"{drawn['config']} report: no {check} check")
        rows.append([words, entry["status"], "; ".join(item["text"] for item in entry["items"]) or "no item"])
    add(f"From {drawn_run}.\n")
    add(list_table(["Check", "Status", "Result"], rows, [30, 12, 58]))
    wiring = drawn["report"].get("figures", {}).get("pixel.wiring_fF")
    if wiring is not None:
        add(f"The extraction holds {number(wiring)} fF of wiring capacitance in the pixel.\n")

    # thresholds against light
    add(section("Thresholds against light"))
    threshold_rows = sweeps["threshold"]
    windows = sorted({row["window_us"] for row in threshold_rows})
    tops = sorted({row["top_pct"] for row in threshold_rows})
    dim = sorted({row["photocurrent_a"] for row in threshold_rows if row["window_us"] == windows[-1]})
    comparison = []
    for corner in corners:
        for current in dim:
            pair = {row["window_us"]: row for row in threshold_rows
                    if row["corner"] == corner and row["photocurrent_a"] == current}
            if len(pair) > 1:
                short, long = pair[min(pair)], pair[max(pair)]
                comparison.append([corner, number(current * 1e12), number(short["on_pct"]), number(long["on_pct"]),
                                   number(short["off_pct"]), number(long["off_pct"])])
    if len(windows) > 1:
        lights = " and ".join(number(current * 1e12) + " pA" for current in dim)
        windows_text = (f" The points at {lights} were judged within {number(windows[-1])} us (t_judge) and searched "
                        f"up to {number(tops[-1])}% (at most 96% for OFF). The others use the sign-off's "
                        f"{number(windows[0])} us window and {number(tops[0])}% search.")
        if comparison:
            windows_text += " The table shows what the shorter window gives at low light."
    else:
        windows_text = f" Every point was judged within {number(windows[0])} us."
    add("The threshold bench finds each threshold by bisection of the step size from a settled, reset pixel, "
        "ten trials a polarity, each judged within a window after the step. Contrast is counted on the "
        "photocurrent alone, so the thresholds rise at low light where the kit photodiode's own junction "
        "current is large against the light (ff, 85 C)." + windows_text + "\n")
    if comparison:
        short, long = number(windows[0]), number(windows[-1])
        add(list_table(["Corner", "Light (pA)", f"ON, {short} us (%)", f"ON, {long} us (%)", f"OFF, {short} us (%)",
                        f"OFF, {long} us (%)"], comparison, [12, 14, 18, 18, 19, 19]))
    add(f".. figure:: datasheet_threshold.png\n\n   ON (solid) and OFF (dashed) thresholds against photocurrent at "
        f"each corner, extracted pixel ({'; '.join(records['threshold']['commands'])}; {sweep_date['threshold']}).\n")

    # latency against light
    add(section("Latency against light"))
    deck = data["latency_deck"]
    delay = (parse_number(deck["t_step"]) - parse_number(deck["t_release"])) * 1e6
    latency_windows = sorted({row["window_us"] for row in sweeps["latency"]})
    spread = "; ".join(f"{max(values):.1f}% at {corner}" for corner, values in data["errors"].items())
    add(f"The latency bench steps the light from I to 2I {number(delay)} us after the pixel is released and times "
        f"the ON request's crossing of vdd/2, within a {'/'.join(number(window) for window in latency_windows)} us "
        "window (t_judge). The model runs the same step with the parameters of each corner "
        f"(model.pixel.step_latency). Its largest error against the transistors over the sweep is {spread}.\n")
    add(f".. figure:: datasheet_latency.png\n\n   Latency from a step of I to 2I to the ON request, extracted pixel "
        f"(points, {len(records['latency']['commands'])} runs of signoff sim latency with --at iph0, iph1 and "
        f"t_judge, {sweep_date['latency']}) and model (lines, parameters from {records['model']['runs'][0]['parameters']}, "
        f"{sweep_date['model']}).\n")

    # S-curve
    add(section("S-curve"))
    scurve = records["model"]["runs"][0]["scurve"]
    light = number(scurve["current_a"] * 1e12)
    add(f"The model, with its AR(1) noise matched to the .noise run, fires ON within 100 us of a step from {light} pA "
        f"with the probability below ({scurve['trials']} trials a contrast, seed {scurve['seed']}, as make scurve "
        f"IPH={light}p runs it). The probability crosses 50% at {scurve['threshold_pct']:.2f}% contrast. The devices "
        "are silent in a transient, so this spread is the model's estimate and the transistor runs do not show it.\n")
    add(f".. figure:: datasheet_scurve.png\n\n   ON fire probability against contrast at {light} pA, "
        f"{scurve['corner']}, model ({sweep_date['model']}).\n")

    # supply ripple
    add(section("Supply ripple"))
    ripple = records["ripple"]["runs"][0]
    add(f"At {ripple['corner']} the ripple bench first finds that corner's threshold at vdiff "
        f"({number(ripple['threshold_mv'])} mV), then runs 200 us of 50 mV, 1 MHz square ripple on vdd with 100 pA "
        f"of static light. vdiff moved at most {number(ripple['excursion_mv'])} mV from its rest level "
        f"({number(ripple['excursion_pct'])}% of the threshold, against 50%) and the run counted "
        f"{number(ripple['events'])} events. The dashed lines mark half the threshold. The waveform is the deck's "
        "own wrdata of v(xdut.vdiff) and v(vdd) in the same run.\n")
    add(f".. figure:: datasheet_ripple.png\n\n   vdiff from its rest level over the 200 us of ripple (top) and over "
        f"3 us with the supply (bottom), extracted pixel at {ripple['corner']} ({records['ripple']['commands'][0]}; "
        f"{sweep_date['ripple']}).\n")

    # leak rate
    add(section("Leak rate"))
    leak = data["leak"]
    typical_leak = find_entry(pixel, "leak_rate_typical")
    add("vx floats between resets, so its junction current ramps vdiff and fires events with no change of "
        "light. The leak bench releases the pixel at 100 pA, takes the drift of vdiff from 300 us to 600 us after "
        "the release with gmin at 1e-18 S, and divides the threshold at vdiff by it. The rate is "
        + ", ".join(f"{number(leak['figures'][corner])} Hz at {corner}" for corner in leak["corners"])
        + f", against {leak['limit']} at every corner and {typical_leak['limit']} at tt.\n")
    add(f".. figure:: datasheet_leak.png\n\n   Leak event rate at each corner, {leak['source']} (row leak_rate of "
        f"{pixel_run}).\n")

    # error budget
    add(section("Error budget"))
    budget_path = root / BUDGET
    budget = data["budget"]
    add(f"The untrimmed threshold error, one sigma in contrast (%), from make budget ({shown(budget_path)}, "
        f"{file_date(budget_path)}).\n")
    rows = [[BUDGET_TERMS.get(term, term.replace("_", " "))]
            + [number(budget[term, corner]["on_pct"]) for corner in corners]
            + [number(budget[term, corner]["off_pct"]) for corner in corners]
            + [budget[term, corners[0]]["source"]] for term in data["budget_terms"]]
    add(list_table(["Term", *(f"ON {corner}" for corner in corners), *(f"OFF {corner}" for corner in corners),
                    "Source"], rows, [26, 7, 7, 7, 7, 7, 7, 32]))

    # model parameters
    add(section("Model parameters"))
    add("The behavioural model takes these parameters from block runs of the schematics at each corner "
        f"({data['place']}: " + ", ".join(shown(path) for path in data["parameter_paths"].values()) + ").\n")
    rows = []
    for name, (unit, _) in data["fields"].items():
        values = [data["parameters"][corner][name] for corner in corners]
        scale, unit_shown = scaled(unit, values)
        rows.append([f"``{name}``", PARAMETERS.get(name, ""), unit_shown] + [number(value / scale) for value in values])
    add(list_table(["Parameter", "Meaning", "Unit", *corners], rows, [24, 40, 8, 9, 9, 9]))

    # layout
    add(section("Layout"))
    add("The pixel is drawn in Magic from the kit's device generators (make layout). The capacitors fill met3 and "
        "met4 over the transistors, with C1 and C2 in one common-centroid array of unit cap_mim_m3_1 squares and "
        "C2 at its centre. No digital or column line runs under C1, C2 or C_C.\n")
    add(".. figure:: pixel_layout.png\n\n   The drawn pixel, from build/layout/pixel.gds (make picture).\n")

    # runs behind the plots
    add(section("Runs behind the plots"))
    add("make datasheet-sweeps runs these on two cores and writes their results under build/datasheet/, where "
        "the generator reads them back.\n")
    add(list_table(["Sweep", "Commands", "Started", "Run time"],
                   [[name, "; ".join(f"``{command}``" for command in record["commands"]), record["started"],
                     f"{record['seconds'] / 60:.1f} min"] for name, record in records.items()], [12, 62, 14, 12]))

    # plots, then the text
    plot_thresholds(threshold_rows, doc / "datasheet_threshold.png",
                    f"Thresholds, extracted pixel (signoff sim threshold, {sweep_date['threshold']})")
    plot_latency(sweeps["latency"], sweeps["model_latency"], doc / "datasheet_latency.png",
                 f"Latency, I to 2I: extracted pixel (points), model (lines), {sweep_date['latency']}")
    plot_scurve(sweeps["scurve"], scurve["threshold_pct"], doc / "datasheet_scurve.png",
                f"S-curve at {light} pA, {scurve['corner']} (model, {scurve['trials']} trials a point, "
                f"seed {scurve['seed']}, {sweep_date['model']})")
    plot_ripple(data["ripple"]["time_s"], data["ripple"]["vdiff_v"], data["ripple"]["vdd_v"], data["rest"],
                ripple["threshold_mv"], doc / "datasheet_ripple.png",
                f"vdiff under 50 mV ripple, {ripple['corner']}, extracted pixel (signoff sim ripple, "
                f"{sweep_date['ripple']})")
    plot_leak(leak, data["leak_limits"], doc / "datasheet_leak.png",
              f"Leak events at 100 pA, {leak['source']} ({pixel_run})")
    (doc / "datasheet.rst").write_text("\n".join(text))
    return doc / "datasheet.rst"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=pathlib.Path, default=ROOT, help="the project's root")
    parser.add_argument("--inputs", action="store_true",
                        help="only check the sign-off runs, the budget and the model's parameters")
    options = parser.parse_args(arguments)
    try:
        if options.inputs:
            gather_inputs(options.root)
            print("the sign-off runs, the budget and the model's parameters are in place")
            return 0
        path = write(options.root)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"written {shown(path)} and its plots in {shown(path.parent)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
