"""Model parameters from block runs of the pixel's schematics at one corner."""

import math

import numpy as np
from scipy import optimize

from . import parameters as parameter_file
from . import pixel
from .spice import SimulationError, read_columns

LIGHT = [100e-12, 200e-12, 1e-9, 2e-9]
COMPARATOR_OVERDRIVES = [3e-3, 8e-3, 20e-3, 60e-3]


def thermal_voltage(temperature):
    return parameter_file.BOLTZMANN * (temperature + 273.15) / parameter_file.CHARGE


def front_end_slopes(vfe, vpd, currents, vt):
    """A from vfe against vpd, then zeta from vfe per e-fold of current (Eq. 2)."""
    gain = -np.polyfit(vpd, vfe, 1)[0]
    slope = np.polyfit(np.log(currents), vfe, 1)[0]
    if gain <= 1 or slope <= 0 or gain * vt <= slope:
        raise SimulationError(f"front end slopes out of range: A = {gain:.3g}, {slope * 1e3:.3g} mV per e-fold")
    zeta = gain * slope / (gain * vt - slope)
    return gain, zeta


def step_fraction(t, tau, total0, total1):
    """Share of the final vfe change at t after a light step, from Eq. 9."""
    contrast = (total1 - total0) / total0
    return np.log((total1 / total0) / (1 + contrast * np.exp(-np.maximum(t, 0) / tau))) / math.log(total1 / total0)


def fit_step_time(time, value, t_step, total0, total1):
    """Time constant of the photoreceptor's step from the share of its final change (Eq. 9)."""
    start = value[time <= t_step][-1]
    final = np.mean(value[time >= time[-1] - 2e-6])
    if abs(final - start) < 1e-4:
        raise SimulationError("the photoreceptor did not move with the step")
    share = (value - start) / (final - start)
    after = time > t_step
    t = time[after] - t_step

    def misfit(log_tau):
        return step_fraction(t, math.exp(log_tau[0]), total0, total1) - share[after]

    guess = t[np.argmax(share[after] > 0.5)] / math.log(2)
    found = optimize.least_squares(misfit, math.log(guess))
    if not found.success:
        raise SimulationError("the photoreceptor step did not fit")
    return math.exp(found.x[0])


def fit_exponential(time, value):
    """value = final + (start - final) exp(-t/tau): tau, start and final."""
    t = time - time[0]

    def misfit(x):
        return x[1] + (x[0] - x[1]) * np.exp(-t / math.exp(x[2])) - value

    guess = [value[0], value[-1], math.log(t[-1] / 5)]
    found = optimize.least_squares(misfit, guess, x_scale=[1e-3, 1e-3, 1.0])
    if not found.success:
        raise SimulationError("the differencer's step did not fit an exponential")
    return math.exp(found.x[2]), found.x[0], found.x[1]


def on_delay(overdrive, slew_time, drain_factor, latch_delay, zeta, vt):
    """ON stage from rest, overdrive below its trip: the load current charges the stage against
    the input's exponential current, which its drain voltage raises by drain_factor over the
    swing to the switching level (dx/dt = (a - b x) / T, x from 0 to 1)."""
    share = np.exp(-np.asarray(overdrive) / (zeta * vt))
    a = 1 - share * (1 - drain_factor)
    b = share * drain_factor
    return slew_time / b * np.log(a / (a - b)) + latch_delay


def off_delay(overdrive, slew_time, drain_factor, latch_delay, zeta, vt):
    """OFF stage from rest, overdrive above its trip: the input's exponential current
    discharges the stage against the load's current, and loses drain_factor of itself as the
    stage falls to the switching level."""
    share = np.exp(np.asarray(overdrive) / (zeta * vt))
    a = share * (1 + drain_factor) - 1
    b = share * drain_factor
    return slew_time / b * np.log(a / (a - b)) + latch_delay


def fit_comparator(delay_law, overdrives, delays, zeta, vt):
    """Slew time, drain factor and latch delay of one comparator path from its step delays.
    The comparator inputs are M6's unit device, so they share its slope factor."""
    overdrives = np.asarray(overdrives)
    delays = np.asarray(delays)

    def misfit(x):
        slew, drain, latch = np.exp(x)
        return delay_law(overdrives, slew, drain, latch, zeta, vt) / delays - 1

    guess = np.log([delays[-1] * 0.8, 0.1, delays[-1] * 0.1])
    found = optimize.least_squares(misfit, guess)
    if not found.success or np.max(np.abs(found.fun)) > 0.05:
        raise SimulationError(f"comparator delays {delays} s do not fit their law")
    return tuple(np.exp(found.x))


def noise_time(frequency, density, total):
    """Time constant of a one-pole noise of rms `total` from its low-frequency density:
    sigma^2 = S0 pi fc / 2, so tau = 1 / (2 pi fc) = S0 / (4 sigma^2). S0 is the median
    density (V^2/Hz) from 300 Hz to 3 kHz, above most flicker and below the poles."""
    band = (frequency >= 300) & (frequency <= 3e3)
    if band.sum() < 3:
        raise SimulationError("the noise spectrum does not cover 300 Hz to 3 kHz")
    low = np.median(density[band] ** 2)
    return low / (4 * total ** 2)


def photoreceptor(runner, vt):
    expected = [f"{kind}_{index}" for index in range(len(LIGHT)) for kind in ("vfe", "vpd", "dark")]
    values = runner.run("photoreceptor", "photoreceptor", expected)
    vfe = np.array([values[f"vfe_{index}"] for index in range(len(LIGHT))])
    vpd = np.array([values[f"vpd_{index}"] for index in range(len(LIGHT))])
    dark = values["dark_0"]
    if dark <= 0:
        raise SimulationError(f"dark current {dark} A is not positive")
    totals = np.array(LIGHT) + dark
    gain, zeta = front_end_slopes(vfe, vpd, totals, vt)

    low = read_columns(runner.folder / "photoreceptor_low.txt", 1)
    tau = fit_step_time(low[:, 0], low[:, 1], 20.05e-6, LIGHT[0] + dark, LIGHT[1] + dark)
    coupling = tau * (LIGHT[1] + dark) * (zeta + gain) / ((1 + gain) * zeta * vt)
    return dict(amplifier_gain=gain, zeta=zeta, coupling_capacitance=coupling, dark_current=dark), vfe


def differencer(runner, vt, vsf_rest):
    values = runner.run("differencer", "differencer", ["reset_level", "supply_current", "reset_level_double"],
                        VSF0=vsf_rest)
    current = values["supply_current"] / 2
    zeta = (values["reset_level_double"] - values["reset_level"]) / (vt * math.log(2))

    step = read_columns(runner.folder / "differencer_step.txt", 3)
    time, vsf, vx, vdiff = step.T
    before = np.searchsorted(time, 29.9e-6)
    after = np.searchsorted(time, 30.1e-6)
    vsf_step = vsf[-1] - vsf[before]
    if abs(vsf_step) < 1e-3:
        raise SimulationError("the differencer's input did not step")
    share = (vx[after] - vx[before]) / (vsf[after] - vsf[before])
    gain = -(vdiff[-1] - vdiff[before]) / vsf_step
    release_step = vdiff[before] - values["reset_level"]
    settle = time >= 30.2e-6
    tau, _, _ = fit_exponential(time[settle], vdiff[settle])

    leak = runner.run("differencer_leak", "differencer_leak", ["leak_drift", "inject_drift"], VSF0=vsf_rest)
    added = leak["inject_drift"] - leak["leak_drift"]
    if added >= 0:
        raise SimulationError("current into vx did not lower vdiff")
    feedback = -2e-12 / added
    leak_current = -leak["leak_drift"] * feedback

    # at the step vx and vdiff share the charge that C1 brings, so the jump is
    # C1 / (C_T - C2^2 / (C2 + C_d)), with C_d = C_L - C2 (1 - C2 / C_T) the load of vdiff
    input_capacitance = gain * feedback
    transconductance = current / (zeta * vt)
    vx_capacitance = input_capacitance / share
    for _ in range(50):
        load = tau * transconductance * feedback / vx_capacitance
        own_load = load - feedback * (1 - feedback / vx_capacitance)
        vx_capacitance = input_capacitance / share + feedback ** 2 / (feedback + own_load)
    found = dict(differencer_current=current, differencer_zeta=zeta, input_capacitance=input_capacitance,
                 feedback_capacitance=feedback, vx_capacitance=vx_capacitance, differencer_load=load,
                 leak_current=leak_current, release_step=release_step)
    return found, values["reset_level"]


def follower_run(runner, vfe_rest):
    values = runner.run("follower", "follower", ["vsf_rest", "bias_current", "vsf_raised"],
                        VFE0=vfe_rest, VFE0_RAISED=vfe_rest + 0.02)
    step = read_columns(runner.folder / "follower_step.txt", 1)
    return values, step


def follower(vt, values, step, differencer_values):
    """zeta_sf and I_BSF from the operating points, then the follower's own load from its
    step into the armed differencer."""
    zeta = 0.02 / (values["vsf_raised"] - values["vsf_rest"])
    current = values["bias_current"]
    time, vsf = step.T
    window = (time >= 19e-6) & (time <= 30e-6)
    t = time[window] - 20e-6
    change = vsf[window] - vsf[window][0]

    def misfit(log_load):
        trial = dict(differencer_values, follower_zeta=zeta, follower_current=current,
                     follower_capacitance=math.exp(log_load[0]))
        return (follower_response(trial, vt, t) - change) / 0.01

    found = optimize.least_squares(misfit, [math.log(20e-15)], diff_step=0.05)
    if not found.success:
        raise SimulationError("the follower's step did not fit")
    return dict(follower_zeta=zeta, follower_current=current, follower_capacitance=math.exp(found.x[0]))


def follower_response(p, vt, t, vfe_step=0.01, rise=100e-9, dt=2e-9):
    """vsf change of the follower into the armed differencer for a vfe ramp at t = 0."""
    c1, c2, ct = p["input_capacitance"], p["feedback_capacitance"], p["vx_capacitance"]
    load = p["follower_capacitance"] + c1 * (1 - c1 / ct)
    coupling = c1 * c2 / ct
    determinant = load * p["differencer_load"] - coupling ** 2
    steps = int(math.ceil((t[-1] - min(t[0], 0)) / dt)) + 1
    grid = min(t[0], 0) + dt * np.arange(steps)
    vsf = np.zeros(steps)
    vdiff = 0.0
    value = 0.0
    for index in range(steps - 1):
        vfe = vfe_step * min(max(grid[index] / rise, 0.0), 1.0)
        force = p["follower_current"] * (math.exp((vfe - p["follower_zeta"] * value) / (p["follower_zeta"] * vt)) - 1)
        vx = (c1 * value + c2 * vdiff) / ct
        differencer_force = p["differencer_current"] * (1 - math.exp(vx / (p["differencer_zeta"] * vt)))
        d_vsf = (force * p["differencer_load"] + coupling * differencer_force) / determinant
        d_vdiff = (differencer_force + coupling * d_vsf) / p["differencer_load"]
        value += dt * d_vsf
        vdiff += dt * d_vdiff
        vsf[index + 1] = value
    return np.interp(t, grid, vsf)


def comparators(runner, vt, reset_level, zeta):
    """Trip levels from a slow sweep, then the delay to the request from steps beyond each."""
    expected = ["on_trip", "off_trip"]
    expected += [f"{side}_delay_{index}" for side in ("on", "off") for index in range(len(COMPARATOR_OVERDRIVES))]
    values = runner.run("comparators", "comparators", expected, VREST=f"{reset_level:.6f}",
                        SWEEP_LOW=f"{reset_level - 0.3:.6f}", SWEEP_HIGH=f"{reset_level + 0.3:.6f}",
                        OVERDRIVES=" ".join(f"{overdrive:g}" for overdrive in COMPARATOR_OVERDRIVES))
    on_trip = values["on_trip"] - reset_level
    off_trip = values["off_trip"] - reset_level
    if not on_trip < 0 < off_trip:
        raise SimulationError(f"comparator trips on the wrong side of the reset level: {on_trip}, {off_trip}")
    on = [values[f"on_delay_{index}"] for index in range(len(COMPARATOR_OVERDRIVES))]
    off = [values[f"off_delay_{index}"] for index in range(len(COMPARATOR_OVERDRIVES))]
    on_slew, on_drain, on_latch = fit_comparator(on_delay, COMPARATOR_OVERDRIVES, on, zeta, vt)
    off_slew, off_drain, off_latch = fit_comparator(off_delay, COMPARATOR_OVERDRIVES, off, zeta, vt)
    return dict(on_trip=on_trip, off_trip=off_trip, on_drain_factor=on_drain, on_slew_time=on_slew,
                on_latch_delay=on_latch, off_drain_factor=off_drain, off_slew_time=off_slew,
                off_latch_delay=off_latch)


def noise(runner, found, vt):
    """AR(1) noise at vfe and at vsf whose variance and time constants match the .noise run."""
    values = runner.run("noise", "noise", ["fe_total", "sf_total"])
    fe = read_columns(runner.folder / "noise_fe.txt", 1)
    fe_time = noise_time(fe[:, 0], fe[:, 1], values["fe_total"])

    # the model's follower passes vfe's noise through its own pole, C_LSF V_T / I_BSF with vx
    # floating; what is left of the variance at vsf is the follower's own, behind the same
    # pole (Eq. 18), and none where vfe's share covers it
    c1, ct = found["input_capacitance"], found["vx_capacitance"]
    load = found["follower_capacitance"] + c1 * (1 - c1 / ct)
    follower_time = load * vt / found["follower_current"]
    passed = (values["fe_total"] / found["follower_zeta"]) ** 2 * fe_time / (fe_time + follower_time)
    own = max(values["sf_total"] ** 2 - passed, 0.0)
    return dict(noise_current=100e-12, vsf_noise=values["sf_total"], fe_noise=values["fe_total"],
                fe_noise_time=fe_time, sf_noise=math.sqrt(own), sf_noise_time=follower_time)


def extract(runner, corner, vdd, temperature):
    vt = thermal_voltage(temperature)
    found = dict(corner=corner, vdd=vdd, temperature=temperature,
                 source=f"written by model/bench.py from block runs of the schematics at {corner}")

    front, vfe_levels = photoreceptor(runner, vt)
    found.update(front)

    # the follower's rest level at 1 nA sets vsf for the differencer's own run
    follower_values, follower_step = follower_run(runner, vfe_levels[2])
    back, reset_level = differencer(runner, vt, follower_values["vsf_rest"])
    found.update(back)
    found.update(follower(vt, follower_values, follower_step, back))
    found.update(comparators(runner, vt, reset_level, back["differencer_zeta"]))
    found.update(noise(runner, found, vt))
    return parameter_file.check(found)
