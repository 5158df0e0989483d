import json
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import extract, parameters as parameter_file, pixel, spice  # noqa: E402
from model.bench import agreement  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_parameters_tt.json"


@pytest.fixture
def p():
    return parameter_file.load(CASE)


def write(tmp_path, values):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    return path


# AR(1) noise

def test_ar1_drive_follows_eq23():
    # var[X] = sigma^2 a^2 / (1 - (1-a)^2), so sigma = sigma_X sqrt(1 - 0.81) / 0.1 at a = 0.1
    assert pixel.ar1_drive(1.0, 1.0, 0.1) == pytest.approx(math.sqrt(0.19) / 0.1, rel=1e-12)


def test_ar1_stationary_variance_and_correlation():
    rng = np.random.default_rng(3)
    sigma, tau, dt = 1e-3, 1e-6, 1e-8
    state = rng.normal(0.0, sigma, size=2000)
    samples = []
    for step in range(3000):
        previous = state
        state = pixel.ar1_step(state, sigma, tau, dt, rng)
        if step % 100 == 0:
            samples.append(state)
            correlation = np.corrcoef(previous, state)[0, 1]
    variance = np.var(np.concatenate(samples))
    assert variance == pytest.approx(sigma ** 2, rel=0.05)
    assert correlation == pytest.approx(1 - dt / tau, abs=0.002)


def test_model_noise_at_vsf_matches_the_noise_run(p):
    # the model at steady light, noise at vfe through its follower and the follower's own,
    # against the .noise figure at vsf that the parameter file carries
    record = []
    pixel.simulate(p, lambda t: 100e-12, 40e-6, dt=5e-9, trials=400, rng=np.random.default_rng(11),
                   record=record, record_every=200)
    samples = np.concatenate([vsf for t, _, vsf, _ in record if t >= 10e-6])
    assert np.sqrt(np.mean(samples ** 2)) == pytest.approx(p.vsf_noise, rel=0.1)


def test_ar1_needs_a_step_below_its_time_constant():
    with pytest.raises(ValueError):
        pixel.ar1_drive(1e-3, 1e-6, 2e-6)


# photoreceptor and event time

def test_step_time_constant_within_2_percent(p):
    total0 = 1e-9 + p.dark_current
    total1 = 1.01e-9 + p.dark_current
    tau = pixel.step_time_constant(p, total1)
    dt = tau / 4000
    final = p.front_slope * math.log(total1 / total0)
    change, t = 0.0, 0.0
    while change < final * (1 - math.exp(-1)):
        change += dt * float(pixel.photoreceptor_rate(p, change, total1, total0))
        t += dt
    assert t == pytest.approx(tau, rel=0.02)
    # Eq. 10 against the parameter file: about 0.92 us at 1.01 nA with C_C = 26 fF at tt
    assert tau == pytest.approx(1.362 * 0.025852 * 26.42e-15 / 1.01e-9 * (350.5 / 350.9), rel=0.01)


@pytest.mark.parametrize("current0, current1", [(100e-12, 200e-12), (1e-9, 2e-9), (1e-9, 0.5e-9)])
def test_closed_form_event_time_matches_the_integrated_one(p, current0, current1):
    closed = pixel.event_time_closed_form(p, current0, current1)
    integrated = pixel.photoreceptor_event_time(p, current0, current1, dt=closed / 20000)
    assert 0 < closed < math.inf
    assert integrated == pytest.approx(closed, rel=0.005)


def test_closed_form_limits_have_the_sign_of_their_step(p):
    assert pixel.contrast_limit(p, p.on_trip) > 0 > pixel.contrast_limit(p, p.off_trip)
    limit = pixel.contrast_limit(p, p.on_trip)
    assert pixel.event_time_closed_form(p, 1e-9, 1e-9 * (1 + 0.9 * limit)) == math.inf
    assert pixel.event_time_closed_form(p, 1e-9, 0.5e-9, trip=p.on_trip) == math.inf


@pytest.mark.parametrize("trip", ["on_trip", "off_trip"])
def test_slow_steps_fire_the_full_model_at_the_closed_form_limit(p, trip):
    # a step 3% beyond the closed form's limit fires within 300 us, 3% short of it never
    limit = pixel.contrast_limit(p, p[trip])
    outcomes = []
    for share in (1.03, 0.97):
        # the limit is on the whole photodiode current, dark current included
        current1 = 1e-9 * (1 + share * limit) + p.dark_current * share * limit
        _, polarity = pixel.step_latency(p, 1e-9, current1, window=300e-6, dt=5e-9)
        outcomes.append(polarity[0])
    expected = pixel.ON if trip == "on_trip" else pixel.OFF
    assert outcomes == [expected, pixel.NONE]


# polarity

def test_light_increase_fires_on_and_decrease_fires_off(p):
    _, polarity = pixel.step_latency(p, 1e-9, 2e-9, window=40e-6)
    assert polarity[0] == pixel.ON
    _, polarity = pixel.step_latency(p, 1e-9, 0.5e-9, window=40e-6)
    assert polarity[0] == pixel.OFF


def test_swapped_polarity_fails(tmp_path):
    values = json.loads(CASE.read_text())
    values["on_trip"], values["off_trip"] = values["off_trip"], values["on_trip"]
    with pytest.raises(parameter_file.ParameterError):
        parameter_file.load(write(tmp_path, values))


def test_comparator_fits_recover_their_parameters():
    vt = 0.025852
    overdrives = np.array(extract.COMPARATOR_OVERDRIVES)
    on = extract.on_delay(overdrives, 2.5e-6, 0.16, 0.6e-6, 1.5, vt)
    off = extract.off_delay(overdrives, 0.7e-6, 0.057, 0.13e-6, 1.5, vt)
    found = extract.fit_comparator(extract.on_delay, overdrives, on, 1.5, vt)
    assert found == pytest.approx((2.5e-6, 0.16, 0.6e-6), rel=0.01)
    found = extract.fit_comparator(extract.off_delay, overdrives, off, 1.5, vt)
    assert found == pytest.approx((0.7e-6, 0.057, 0.13e-6), rel=0.01)
    # delays that grow with overdrive have the overdrives swapped, and fit neither law
    for law, delays in ((extract.on_delay, on), (extract.off_delay, off)):
        with pytest.raises(spice.SimulationError):
            extract.fit_comparator(law, overdrives, delays[::-1], 1.5, vt)


# parameter file

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameter_file.ParameterError):
        parameter_file.load(tmp_path / "nothing.json")


@pytest.mark.parametrize("text", ["{ not json", "[1, 2, 3]"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(parameter_file.ParameterError):
        parameter_file.load(path)


@pytest.mark.parametrize("change", [{"zeta": "1.3"}, {"coupling_capacitance": -2e-14},
                                    {"follower_current": float("nan")}, {"extra": 1.0}])
def test_bad_values_fail(tmp_path, change):
    values = json.loads(CASE.read_text())
    values.update(change)
    with pytest.raises(parameter_file.ParameterError):
        parameter_file.load(write(tmp_path, values))


def test_missing_value_fails(tmp_path):
    values = json.loads(CASE.read_text())
    del values["leak_current"]
    with pytest.raises(parameter_file.ParameterError, match="leak_current"):
        parameter_file.load(write(tmp_path, values))


def test_scurve_refuses_a_missing_or_garbled_file(tmp_path):
    for path in (tmp_path / "nothing.json", write(tmp_path, {"zeta": 1.3})):
        done = subprocess.run([sys.executable, str(ROOT / "model" / "scurve.py"), str(path)],
                              capture_output=True, text=True, timeout=60)
        assert done.returncode != 0
        assert "scurve:" in done.stderr


# measurements of the block runs

def test_printed_values():
    text = "Doing analysis at TEMP = 27.000000\nvfe_0 = 9.48e-01\n  gain = -2.5E+01\nnote = high\ngain = 3\n"
    assert spice.printed_values(text) == {"vfe_0": 0.948, "gain": 3.0}


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("".join(f" {k * 1e-9:e}  {0.1 * k:e}  {k * 1e-9:e}  {-0.2 * k:e}\n" for k in range(12)))
    rows = spice.read_columns(path, 2)
    assert rows.shape == (12, 3)
    assert rows[5] == pytest.approx([5e-9, 0.5, -1.0])
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, 1)
    path.write_text(path.read_text() + " 1e-8 nan? 1e-8 0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, 2)
    with pytest.raises(spice.SimulationError):
        spice.read_columns(tmp_path / "absent.txt", 2)


def test_front_end_slopes():
    vt = 0.025852
    gain, zeta = 300.0, 1.35
    currents = np.array([100e-12, 200e-12, 1e-9, 2e-9])
    vfe = 0.9 + gain * zeta * vt / (zeta + gain) * np.log(currents / 1e-10)
    vpd = 0.6 - (vfe - 0.9) / gain
    assert extract.front_end_slopes(vfe, vpd, currents, vt) == pytest.approx((gain, zeta), rel=1e-6)
    with pytest.raises(spice.SimulationError):
        extract.front_end_slopes(vfe, 1.2 - vpd, currents, vt)


def test_fit_exponential():
    t = np.linspace(30e-6, 130e-6, 400)
    value = 0.45 - 0.04 * (1 - np.exp(-(t - 30e-6) / 11e-6))
    tau, start, final = extract.fit_exponential(t, value)
    assert tau == pytest.approx(11e-6, rel=1e-3)
    assert (start, final) == pytest.approx((0.45, 0.41), abs=1e-5)


def test_fit_step_time():
    total0, total1 = 100e-12, 200e-12
    time = np.linspace(0, 60e-6, 3000)
    share = np.where(time > 20e-6, extract.step_fraction(time - 20e-6, 3.5e-6, total0, total1), 0.0)
    value = 0.9 + 0.024 * share
    assert extract.fit_step_time(time, value, 20e-6, total0, total1) == pytest.approx(3.5e-6, rel=0.01)


def test_noise_time_of_one_pole():
    tau, sigma = 3.5e-6, 1e-3
    frequency = np.logspace(1, 7, 121)
    low = 4 * tau * sigma ** 2
    density = np.sqrt(low / (1 + (2 * np.pi * frequency * tau) ** 2))
    assert extract.noise_time(frequency, density, sigma) == pytest.approx(tau, rel=0.02)


@pytest.mark.parametrize("model_time, transistor_time", [(12e-6, 10e-6), (8e-6, 10e-6)])
def test_agreement_is_a_magnitude(model_time, transistor_time):
    assert agreement(model_time, transistor_time) == pytest.approx(20.0)


def test_agreement_needs_a_transistor_time():
    with pytest.raises(spice.SimulationError):
        agreement(1e-6, 0.0)


def test_bench_fails_without_its_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), "--header", str(tmp_path / "h.spice"),
                           "--netlist", str(tmp_path / "n.spice"), "--folder", str(tmp_path), "--corner", "tt",
                           "--vdd", "1.8", "--temperature", "27"], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "does not exist" in done.stderr


def test_leak_current_fires_at_its_drift(p):
    # 10 pA out of vx ramps vdiff up at I/C2 in closed loop, so OFF fires once the ramp has
    # covered the distance from the released level to the OFF trip
    leaky = parameter_file.Parameters(p, leak_current=-10e-12)
    drift = 10e-12 / p.feedback_capacitance
    expected = (p.off_trip - p.release_step) / drift
    time, polarity = pixel.simulate(leaky, lambda t: 1e-9, 1.5 * expected, dt=20e-9)
    assert polarity[0] == pixel.OFF
    assert time[0] == pytest.approx(expected, rel=0.1)
    leaky = parameter_file.Parameters(p, leak_current=10e-12)
    _, polarity = pixel.simulate(leaky, lambda t: 1e-9, 1.5 * expected, dt=20e-9)
    assert polarity[0] == pixel.ON
