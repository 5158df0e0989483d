import json
import pathlib
import shutil
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet import datasheet, runs, sweeps  # noqa: E402
from datasheet.runs import DatasheetError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/datasheet_config.toml"
CORNERS = ["tt", "ss", "ff"]


def entries(values="datasheet_values.csv", report="datasheet_report.json"):
    config = runs.load_config(CONFIG)
    rows = runs.read_values(CASES / values)
    items = {item["name"]: item for item in json.loads((CASES / report).read_text())["checks"]["spec"]["items"]}
    statuses = datasheet.read_statuses(CASES / "datasheet_table.md")
    return {row["name"]: datasheet.row_entry(row, CORNERS, rows, items, config, CASES / values, statuses)
            for row in config["spec"]}


# numbers and places

@pytest.mark.parametrize("text, value", [("20p", 2e-11), ("415u", 4.15e-4), ("1.28", 1.28), ("1meg", 1e6),
                                         ("10n", 1e-8), ("1.5e-12", 1.5e-12)])
def test_spice_numbers(text, value):
    assert runs.parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["20x", "abc", "", "1.2.3p", "nan"])
def test_garbled_numbers_fail(text):
    with pytest.raises(DatasheetError):
        runs.parse_number(text)


def test_spice_text_round_trip():
    assert runs.spice_text(4e-11) == "40p"
    assert runs.spice_text(1e-8) == "10n"
    assert runs.parse_number(runs.spice_text(2 * runs.parse_number("500p"))) == pytest.approx(1e-9)


def test_deck_value_reads_a_parameter():
    assert datasheet.deck_value("tests/cases/datasheet_deck.sp", "t_hold", ROOT) == pytest.approx(100e-6)
    assert datasheet.deck_value("tests/cases/datasheet_deck.sp", "t_ramp", ROOT) == pytest.approx(10e-6)


@pytest.mark.parametrize("path, name", [("tests/cases/datasheet_deck.sp", "t_step"),
                                        ("tests/cases/no_such_deck.sp", "t_hold")])
def test_deck_value_missing_fails(path, name):
    with pytest.raises(DatasheetError):
        datasheet.deck_value(path, name, ROOT)


def test_places():
    assert runs.parse_where("tt") == ("tt", {}, "")
    assert runs.parse_where("ss, sigma of 30 samples") == ("ss", {}, "sigma of 30 samples")
    assert runs.parse_where("ff sample 3") == ("ff", {}, "sample 3")
    assert runs.parse_where("tt iph0=20p t_judge=415u") == ("tt", {"iph0": "20p", "t_judge": "415u"}, "")
    with pytest.raises(DatasheetError):
        runs.parse_where("iph0=20p")


# rows of a sign-off run

def test_rows_read_their_figures():
    found = entries()
    assert found["threshold_on"]["figures"] == {"tt": 18.59375, "ss": 17.78125, "ff": 34.5}
    assert found["latency"]["figures"]["ff"] == 8.86103
    assert found["latency"]["limit"] == "at most 20 us"
    assert found["threshold_on"]["limit"] == "10 to 35 %"
    assert found["power"]["corners"] == ["tt"] and found["power"]["figures"] == {"tt": 132.685974}
    assert found["handshake_min_hold"]["limit"] == "at least 12 us"
    assert found["threshold_sigma_on"]["figures"]["ss"] == 1.668
    assert found["threshold_sigma_on"]["detail"] == "sigma of 30 samples"


def test_sources_and_status():
    found = entries()
    assert found["latency"]["source"] == "extracted layout"
    assert found["differencer_stability"]["source"] == "schematic"
    assert found["latency"]["status"] == "met"
    assert found["latch_set"]["status"] == "failed"
    assert found["differencer_stability"]["status"] == "met (stretch)"
    assert found["differencer_stability"]["limit"] == "at most 20 % (stretch)"


def test_samples_give_their_worst():
    found = entries()
    assert found["latch_set"]["figures"] == {"tt": 2.0, "ss": 3.0, "ff": 0.0}
    assert found["latch_set"]["detail"] == "worst of 3 samples a corner"


def test_table_statuses(tmp_path):
    statuses = datasheet.read_statuses(CASES / "datasheet_table.md")
    assert statuses["a row with a | in its words"] == "met"
    assert statuses["ON contrast threshold, noise-free, every corner"] == "met"
    path = tmp_path / "table.md"
    path.write_text((CASES / "datasheet_table.md").read_text().replace("| met (stretch) |", "|"))
    with pytest.raises(DatasheetError, match="eight cells"):
        datasheet.read_statuses(path)
    with pytest.raises(DatasheetError, match="no table"):
        datasheet.read_statuses(tmp_path / "none.md")


def test_stretch_row_needs_a_status():
    config = runs.load_config(CONFIG)
    rows = runs.read_values(CASES / "datasheet_values.csv")
    row = next(row for row in config["spec"] if row["name"] == "differencer_stability")
    with pytest.raises(DatasheetError, match="does not judge row differencer_stability"):
        datasheet.row_entry(row, CORNERS, rows, {}, config, CASES / "datasheet_values.csv", {})


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_in_both_orders(values):
    assert datasheet.worst(values, {"name": "a", "max": 20}) == 7.0
    assert datasheet.worst(values, {"name": "a", "min": 1}) == 3.0
    assert datasheet.worst(values, {"name": "a", "min": 2, "max": 30}) == 3.0
    assert datasheet.worst(values, {"name": "a", "min": 0, "max": 8}) == 7.0


def test_unmeasured_row_keeps_the_reports_reason():
    found = entries()
    entry = found["model_latency_low"]
    assert entry["missing"] == "there is no [[bench]] named model yet"
    assert entry["pending"] == "the behavioural model is not built yet"
    assert entry["figures"] == {}


def test_missing_row_fails():
    with pytest.raises(DatasheetError, match="no value of row handshake_min_hold"):
        entries(values="datasheet_values_no_row.csv")


def test_missing_corner_fails():
    with pytest.raises(DatasheetError, match="row latency has values at tt, ff, not at tt, ss, ff"):
        entries(values="datasheet_values_no_corner.csv")


def test_garbled_values_fail():
    with pytest.raises(DatasheetError, match="line 7: latency reads '8.8 6'"):
        runs.read_values(CASES / "datasheet_values_garbled.csv")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no values file"):
        runs.read_values(tmp_path / "values.csv")


def test_values_with_another_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nlatency,tt,8.3,us\n")
    with pytest.raises(DatasheetError, match="first line"):
        runs.read_values(path)


def test_a_sweep_is_no_signoff_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "datasheet_values.csv").read_text().replace("latency,tt,", "latency,tt iph0=1n,"))
    rows = runs.read_values(path)
    config = runs.load_config(CONFIG)
    row = next(row for row in config["spec"] if row["name"] == "latency")
    with pytest.raises(DatasheetError, match="comes from a sweep"):
        datasheet.row_entry(row, CORNERS, rows, {}, config, path)


def test_partial_run_fails(tmp_path):
    report = json.loads((CASES / "datasheet_report.json").read_text())
    report["verdict"] = "PARTIAL"
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="partial run"):
        runs.read_report(path)
    with pytest.raises(DatasheetError, match="no report"):
        runs.read_report(tmp_path / "none.json")


# error budget

def test_budget_known_answer():
    terms, table = datasheet.read_budget(CASES / "datasheet_budget.csv", CORNERS)
    assert terms == ["comparator_offset", "noise"]
    assert table["comparator_offset", "ss"]["on_pct"] == 0.52
    assert table["noise", "ff"]["off_pct"] == 0.26


@pytest.mark.parametrize("name, words", [("datasheet_budget_no_corner.csv", "noise has no value at ss"),
                                         ("datasheet_budget_garbled.csv", "off_pct reads 'n/a'"),
                                         ("no_such_budget.csv", "no such file \\(run make budget\\)")])
def test_broken_budget_fails(name, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_budget(CASES / name, CORNERS)


# sweeps

def test_sweep_point_by_its_conditions():
    rows = runs.read_values(CASES / "datasheet_sweep_values.csv")
    short = sweeps.point_value(rows, "threshold_on", "tt", {"iph0": "20p", "t_judge": "115u", "contrast_top": "1.28"}, "log")
    long = sweeps.point_value(rows, "threshold_on", "tt", {"iph0": "2e-11", "t_judge": "415u", "contrast_top": "1.28"}, "log")
    assert short == (19.25, "configured") and long == (18.75, "configured")
    assert sweeps.point_value(rows, "threshold_off", "tt", {"iph0": "20p", "t_judge": "415u", "contrast_top": "1.28"},
                              "log")[0] == 21.0


def test_missing_sweep_point_fails():
    rows = runs.read_values(CASES / "datasheet_sweep_values.csv")
    with pytest.raises(DatasheetError, match="0 values of threshold_off at ff"):
        sweeps.point_value(rows, "threshold_off", "ff", {"iph0": "20p", "t_judge": "415u", "contrast_top": "1.28"}, "log")


def test_waveform_known_answer():
    time_s, vdiff, vdd = sweeps.read_waveform(CASES / "datasheet_wrdata.txt")
    assert len(time_s) == 6 and time_s[3] == pytest.approx(3e-6)
    assert vdiff[3] == pytest.approx(0.382) and vdd[1] == pytest.approx(1.955)


def test_skewed_waveform_fails(tmp_path):
    with pytest.raises(DatasheetError, match="time columns"):
        sweeps.read_waveform(CASES / "datasheet_wrdata_skewed.txt")
    with pytest.raises(DatasheetError, match="no waveform"):
        sweeps.read_waveform(tmp_path / "none.txt")
    (tmp_path / "text.txt").write_text("time vdiff\n0 0.37\n")
    with pytest.raises(DatasheetError, match="not a table"):
        sweeps.read_waveform(tmp_path / "text.txt")


def test_rest_level_weights_time():
    # 1 V for the first 0.1 us on 50 dense points, then 0 V to 15 us on 3 points: the time
    # average is 0.05 V where the plain mean of the points would be 0.94 V
    time_s = numpy.concatenate([numpy.linspace(13e-6, 13.1e-6, 50), numpy.linspace(13.1001e-6, 15e-6, 3)])
    vdiff = numpy.concatenate([numpy.ones(50), numpy.zeros(3)])
    level = datasheet.rest_level(time_s, vdiff, 13e-6, 15e-6)
    assert level == pytest.approx((0.1 + 0.0001 / 2) / 2.0, rel=1e-6)
    with pytest.raises(DatasheetError):
        datasheet.rest_level(time_s, vdiff, 16e-6, 17e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_excursion_is_a_magnitude(sign):
    time_s = numpy.linspace(0, 20e-6, 201)
    vdiff = numpy.full_like(time_s, 0.37)
    vdiff[100] += sign * 0.012
    vdiff[150] -= sign * 0.005
    assert datasheet.peak_excursion(time_s, vdiff, 0.37, 0, 20e-6) == pytest.approx(0.012)


def test_agreement_is_relative_to_the_transistors():
    assert datasheet.agreement_pct(9.0, 10.0) == pytest.approx(10.0)
    assert datasheet.agreement_pct(11.0, 10.0) == pytest.approx(10.0)
    assert datasheet.agreement_pct(10.0, 9.0) == pytest.approx(11.111, rel=1e-4)
    with pytest.raises(DatasheetError):
        datasheet.agreement_pct(10.0, 0.0)


def test_parameter_units():
    assert datasheet.scaled("A", [2e-11, 4.3e-11]) == (1e-12, "pA")
    assert datasheet.scaled("F", [4.3e-13]) == (1e-15, "fF")
    assert datasheet.scaled("V", [-0.095, 0.116]) == (1e-3, "mV")
    assert datasheet.scaled("V", [1.8, 1.62]) == (1.0, "V")
    assert datasheet.scaled("", [349.5]) == (1.0, "")


# the generator as a whole

def test_missing_parameters_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no model parameters at every corner"):
        runs.parameter_files(CORNERS, tmp_path)


def test_generator_fails_without_a_run(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    for name in ("pixel.toml", "pixel.limits.toml", "pixel_layout.toml", "pixel_layout.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    assert datasheet.main(["--root", str(tmp_path)]) == 1
    assert "build/signoff/pixel/spec/values.csv: no values file" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


@pytest.mark.parametrize("order", [1, -1])
def test_thresholds_take_the_longest_window(order):
    rows = [{"corner": "tt", "photocurrent_a": 2e-11, "window_us": 100.0, "on_pct": 25.6},
            {"corner": "tt", "photocurrent_a": 2e-11, "window_us": 400.0, "on_pct": 21.2},
            {"corner": "tt", "photocurrent_a": 1e-9, "window_us": 100.0, "on_pct": 18.6},
            {"corner": "ff", "photocurrent_a": 2e-11, "window_us": 400.0, "on_pct": 66.3}][::order]
    chosen = datasheet.chosen_thresholds(rows, "tt")
    assert [row["photocurrent_a"] for row in chosen] == [2e-11, 1e-9]
    assert [row["on_pct"] for row in chosen] == [21.2, 18.6]
