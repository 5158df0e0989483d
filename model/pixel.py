"""Behavioural model of the pixel: photoreceptor, follower, differencer, comparators, latch.

Voltages are changes from the settled, reset pixel; the photoreceptor and follower follow
Eq. 5 and 6 of Physical Modeling and Parameter Extraction for Event-based Vision Sensors
(Section II), integrated by forward Euler, with the AR(1) noise of its Section IV.
"""

import math

import numpy as np

ON = 1
OFF = -1
NONE = 0

# exp() arguments are clipped here, far beyond any rate that matters within one step
EXPONENT_LIMIT = 40.0


def ar1_drive(sigma, tau, dt):
    """Standard deviation of the white drive e(n) that gives an AR(1) process of sigma (Eq. 23)."""
    a = dt / tau
    if not 0 < a < 1:
        raise ValueError(f"time step {dt} s is not below the noise time constant {tau} s")
    return sigma * math.sqrt(1.0 - (1.0 - a) ** 2) / a


def ar1_step(state, sigma, tau, dt, rng):
    """X(n) = X(n-1) + [e(n) - X(n-1)] dt / tau (Eq. 19)."""
    a = dt / tau
    drive = rng.normal(0.0, ar1_drive(sigma, tau, dt), size=np.shape(state))
    return state + (drive - state) * a


def step_time_constant(p, current):
    """tau = (1+A) zeta / (zeta+A) * V_T C_C / I_photo1 (Eq. 10)."""
    a, zeta = p.amplifier_gain, p.zeta
    return (1 + a) * zeta / (zeta + a) * p.thermal_voltage * p.coupling_capacitance / current


def photoreceptor_rate(p, change, current, settled_current):
    """d(vfe)/dt of Eq. 5, for vfe `change` from its level at `settled_current`."""
    a, zeta = p.amplifier_gain, p.zeta
    exponent = np.minimum((zeta + a) / (a * zeta * p.thermal_voltage) * change, EXPONENT_LIMIT)
    return a / ((1 + a) * p.coupling_capacitance) * (current - settled_current * np.exp(exponent))


def contrast_limit(p, trip):
    """C_inf, the contrast whose settled step just takes vdiff from its released level to a
    trip level; vdiff moves G / zeta_sf times vfe against its sign, so it is negative for
    the OFF trip. The closed form holds for steps slow against the follower and the
    differencer."""
    at_vfe = -(trip - p.release_step) * p.follower_zeta / p.gain
    return math.exp(at_vfe / p.front_slope) - 1.0


def event_time_closed_form(p, current0, current1, trip=None):
    """t_event = tau ln(C (1 + C_inf) / (C - C_inf)) (Eq. 27), with the dark current in both
    photocurrents; ON steps take the ON trip and OFF steps the OFF trip by default."""
    total0 = current0 + p.dark_current
    total1 = current1 + p.dark_current
    contrast = (total1 - total0) / total0
    if trip is None:
        trip = p.on_trip if contrast > 0 else p.off_trip
    limit = contrast_limit(p, trip)
    if contrast * limit <= 0 or abs(contrast) <= abs(limit):
        return math.inf
    tau = step_time_constant(p, total1)
    return tau * math.log(contrast * (1 + limit) / (contrast - limit))


def photocurrent_step(current0, current1, t_step, rise=100e-9):
    def photocurrent(t):
        share = min(max((t - t_step) / rise, 0.0), 1.0)
        return current0 + (current1 - current0) * share
    return photocurrent


def simulate(p, photocurrent, stop, dt=2e-9, trials=1, rng=None, settled=None, record=None, record_every=1):
    """Integrates the armed pixel from a release at t = 0 to `stop`, and returns each trial's
    first event as (time, polarity), with time nan and polarity NONE where none fires.

    `photocurrent(t)` gives the light; the pixel starts settled at `settled` (default: the
    light at t = 0). With `rng`, AR(1) noise is added at vfe and at vsf. `record`, a list,
    receives (t, vfe, vsf, vdiff) of every trial, noise included, every `record_every`
    steps."""
    vt = p.thermal_voltage
    settled_light = photocurrent(0.0) if settled is None else settled
    settled_total = settled_light + p.dark_current
    shape = (trials,)

    vfe = np.zeros(shape)
    vsf = np.zeros(shape)
    vdiff = np.full(shape, p.release_step)
    leak_charge = np.zeros(shape)
    on_stage = np.zeros(shape)
    off_stage = np.zeros(shape)
    time = np.full(shape, np.nan)
    polarity = np.zeros(shape, dtype=int)

    noise_fe = np.zeros(shape)
    noise_sf = np.zeros(shape)
    if rng is not None:
        noise_fe = rng.normal(0.0, p.fe_noise, size=shape)
        noise_sf = rng.normal(0.0, p.sf_noise, size=shape)

    c1, c2, ct = p.input_capacitance, p.feedback_capacitance, p.vx_capacitance
    follower_load = p.follower_capacitance + c1 * (1 - c1 / ct)
    coupling = c1 * c2 / ct
    determinant = follower_load * p.differencer_load - coupling ** 2

    steps = int(math.ceil(stop / dt))
    for step in range(steps):
        t = step * dt
        total = photocurrent(t) + p.dark_current

        # front end, noise added at vfe and at vsf
        fe_noisy = vfe + noise_fe
        sf_noisy = vsf + noise_sf
        d_vfe = photoreceptor_rate(p, vfe, total, settled_total)
        follower_exponent = np.minimum((fe_noisy - p.follower_zeta * vsf) / (p.follower_zeta * vt), EXPONENT_LIMIT)
        follower_force = p.follower_current * (np.exp(follower_exponent) - 1) + c1 * p.leak_current / ct

        # differencer: vx by charge on C1, C2 and the leak; m6 against the load current
        vx = (c1 * sf_noisy + c2 * (vdiff - p.release_step) + leak_charge) / ct
        m6_exponent = np.minimum(vx / (p.differencer_zeta * vt), EXPONENT_LIMIT)
        differencer_force = p.differencer_current * (1 - np.exp(m6_exponent))

        d_vsf = (follower_force * p.differencer_load + coupling * differencer_force) / determinant
        d_vdiff = (differencer_force + coupling * d_vsf) / p.differencer_load

        # comparators as current-limited stages, normalised to their switching level; the
        # inputs are M6's unit device and share its slope factor
        zeta_vt = p.differencer_zeta * vt
        on_share = np.exp(np.minimum((vdiff - p.on_trip) / zeta_vt, EXPONENT_LIMIT))
        off_share = np.exp(np.minimum((vdiff - p.off_trip) / zeta_vt, EXPONENT_LIMIT))
        on_rate = (1 - on_share * (1 + p.on_drain_factor * (on_stage - 1))) / p.on_slew_time
        off_rate = (off_share * (1 - p.off_drain_factor * (off_stage - 1)) - 1) / p.off_slew_time
        on_stage = np.maximum(on_stage + dt * on_rate, 0.0)
        off_stage = np.maximum(off_stage + dt * off_rate, 0.0)

        # latch as a delay; the first stage to switch wins
        waiting = polarity == NONE
        fired_on = waiting & (on_stage >= 1)
        fired_off = waiting & ~fired_on & (off_stage >= 1)
        time[fired_on] = t + dt + p.on_latch_delay
        time[fired_off] = t + dt + p.off_latch_delay
        polarity[fired_on] = ON
        polarity[fired_off] = OFF

        if record is not None and step % record_every == 0:
            record.append((t, fe_noisy.copy(), sf_noisy.copy(), vdiff.copy()))
        if not waiting.any():
            break

        vfe = vfe + dt * d_vfe
        vsf = vsf + dt * d_vsf
        vdiff = vdiff + dt * d_vdiff
        leak_charge = leak_charge + dt * p.leak_current
        if rng is not None:
            noise_fe = ar1_step(noise_fe, p.fe_noise, fe_noise_time(p, total), dt, rng)
            if p.sf_noise > 0:
                noise_sf = ar1_step(noise_sf, p.sf_noise, p.sf_noise_time, dt, rng)

    return time, polarity


def time_constants(p):
    """The differencer's closed-loop and reset time constants, and the follower's own."""
    c1, c2, ct = p.input_capacitance, p.feedback_capacitance, p.vx_capacitance
    transconductance = p.differencer_current / (p.differencer_zeta * p.thermal_voltage)
    own_load = p.differencer_load - c2 * (1 - c2 / ct)
    follower_load = p.follower_capacitance + c1 * (1 - c1 / ct)
    return dict(closed=p.differencer_load * ct / (transconductance * c2),
                reset=(ct - c2 + own_load) / transconductance,
                follower=follower_load * p.thermal_voltage / p.follower_current)


def fe_noise_time(p, total):
    """The photoreceptor's noise bandwidth follows its g_m, so its time constant scales as 1/I."""
    return p.fe_noise_time * (p.noise_current + p.dark_current) / total


def step_latency(p, current0, current1, release=5e-6, t_step=15e-6, window=200e-6, dt=2e-9,
                 trials=1, rng=None):
    """Time from a light step to the request, released `release` after settling, as the
    transistor benches run it."""
    photocurrent = photocurrent_step(current0, current1, t_step - release)
    time, polarity = simulate(p, photocurrent, t_step - release + window, dt=dt, trials=trials, rng=rng)
    return time - (t_step - release), polarity


def photoreceptor_event_time(p, current0, current1, trip=None, dt=1e-10):
    """Eq. 5 alone, integrated by forward Euler from the settled level until vfe reaches the
    level that maps to the trip at vdiff; the integrated counterpart of Eq. 27."""
    total0 = current0 + p.dark_current
    total1 = current1 + p.dark_current
    if trip is None:
        trip = p.on_trip if total1 > total0 else p.off_trip
    target = p.front_slope * math.log(1 + contrast_limit(p, trip))
    steady = p.front_slope * math.log(total1 / total0)
    if steady * target <= 0 or abs(steady) <= abs(target):
        return math.inf
    direction = 1.0 if target > 0 else -1.0
    change = 0.0
    t = 0.0
    while direction * (change - target) < 0:
        change += dt * float(photoreceptor_rate(p, change, total1, total0))
        t += dt
    return t
