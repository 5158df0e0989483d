"""The model's parameter file: one per corner, written by the block runs."""

import json
import math
import pathlib

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# name: (unit, sign), sign +1 for positive, -1 for negative, 0 for either, 2 for not negative
FIELDS = {
    "vdd": ("V", +1),
    "temperature": ("C", 0),
    "amplifier_gain": ("", +1),
    "zeta": ("", +1),
    "coupling_capacitance": ("F", +1),
    "dark_current": ("A", +1),
    "follower_zeta": ("", +1),
    "follower_current": ("A", +1),
    "follower_capacitance": ("F", +1),
    "input_capacitance": ("F", +1),
    "feedback_capacitance": ("F", +1),
    "vx_capacitance": ("F", +1),
    "differencer_load": ("F", +1),
    "differencer_current": ("A", +1),
    "differencer_zeta": ("", +1),
    "leak_current": ("A", 0),
    "release_step": ("V", 0),
    "on_trip": ("V", -1),
    "off_trip": ("V", +1),
    "on_drain_factor": ("", +1),
    "on_slew_time": ("s", +1),
    "on_latch_delay": ("s", +1),
    "off_drain_factor": ("", +1),
    "off_slew_time": ("s", +1),
    "off_latch_delay": ("s", +1),
    "noise_current": ("A", +1),
    "vsf_noise": ("V", +1),
    "fe_noise": ("V", +1),
    "fe_noise_time": ("s", +1),
    "sf_noise": ("V", 2),
    "sf_noise_time": ("s", +1),
}


class ParameterError(ValueError):
    pass


class Parameters(dict):
    """Model parameters of one corner, in SI units; attribute access by name."""

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None

    @property
    def thermal_voltage(self):
        return BOLTZMANN * (self["temperature"] + 273.15) / CHARGE

    @property
    def gain(self):
        return self["input_capacitance"] / self["feedback_capacitance"]

    @property
    def front_slope(self):
        """vfe per e-fold of photodiode current, A zeta V_T / (zeta + A)."""
        a, zeta = self["amplifier_gain"], self["zeta"]
        return a * zeta * self.thermal_voltage / (zeta + a)


def check(values):
    """A complete, finite parameter set with the signs the circuit gives, or ParameterError."""
    if not isinstance(values, dict):
        raise ParameterError("the parameter file does not hold a table of values")
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    unknown = [name for name in values if name not in FIELDS and name not in ("corner", "source")]
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
    checked = Parameters(corner=str(values.get("corner", "")), source=str(values.get("source", "")))
    for name, (unit, sign) in FIELDS.items():
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} is not a finite number: {value!r}")
        if sign == 1 and value <= 0 or sign == -1 and value >= 0 or sign == 2 and value < 0:
            raise ParameterError(f"{name} = {value} {unit} has the wrong sign")
        checked[name] = float(value)

    # a light increase lowers vdiff, so ON trips below the reset level and OFF above it
    if checked["on_trip"] >= 0 or checked["off_trip"] <= 0:
        raise ParameterError("the ON trip must lie below vdiff's reset level and the OFF trip above it")
    if checked["vx_capacitance"] <= checked["input_capacitance"]:
        raise ParameterError("vx_capacitance must exceed the input capacitance it contains")
    return checked


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file at {path}")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not a parameter file: {error}") from None
    return check(values)


def save(parameters, path):
    checked = check(parameters)
    pathlib.Path(path).write_text(json.dumps(checked, indent=1, sort_keys=True) + "\n")
    return checked
