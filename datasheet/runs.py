"""Readers for the sign-off runs, the sweeps and the model's parameter files."""

import csv
import datetime
import hashlib
import json
import math
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
FIGURE = re.compile(r"^(?:\w+\.)?([A-Za-z]\w*)\s*=\s*(\S+)")


class DatasheetError(Exception):
    pass


def parse_number(text):
    """A SPICE number such as 20p, 415u, 1.28 or 1e-9."""
    match = NUMBER.fullmatch(str(text).strip())
    if not match:
        raise DatasheetError(f"'{text}' is not a number")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise DatasheetError(f"'{text}' is not finite")
    return value


def spice_text(value):
    """The shortest SPICE text of a value, 2e-11 as 20p."""
    if value == 0:
        return "0"
    for suffix, scale in (("n", 1e-9), ("p", 1e-12), ("u", 1e-6), ("f", 1e-15)):
        scaled = value / scale
        if 1 <= abs(scaled) < 1000:
            return f"{scaled:.6g}{suffix}"
    return f"{value:.6g}"


def shown(path):
    try:
        return str(pathlib.Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def file_date(path):
    written = datetime.datetime.fromtimestamp(pathlib.Path(path).stat().st_mtime, datetime.timezone.utc)
    return written.strftime("%Y-%m-%d")


def digest(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


# configurations

def load_config(path, root=ROOT):
    """A configuration with its includes merged: lists add up, tables of the includer win."""
    path = pathlib.Path(path)
    full = path if path.is_absolute() else root / path
    try:
        table = tomllib.loads(full.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None
    merged = {}
    included = table.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(name, root).items():
            merged.setdefault(key, [] if isinstance(value, list) else value)
            if isinstance(value, list):
                merged[key] = merged[key] + value
    for key, value in table.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def corner_names(config):
    names = [corner.get("name") for corner in config.get("corner", [])]
    if not names or not all(names):
        raise DatasheetError("the configuration names no corners")
    return names


def deck_parameters(path, root=ROOT):
    """The .param assignments of a deck, as text."""
    full = root / path
    try:
        lines = full.read_text().splitlines()
    except OSError:
        raise DatasheetError(f"{path}: no deck") from None
    found = {}
    for line in lines:
        if line.lower().startswith(".param"):
            found.update(re.findall(r"(\w+)=(\S+)", line))
    return found


# values.csv of a run

def read_values(path):
    """The rows of a values.csv, each as (row, where, value, unit, netlist), value a float."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no values file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)}: the first line is not '{','.join(VALUES_HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{shown(path)}, line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{shown(path)}, line {number}: {name} reads '{text}', not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{shown(path)}, line {number}: {name} is not finite")
        if not name or not where:
            raise DatasheetError(f"{shown(path)}, line {number}: a value with no row or place")
        rows.append((name, where, value, unit, netlist))
    return rows


def parse_where(where):
    """(corner, conditions, detail) of a place such as 'tt', 'ss, sigma of 30 samples',
    'ff sample 3' or 'tt iph0=20p t_judge=415u'."""
    head, _, detail = where.partition(",")
    words = head.split()
    if not words or "=" in words[0]:
        raise DatasheetError(f"'{where}' names no corner")
    conditions = {}
    rest = []
    for word in words[1:]:
        if "=" in word:
            name, _, value = word.partition("=")
            conditions[name] = value
        else:
            rest.append(word)
    return words[0], conditions, " ".join(rest + [detail.strip()]).strip()


def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no report of the run")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{shown(path)}: not a sign-off report ({error})") from None
    if verdict == "PARTIAL" or report.get("not_run"):
        raise DatasheetError(f"{shown(path)}: a partial run (--only), not a whole sign-off")
    return report


def read_figures(path, names):
    """The named 'name = number' figures of one ngspice log, each printed exactly once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no run log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise DatasheetError(f"{shown(path)}: {match.group(1)} is printed more than once")
        found[match.group(1)] = parse_number(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{shown(path)}: no {', '.join(missing)}")
    return found


# the model's parameter files

def parameter_files(corners, root=ROOT):
    """The parameters.json of each corner: the whole sign-off's where it has them all, else the
    model runs of make model."""
    places = [("signoff run signoff/pixel.toml", root / "build/signoff/pixel/spec/model"),
              ("make model", root / "build/signoff/pixel.sim.model/spec/model")]
    for name, folder in places:
        paths = {corner: folder / corner / "parameters.json" for corner in corners}
        if all(path.is_file() for path in paths.values()):
            return name, paths
    lacking = {name: [corner for corner in corners if not (folder / corner / "parameters.json").is_file()]
               for name, folder in places}
    raise DatasheetError("no model parameters at every corner: " + "; ".join(
        f"{shown(folder)} lacks {', '.join(lacking[name])}" for name, folder in places)
        + " (run make signoff, or make model CORNER=... at each corner)")


# sweep records

def write_record(path, record):
    pathlib.Path(path).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


def read_record(path, keys=("commands", "started", "seconds", "runs")):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no sweep record (run make datasheet-sweeps)")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise DatasheetError(f"{shown(path)}: not a sweep record ({error})") from None
    missing = [key for key in keys if not isinstance(record, dict) or key not in record]
    if missing:
        raise DatasheetError(f"{shown(path)}: no {', '.join(missing)}")
    return record


def read_table(path, columns, maker="make datasheet-sweeps"):
    """A CSV with these columns at least; numeric columns as floats."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file (run {maker})")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{shown(path)}: no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise DatasheetError(f"{shown(path)}: no rows")
    for number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise DatasheetError(f"{shown(path)}, line {number}: wrong number of fields")
        for column, kind in columns.items():
            if kind is float:
                try:
                    row[column] = float(row[column])
                except ValueError:
                    raise DatasheetError(f"{shown(path)}, line {number}: {column} reads '{row[column]}'") from None
                if not math.isfinite(row[column]):
                    raise DatasheetError(f"{shown(path)}, line {number}: {column} is not finite")
    return rows
