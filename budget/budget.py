import argparse
import csv
import datetime
import json
import math
import os
import pathlib
import re
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pixel.limits.toml"
KIT_CAPACITORS = "sky130A/libs.tech/combined/continuous/models_capacitors.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"

NOMINAL_FIGURES = ("on_trip_mv", "off_trip_mv", "injection_mv", "closed_gain", "closed_tau_us")
SAMPLE_FIGURES = ("on_trip_mv", "off_trip_mv", "injection_mv", "closed_gain")
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.MULTILINE | re.IGNORECASE)
FIGURE = re.compile(r"^(?:const\.)?([a-z][a-z0-9_]*) = (\S+)\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

TERMS = (
    ("comparator_offset", "comparator offset"),
    ("reset_injection", "reset charge injection"),
    ("capacitor_ratio", "capacitor ratio (closed-loop gain)"),
    ("noise", "noise (.noise estimate)"),
    ("mismatch_rss", "mismatch terms, root sum square"),
    ("total_rss", "all four terms, root sum square"),
    ("mismatch_per_sample", "mismatch summed in each sample"),
    ("measured_sigma", "measured sigma, whole sign-off"),
)
MISMATCH_TERMS = ("comparator_offset", "reset_injection", "capacitor_ratio")
BUDGET_TERMS = MISMATCH_TERMS + ("noise",)


class BudgetError(Exception):
    pass


# arithmetic

def contrast_per_mv(contrast, trip_mv):
    """Threshold contrast in percent per mV at vdiff, from ln(1 + C) proportional to the
    trip; contrast is signed, negative for OFF."""
    if not -1 < contrast or contrast == 0:
        raise BudgetError(f"contrast {contrast} has no logarithm to scale")
    if not trip_mv > 0:
        raise BudgetError(f"trip level {trip_mv} mV is not positive")
    return 100 * abs((1 + contrast) * math.log(1 + contrast)) / trip_mv


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def sigma(values):
    if len(values) < 2:
        raise BudgetError(f"a spread needs two samples or more, not {len(values)}")
    return statistics.stdev(values)


def largest(entries):
    """The (value, label) pair with the largest value."""
    if not entries:
        raise BudgetError("nothing to compare")
    return max(entries, key=lambda entry: entry[0])


# run folders

def read_figures(path, names):
    """The named figures that one run printed, each exactly once."""
    if not path.is_file():
        raise BudgetError(f"{path}: no run log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BudgetError(f"{path}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}: '{line.strip()}' is not finite")
        if match.group(1) in found:
            raise BudgetError(f"{path}: {match.group(1)} is printed more than once")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)} (did the run fail?)")
    return found


def trip_runs(folder, corner, samples):
    bench = folder / "spec" / "comparator_trip"
    nominal = read_figures(bench / corner / "run.log", NOMINAL_FIGURES)
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    numbers = sorted(int(match.group(1)) for match in
                     (pattern.match(path.name) for path in bench.glob(f"{corner}_sample_*")) if match)
    if len(numbers) != samples:
        raise BudgetError(f"{bench}: {len(numbers)} samples at {corner}, not {samples}")
    drawn = [read_figures(bench / f"{corner}_sample_{number}" / "run.log", SAMPLE_FIGURES)
             for number in numbers]
    seeds = [run_seed(bench / f"{corner}_sample_{number}" / "run.sp") for number in numbers]
    return nominal, drawn, seeds


def run_seed(path):
    if not path.is_file():
        raise BudgetError(f"{path}: no deck to read the mismatch seed from")
    match = SEED.search(path.read_text(errors="replace"))
    if not match:
        raise BudgetError(f"{path}: no seed option")
    return int(match.group(1))


def noise_runs(folder, corner):
    sf_mv = read_figures(folder / "spec" / "noise" / corner / "run.log", ("sf_mv",))["sf_mv"]
    vx_mv = read_figures(folder / "spec" / "reset_noise" / corner / "run.log", ("vx_mv",))["vx_mv"]
    return sf_mv, vx_mv


def read_values(path):
    if not path.is_file():
        raise BudgetError(f"{path}: no values file; the whole sign-off (make signoff) writes it")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise BudgetError(f"{path}: the first line is not '{','.join(VALUES_HEADER)}'")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise BudgetError(f"{path}, line {number}: {len(row)} fields, not {len(VALUES_HEADER)}")
    return rows[1:]


def find_value(rows, path, row_name, where):
    """(value, netlist, where) of the one row whose place is where, or starts with 'where, '."""
    hits = [row for row in rows if row[0] == row_name and (row[1] == where or row[1].startswith(where + ", "))]
    if not hits:
        raise BudgetError(f"{path}: no {row_name} row at {where}")
    if len(hits) > 1:
        raise BudgetError(f"{path}: {len(hits)} {row_name} rows at {where}")
    name, place, text, _, netlist = hits[0]
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{path}: {name} at {place} reads '{text}', not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{path}: {name} at {place} is not finite")
    return value, netlist, place


def signoff_run(folder, corners):
    """Nominal thresholds and measured sigma of the last whole sign-off, with its name."""
    values_path = folder / "spec" / "values.csv"
    rows = read_values(values_path)
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BudgetError(f"{report_path}: no verdict to name the run by ({error})") from None
    if verdict == "PARTIAL":
        raise BudgetError(f"{report_path}: a partial run (--only), not a whole sign-off")
    written = datetime.datetime.fromtimestamp(values_path.stat().st_mtime, datetime.timezone.utc)
    figures = {}
    for corner in corners:
        entry = {}
        for key, row_name in (("on_pct", "threshold_on"), ("off_pct", "threshold_off"),
                              ("sigma_on", "threshold_sigma_on"), ("sigma_off", "threshold_sigma_off")):
            entry[key], entry[key + "_netlist"], entry[key + "_where"] = find_value(rows, values_path, row_name, corner)
        for key in ("on_pct", "off_pct"):
            if not 0 < entry[key] < 100:
                raise BudgetError(f"{values_path}: {key} {entry[key]} at {corner} is no threshold in percent")
        figures[corner] = entry
    netlists = {figures[corner][key] for corner in corners for key in ("sigma_on_netlist", "sigma_off_netlist")}
    if len(netlists) != 1:
        raise BudgetError(f"{values_path}: the sigma rows come from {len(netlists)} kinds of netlist")
    netlist = netlists.pop()
    counts = {figures[corner]["sigma_on_where"].partition(", ")[2] for corner in corners}
    name = report.get("name", folder.name)
    description = (f"whole sign-off of {name} in {shown(folder)}, {' and '.join(sorted(counts))} a corner on "
                   f"{netlist_words(netlist)} (verdict {verdict}, values written {written:%Y-%m-%d %H:%M} UTC)")
    return figures, description, netlist


def run_netlist(folder, row_name, corner):
    path = folder / "spec" / "values.csv"
    return find_value(read_values(path), path, row_name, corner)[1]


def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def netlist_words(netlist):
    return {"configured": "the configured netlist, the drawn pixel's extraction",
            "schematic": "the schematics"}.get(netlist, netlist)


def netlist_kind(netlist):
    return {"configured": "extracted"}.get(netlist, netlist)


def mim_mismatch(path):
    """Whether the kit's MIM subcircuit draws a mismatch term in Monte Carlo runs."""
    if not path.is_file():
        raise BudgetError(f"{path}: no capacitor models of the kit")
    match = re.search(rf"^\.subckt\s+{MIM}\b(.*?)^\.ends", path.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise BudgetError(f"{path}: no {MIM} subcircuit")
    return "MC_MM_SWITCH" in match.group(1)


def corners_of(limits):
    try:
        table = tomllib.loads(limits.read_text())
        return [(corner["name"], corner["vdd"], corner["temp"]) for corner in table["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BudgetError(f"{limits}: no corners ({error})") from None


# one corner

def corner_budget(nominal, drawn, sf_mv, vx_mv, signoff):
    gain = nominal["closed_gain"]
    if not gain > 0:
        raise BudgetError(f"closed-loop gain {gain} is not positive")

    # The light must carry vdiff from its armed level, which the release has moved by the
    # injection, to the trip level, so the conversion uses that swing.
    swing_on = nominal["on_trip_mv"] + nominal["injection_mv"]
    swing_off = nominal["off_trip_mv"] - nominal["injection_mv"]
    scale_on = contrast_per_mv(signoff["on_pct"] / 100, swing_on)
    scale_off = contrast_per_mv(-signoff["off_pct"] / 100, swing_off)

    on_trip = [sample["on_trip_mv"] for sample in drawn]
    off_trip = [sample["off_trip_mv"] for sample in drawn]
    injection = [sample["injection_mv"] for sample in drawn]
    gains = [sample["closed_gain"] for sample in drawn]
    gain_spread = sigma(gains) / gain
    per_sample_on = [(trip + charge) * gain / sample_gain
                     for trip, charge, sample_gain in zip(on_trip, injection, gains)]
    per_sample_off = [(trip - charge) * gain / sample_gain
                      for trip, charge, sample_gain in zip(off_trip, injection, gains)]
    noise_mv = gain * rss([sf_mv, vx_mv])

    volts = {
        "comparator_offset": (sigma(on_trip), sigma(off_trip)),
        "reset_injection": (sigma(injection), sigma(injection)),
        "capacitor_ratio": (swing_on * gain_spread, swing_off * gain_spread),
        "noise": (noise_mv, noise_mv),
    }
    volts["mismatch_rss"] = tuple(rss([volts[term][side] for term in MISMATCH_TERMS]) for side in (0, 1))
    volts["total_rss"] = tuple(rss([volts[term][side] for term in BUDGET_TERMS]) for side in (0, 1))
    volts["mismatch_per_sample"] = (sigma(per_sample_on), sigma(per_sample_off))
    volts["measured_sigma"] = (signoff["sigma_on"] / scale_on, signoff["sigma_off"] / scale_off)

    terms = {}
    for term, (on_mv, off_mv) in volts.items():
        terms[term] = {"on_mv": on_mv, "off_mv": off_mv, "on_pct": on_mv * scale_on, "off_pct": off_mv * scale_off}
    terms["measured_sigma"]["on_pct"] = signoff["sigma_on"]
    terms["measured_sigma"]["off_pct"] = signoff["sigma_off"]
    conversion = {"swing_on": swing_on, "swing_off": swing_off, "scale_on": scale_on, "scale_off": scale_off,
                  "gain": gain, "gain_spread": gain_spread, "sf_mv": sf_mv, "vx_mv": vx_mv,
                  "band_khz": 1e3 / (2 * math.pi * nominal["closed_tau_us"])}
    return terms, conversion


# report

def print_corner(corner, vdd, temp, terms, conversion, signoff):
    print(f"{corner}, {vdd:g} V, {temp:g} C")
    print(f"  conversion: ON {signoff['on_pct']:.2f}% for {conversion['swing_on']:.1f} mV at vdiff "
          f"({conversion['scale_on']:.4f}% per mV), OFF {signoff['off_pct']:.2f}% for "
          f"{conversion['swing_off']:.1f} mV ({conversion['scale_off']:.4f}% per mV)")
    print(f"  {'term':<36} {'ON mV':>7} {'OFF mV':>7} {'ON %':>7} {'OFF %':>7}")
    for term, label in TERMS:
        entry = terms[term]
        print(f"  {label:<36} {entry['on_mv']:7.2f} {entry['off_mv']:7.2f} {entry['on_pct']:7.3f} {entry['off_pct']:7.3f}")
    value, label = largest([(terms[term][side + "_pct"], f"{side.upper()} {name}")
                            for term, name in TERMS if term in BUDGET_TERMS for side in ("on", "off")])
    print(f"  largest term: {label}, {value:.3f}%")
    print(f"  noise: {conversion['sf_mv']:.3f} mV at vsf and {conversion['vx_mv']:.3f} mV on vx in reset, "
          f"times the closed-loop gain of {conversion['gain']:.2f}")
    print(f"  capacitor ratio: the closed-loop gain spreads by {100 * conversion['gain_spread']:.3f}%")
    print()


def write_csv(path, results, sources):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "term", "on_mv", "off_mv", "on_pct", "off_pct", "netlist", "source"])
        for corner, terms in results.items():
            for term, _ in TERMS:
                entry = terms[term]
                netlist, source = sources[term]
                writer.writerow([corner, term, f"{entry['on_mv']:.4g}", f"{entry['off_mv']:.4g}",
                                 f"{entry['on_pct']:.4g}", f"{entry['off_pct']:.4g}", netlist, source])


def main(arguments):
    parser = argparse.ArgumentParser(prog="budget.py")
    parser.add_argument("--trip", type=pathlib.Path, default=ROOT / "build" / "budget" / "trip")
    parser.add_argument("--noise", type=pathlib.Path, default=ROOT / "build" / "budget" / "noise")
    parser.add_argument("--signoff", type=pathlib.Path, default=ROOT / "build" / "signoff" / "pixel")
    parser.add_argument("--kit", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("PDK_ROOT", "$PDK_ROOT")) / KIT_CAPACITORS)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--csv", type=pathlib.Path, default=ROOT / "build" / "budget" / "budget.csv")
    options = parser.parse_args(arguments)

    # a failed run must leave no table behind for the datasheet to read
    options.csv.unlink(missing_ok=True)

    try:
        corners = corners_of(LIMITS)
        names = [name for name, _, _ in corners]
        measured, signoff_description, signoff_netlist = signoff_run(options.signoff, names)
        mim_modelled = mim_mismatch(options.kit)
        results, conversions, seeds = {}, {}, set()
        for name, _, _ in corners:
            nominal, drawn, drawn_seeds = trip_runs(options.trip, name, options.samples)
            seeds.update(drawn_seeds)
            sf_mv, vx_mv = noise_runs(options.noise, name)
            results[name], conversions[name] = corner_budget(nominal, drawn, sf_mv, vx_mv, measured[name])
        noise_netlists = {run_netlist(options.noise, "noise", name) for name in names}
        if len(noise_netlists) != 1:
            raise BudgetError(f"{options.noise}: the noise rows come from {len(noise_netlists)} kinds of netlist")
        noise_netlist = noise_netlists.pop()
    except BudgetError as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1

    print("Untrimmed threshold error budget, one sigma, in mV at vdiff and in contrast")
    print()
    print("Runs")
    print(f"  offset, injection, capacitor ratio, trip levels and closed-loop gain: comparator_trip in "
          f"{shown(options.trip)}, a schematic block run (differencer, comparators and latch with the wire "
          f"loads of benches/loads.sp), nominal and {options.samples} mismatch samples a corner "
          f"(seeds {min(seeds)} to {max(seeds)})")
    print(f"  noise at vsf: noise in {shown(options.noise)}, the whole pixel on {netlist_words(noise_netlist)}, "
          f".noise at 100 pA, 10 Hz to 1 MHz")
    print(f"  noise on vx in reset: reset_noise in {shown(options.noise)}, a schematic block run, .noise 10 Hz to 100 GHz")
    print(f"  nominal thresholds and measured sigma: {signoff_description}")
    print()
    for name, vdd, temp in corners:
        print_corner(name, vdd, temp, results[name], conversions[name], measured[name])

    worst_value, worst_label = largest([(results[name]["mismatch_rss"][side + "_pct"], f"{name}, {side.upper()}")
                                        for name in names for side in ("on", "off")])
    worst_corner, worst_side = worst_label.split(", ")
    print(f"Largest mismatch root sum square: {worst_value:.3f}% ({worst_label}), against "
          f"{measured[worst_corner]['sigma_' + worst_side.lower()]:.3f}% measured there.")
    print()
    print("Notes")
    print("  Every figure is untrimmed. Each spread is the standard deviation over the samples of one corner.")
    print("  The offset is the spread of each trip level at vdiff from vdiff's reset level (M6 against the")
    print("  comparators). The capacitor ratio is the spread of the closed-loop gain, times the trip swing.")
    if mim_modelled:
        print(f"  The kit's {MIM} carries a mismatch term, so that spread holds C1 against C2")
        print("  together with M6's finite gain.")
    else:
        print(f"  The kit's {MIM} has no mismatch model, so that spread holds M6's finite gain")
        print("  alone and C1 against C2 adds nothing in these runs.")
    print("  Noise is a .noise estimate: the vsf band runs to 1 MHz, past the differencer's closed-loop band")
    bands = ", ".join(f"{conversions[name]['band_khz']:.0f} kHz at {name}" for name in names)
    print(f"  ({bands}), so it reads high.")
    print("  The measured sigma comes from transients, in which the devices are silent, so it holds no noise")
    print("  and compares with the mismatch root sum square. It also holds the photoreceptor's and")
    print("  follower's gain spread, which no term here carries.")

    trip = ("schematic", "comparator_trip block run")
    noise = "extracted and schematic" if netlist_kind(noise_netlist) == "extracted" else netlist_kind(noise_netlist)
    sources = {
        "comparator_offset": trip,
        "reset_injection": trip,
        "capacitor_ratio": trip,
        "noise": (noise, "noise (whole pixel) and reset_noise (block run), .noise estimate"),
        "mismatch_rss": trip,
        "total_rss": (noise, "comparator_trip, noise and reset_noise"),
        "mismatch_per_sample": trip,
        "measured_sigma": (netlist_kind(signoff_netlist), "whole sign-off, threshold mismatch rows"),
    }
    write_csv(options.csv, results, sources)
    print()
    print(f"Written to {shown(options.csv)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
