import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("startup", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(specification)
specification.loader.exec_module(startup)


@pytest.mark.parametrize("text, value", [("80u", 80e-6), ("100p", 100e-12), ("1.5meg", 1.5e6),
                                         ("2M", 2e-3), ("1e-6", 1e-6), ("-0.5", -0.5)])
def test_spice_numbers(text, value):
    assert startup.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_a_unit():
    with pytest.raises(startup.BenchError):
        startup.spice_number("10us")


@pytest.mark.parametrize("bench", ["startup", "startup_threshold"])
def test_decks_hold_the_reset_timing(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert startup.deck_parameter(deck, "t_hold") == pytest.approx(100e-6)
    assert startup.deck_parameter(deck, "t_ramp") > 0


def test_at_moves_a_deck_parameter_but_not_a_trial_field(monkeypatch):
    monkeypatch.setenv("SIGNOFF_T_HOLD", "60u")
    monkeypatch.setenv("SIGNOFF_T_STEP", "300u")
    deck = startup.moved(".param t_ramp=10u t_hold=80u\n.param t_step=@T_STEP@\n"
                         ".param t_release={t_ramp + t_hold}\nvreset rst 0 t_hold=80u\n")
    assert ".param t_ramp=10u t_hold=60u" in deck
    assert ".param t_step=@T_STEP@" in deck
    assert ".param t_release={t_ramp + t_hold}" in deck
    assert "vreset rst 0 t_hold=80u" in deck


def test_a_reversal_gives_the_lag_of_the_analog_time():
    match = startup.REVERSAL.search("Error: time reversal (7.13e-05->7.127973599e-05) in Icarus Shim VPI!")
    lag = float(match.group(1)) - float(match.group(2))
    assert lag == pytest.approx(20.26e-9, rel=1e-3)
    assert lag < startup.LAG_LIMIT


# fake trials with known answers for the searches
class FakeTrials:
    def __init__(self, armed=None, latency=None, thresholds=None, top_release=None):
        self.armed = armed or {}
        self.latency = latency or {"on": 20e-6, "off": 21e-6}
        self.thresholds = thresholds or {}
        self.steps = []

    def parameter(self, name):
        return {"t_ramp": 10e-6, "t_hold": 100e-6}[name]

    def run(self, name, **fields):
        polarity = "on" if fields["CONTRAST"] > 0 else "off"
        if name.startswith("settled"):
            return {"passed": 1, "latency_us": self.latency[polarity] * 1e6, "vfe_v": 0.95, "vsf_v": 0.35,
                    "ack_fall_us": 14}
        if name.startswith("armed"):
            self.steps.append(fields["T_STEP"])
            window = fields["T_STOP"] - fields["T_STEP"]
            armed = fields["T_STEP"] >= self.armed[polarity]
            assert window == pytest.approx(1.1 * self.latency[polarity])
            return {"passed": int(armed), "latency_us": 20 if armed else 0, "ack_fall_us": 100,
                    "vfe_v": 0.95, "vsf_v": 0.35}
        case = "held" if fields["HELD"] else "early"
        fired = abs(fields["CONTRAST"]) >= self.thresholds[(case, polarity)]
        return {"released": 1, "unprompted": 0, "ack_fall_us": 100, "fired": int(fired)}


def printed(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        match = startup.PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.mark.parametrize("on, off", [(150e-6, 120e-6), (120e-6, 150e-6)])
def test_armed_time_is_the_later_polarity(capsys, on, off):
    trials = FakeTrials(armed={"on": on, "off": off})
    startup.startup(trials, 1.8)
    values = printed(capsys)
    step = (startup.ARMED_TOP - (10e-6 * 1.62 / 1.8 + 100e-6)) / 2 ** startup.ARMED_TRIALS
    assert values["armed_on_us"] * 1e-6 == pytest.approx(on, abs=step)
    assert values["armed_off_us"] * 1e-6 == pytest.approx(off, abs=step)
    assert values["settle_us"] * 1e-6 == pytest.approx(max(on, off), abs=step)
    assert values["settle_us"] * 1e-6 >= max(on, off)
    assert min(trials.steps) >= 10e-6 * 1.62 / 1.8 + 100e-6


def test_armed_search_fails_when_no_step_fires():
    with pytest.raises(startup.BenchError):
        startup.startup(FakeTrials(armed={"on": 1.0, "off": 100e-6}), 1.8)


@pytest.mark.parametrize("on, off", [(0.31, 0.12), (0.12, 0.31)])
def test_first_thresholds_by_bisection(capsys, on, off):
    thresholds = {("held", "on"): on, ("held", "off"): off, ("early", "on"): off, ("early", "off"): on}
    startup.startup_threshold(FakeTrials(thresholds=thresholds), 1.8)
    values = printed(capsys)
    resolution = 100 * startup.THRESHOLD_TOP / 2 ** startup.THRESHOLD_TRIALS
    assert values["first_on_pct"] == pytest.approx(100 * on, abs=resolution)
    assert values["first_off_pct"] == pytest.approx(100 * off, abs=resolution)
    assert values["early_on_pct"] == pytest.approx(100 * off, abs=resolution)
    assert values["early_off_pct"] == pytest.approx(100 * on, abs=resolution)
    assert values["unprompted"] == 0


def test_a_search_that_never_fires_reads_its_top(capsys):
    thresholds = {("held", "on"): 0.9, ("held", "off"): 0.2, ("early", "on"): 0.2, ("early", "off"): 0.2}
    startup.startup_threshold(FakeTrials(thresholds=thresholds), 1.8)
    assert printed(capsys)["first_on_pct"] == pytest.approx(100 * startup.THRESHOLD_TOP)


TRIAL_LOG = """Circuit: * first contrast thresholds after power-up
Error: time reversal (7.13e-05->7.127973599e-05) in Icarus Shim VPI!
supply = 1.800000e+00
released = 1.000000e+00
unprompted = 0.000000e+00
ack_fall_us = 9.305000e+01
fired = 1.000000e+00
"""


def test_a_trial_log_gives_its_figures_and_lags():
    values, lags = startup.read_log("startup_threshold", "trial", TRIAL_LOG)
    assert values["fired"] == 1 and values["ack_fall_us"] == pytest.approx(93.05)
    assert lags == [pytest.approx(20.26e-9, rel=1e-3)]


@pytest.mark.parametrize("log", [
    TRIAL_LOG.replace("fired = 1.000000e+00\n", ""),
    TRIAL_LOG.replace("fired = 1.000000e+00", "fired = garbled"),
    TRIAL_LOG + "Error: no such vector rise\n",
    TRIAL_LOG.replace("7.127973599e-05", "7.0e-05"),
    "",
])
def test_a_missing_garbled_or_failed_trial_fails(log):
    with pytest.raises(startup.BenchError):
        startup.read_log("startup_threshold", "trial", log)
