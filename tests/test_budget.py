import csv
import json
import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "budget"))

import budget  # noqa: E402

CORNERS = ("tt", "ss", "ff")
NOMINAL = {"on_trip_mv": 95.0, "off_trip_mv": 117.0, "injection_mv": -1.0, "closed_gain": 17.5, "closed_tau_us": 11.0}
SAMPLES = [
    {"on_trip_mv": 93.0, "off_trip_mv": 116.0, "injection_mv": -1.5, "closed_gain": 17.325},
    {"on_trip_mv": 95.0, "off_trip_mv": 117.0, "injection_mv": -1.0, "closed_gain": 17.5},
    {"on_trip_mv": 97.0, "off_trip_mv": 118.0, "injection_mv": -0.5, "closed_gain": 17.675},
]


def write_log(path, figures, seed=None):
    path.mkdir(parents=True, exist_ok=True)
    if seed is not None:
        (path / "run.sp").write_text(f"* run at tt\n.option seed={seed} gmin=1e-15 method=gear\n.end\n")
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "crossed_off         =  1.208113e-02 at=  2.000284e-05"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    (path / "run.log").write_text("\n".join(lines) + "\n")


def make_runs(folder, samples=SAMPLES, spread=None, sf_mv=0.7, vx_mv=0.2, values="budget_values.csv"):
    """Run folders as signoff sim and signoff run leave them, with spread scaling each
    corner's samples about the nominal."""
    spread = spread or {}
    for corner in CORNERS:
        write_log(folder / "trip" / "spec" / "comparator_trip" / corner, NOMINAL)
        for number, sample in enumerate(samples, start=1):
            scaled = {name: NOMINAL[name] + spread.get(corner, 1.0) * (value - NOMINAL[name])
                      for name, value in sample.items()}
            write_log(folder / "trip" / "spec" / "comparator_trip" / f"{corner}_sample_{number}", scaled,
                      seed=number + 100)
        write_log(folder / "noise" / "spec" / "noise" / corner, {"sf_mv": sf_mv})
        write_log(folder / "noise" / "spec" / "reset_noise" / corner, {"vx_mv": vx_mv})
    (folder / "noise" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"noise,{corner},{sf_mv},mV,configured\n" for corner in CORNERS))
    (folder / "signoff" / "spec").mkdir(parents=True)
    if values:
        shutil.copy(CASES / values, folder / "signoff" / "spec" / "values.csv")
    (folder / "signoff" / "report.json").write_text(json.dumps({"name": "pixel", "verdict": "OPEN"}))
    (folder / "kit.spice").write_text(
        ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1\n"
        "c1 c0 c1 c = {2f*w*l*(1+MC_MM_SWITCH*agauss(0,1,1)*0.01)}\n"
        ".ends sky130_fd_pr__cap_mim_m3_1\n")
    return folder


def run(folder, samples=3):
    done = subprocess.run(
        [sys.executable, str(ROOT / "budget" / "budget.py"), "--trip", str(folder / "trip"),
         "--noise", str(folder / "noise"), "--signoff", str(folder / "signoff"), "--kit", str(folder / "kit.spice"),
         "--samples", str(samples), "--csv", str(folder / "budget.csv")],
        capture_output=True, text=True, timeout=60)
    table = {}
    if (folder / "budget.csv").exists():
        with (folder / "budget.csv").open() as handle:
            for row in csv.DictReader(handle):
                table[(row["corner"], row["term"])] = {key: float(row[key]) for key in
                                                       ("on_mv", "off_mv", "on_pct", "off_pct")}
    return done.returncode, done.stdout, done.stderr, table


# conversion and root sum square

def test_conversion_known_answers():
    assert budget.contrast_per_mv(0.2, 100) == pytest.approx(100 * 1.2 * math.log(1.2) / 100, rel=1e-9)
    assert budget.contrast_per_mv(0.2, 100) * 10 == pytest.approx(2.18786, rel=1e-4)
    assert budget.contrast_per_mv(-0.2, 100) * 10 == pytest.approx(1.78515, rel=1e-4)
    assert budget.contrast_per_mv(0.2, 94.8) * 7 == pytest.approx(1.6151, rel=1e-3)


def test_conversion_tells_a_factor_of_two_and_the_sign():
    spread = budget.contrast_per_mv(0.2, 100) * 10
    assert spread != pytest.approx(2.18786 / 2, rel=0.05)
    assert spread != pytest.approx(2.18786 * 2, rel=0.05)
    assert budget.contrast_per_mv(0.2, 50) == pytest.approx(2 * budget.contrast_per_mv(0.2, 100))
    assert budget.contrast_per_mv(0.2, 100) / budget.contrast_per_mv(-0.2, 100) == pytest.approx(1.2256, rel=1e-3)


@pytest.mark.parametrize("contrast, trip_mv", [(0.2, 0), (0.2, -95), (0, 95), (-1.0, 95), (-1.5, 95)])
def test_conversion_refuses_a_bad_input(contrast, trip_mv):
    with pytest.raises(budget.BudgetError):
        budget.contrast_per_mv(contrast, trip_mv)


def test_root_sum_square_and_spread():
    assert budget.rss([3, 4]) == pytest.approx(5)
    assert budget.rss([1, 2, 2]) == pytest.approx(3)
    assert budget.sigma([93, 95, 97]) == pytest.approx(2)
    with pytest.raises(budget.BudgetError):
        budget.sigma([95])


def test_largest_in_both_orders():
    assert budget.largest([(1.0, "offset"), (2.0, "noise")]) == (2.0, "noise")
    assert budget.largest([(2.0, "noise"), (1.0, "offset")]) == (2.0, "noise")
    assert budget.largest([(3.0, "offset"), (2.0, "noise")]) == (3.0, "offset")


# the whole script on known runs

def test_known_budget(tmp_path):
    status, output, errors, table = run(make_runs(tmp_path))
    assert status == 0, errors
    tt = {term: table[("tt", term)] for term, _ in budget.TERMS}
    assert tt["comparator_offset"]["on_mv"] == pytest.approx(2.0, rel=1e-3)
    assert tt["comparator_offset"]["off_mv"] == pytest.approx(1.0, rel=1e-3)
    assert tt["comparator_offset"]["on_pct"] == pytest.approx(0.44043, rel=2e-3)
    assert tt["comparator_offset"]["off_pct"] == pytest.approx(0.15781, rel=2e-3)
    assert tt["reset_injection"]["on_pct"] == pytest.approx(0.11011, rel=2e-3)
    assert tt["reset_injection"]["off_pct"] == pytest.approx(0.078907, rel=2e-3)
    assert tt["capacitor_ratio"]["on_mv"] == pytest.approx(0.94, rel=2e-3)
    assert tt["capacitor_ratio"]["off_mv"] == pytest.approx(1.18, rel=2e-3)
    assert tt["noise"]["on_mv"] == pytest.approx(12.740, rel=2e-3)
    assert tt["noise"]["on_pct"] == pytest.approx(2.8056, rel=2e-3)
    assert tt["noise"]["off_pct"] == pytest.approx(2.0106, rel=2e-3)
    assert tt["mismatch_rss"]["on_mv"] == pytest.approx(2.2657, rel=2e-3)
    assert tt["mismatch_rss"]["off_pct"] == pytest.approx(0.25653, rel=2e-3)
    assert tt["total_rss"]["on_pct"] == pytest.approx(2.8496, rel=2e-3)
    assert tt["mismatch_per_sample"]["on_mv"] == pytest.approx(1.5602, rel=2e-3)
    assert tt["mismatch_per_sample"]["off_mv"] == pytest.approx(0.68008, rel=2e-3)
    assert tt["measured_sigma"]["on_pct"] == pytest.approx(1.5)
    assert tt["measured_sigma"]["on_mv"] == pytest.approx(6.8114, rel=2e-3)
    assert tt["measured_sigma"]["off_mv"] == pytest.approx(7.6039, rel=2e-3)
    assert "whole sign-off of pixel" in output and "30 samples" in output
    assert "schematic block run" in output and "extraction" in output
    assert "carries a mismatch term" in output
    assert "3 mismatch samples a corner (seeds 101 to 103)" in output


def test_worst_corner_in_both_orders(tmp_path):
    _, output, _, table = run(make_runs(tmp_path / "ss_wide", spread={"ss": 2.0}))
    assert "Largest mismatch root sum square" in output and "(ss, ON)" in output
    assert table[("ss", "comparator_offset")]["on_mv"] == pytest.approx(4.0, rel=1e-3)
    _, output, _, _ = run(make_runs(tmp_path / "tt_wide", spread={"ss": 0.5, "ff": 0.5}))
    assert "(tt, ON)" in output


def test_largest_term_in_both_orders(tmp_path):
    _, output, _, _ = run(make_runs(tmp_path / "noisy"))
    assert "largest term: ON noise (.noise estimate)" in output
    swapped = [dict(sample, on_trip_mv=sample["off_trip_mv"] - 22, off_trip_mv=sample["on_trip_mv"] + 22)
               for sample in SAMPLES]
    _, output, _, table = run(make_runs(tmp_path / "quiet", samples=swapped, sf_mv=0.001, vx_mv=0.001))
    assert "largest term: OFF comparator offset" in output
    assert table[("tt", "comparator_offset")]["off_mv"] == pytest.approx(2.0, rel=1e-3)


def test_mim_without_a_mismatch_model(tmp_path):
    folder = make_runs(tmp_path)
    (folder / "kit.spice").write_text(".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1\nc1 c0 c1 c = 18f\n.ends\n")
    status, output, _, _ = run(folder)
    assert status == 0
    assert "has no mismatch model" in output


# inputs that must fail

@pytest.mark.parametrize("values", [None, "budget_values_garbled.csv", "budget_values_no_sigma.csv"])
def test_bad_values_file_fails(tmp_path, values):
    status, output, errors, table = run(make_runs(tmp_path, values=values))
    assert status != 0
    assert "values" in errors
    assert not table


def test_values_file_with_no_header_fails(tmp_path):
    folder = make_runs(tmp_path)
    (folder / "signoff" / "spec" / "values.csv").write_text("threshold_sigma_on,tt\x00\x00garbage\n")
    status, _, errors, table = run(folder)
    assert status != 0 and "first line" in errors
    assert not table


def test_partial_signoff_fails(tmp_path):
    folder = make_runs(tmp_path)
    (folder / "signoff" / "report.json").write_text(json.dumps({"name": "pixel", "verdict": "PARTIAL"}))
    status, _, errors, _ = run(folder)
    assert status != 0 and "partial" in errors


def test_sample_without_a_trip_fails(tmp_path):
    folder = make_runs(tmp_path)
    write_log(folder / "trip" / "spec" / "comparator_trip" / "ss_sample_2", {"latch_errors": 1.0})
    status, _, errors, table = run(folder)
    assert status != 0 and "ss_sample_2" in errors
    assert not table


def test_sample_without_a_seed_fails(tmp_path):
    folder = make_runs(tmp_path)
    (folder / "trip" / "spec" / "comparator_trip" / "ff_sample_3" / "run.sp").write_text("* run at ff\n.end\n")
    status, _, errors, table = run(folder)
    assert status != 0 and "seed" in errors
    assert not table


def test_garbled_figure_fails(tmp_path):
    folder = make_runs(tmp_path)
    log = folder / "noise" / "spec" / "reset_noise" / "ff" / "run.log"
    log.write_text(log.read_text().replace("vx_mv = 2.0000000000e-01", "vx_mv = nan"))
    status, _, errors, _ = run(folder)
    assert status != 0 and "vx_mv" in errors


def test_sample_count_must_match(tmp_path):
    status, _, errors, _ = run(make_runs(tmp_path), samples=30)
    assert status != 0 and "3 samples" in errors


def test_stale_table_is_removed_on_failure(tmp_path):
    folder = make_runs(tmp_path)
    assert run(folder)[0] == 0
    (folder / "signoff" / "spec" / "values.csv").unlink()
    status, _, _, table = run(folder)
    assert status != 0
    assert not table
