"""Fire probability against contrast at one light, from the model with its AR(1) noise."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import parameters as parameter_file, pixel  # noqa: E402

SEED = 7


def parse_current(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = text.strip().lower().rstrip("a")
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a current: {text}") from None


def fire_probability(p, current, contrast, trials, rng, settle=10e-6, window=100e-6, dt=5e-9):
    """Share of trials that fire ON within the window after a step of `contrast`."""
    photocurrent = pixel.photocurrent_step(current, current * (1 + contrast), settle)
    time, polarity = pixel.simulate(p, photocurrent, settle + window, dt=dt, trials=trials, rng=rng)
    fired = (polarity == pixel.ON) & (time >= settle)
    return fired.mean()


def nominal_threshold(contrasts, probabilities):
    """The contrast at 50% fire probability, by linear interpolation over the first crossing."""
    for index in range(1, len(contrasts)):
        low, high = probabilities[index - 1], probabilities[index]
        if low < 0.5 <= high:
            return contrasts[index - 1] + (0.5 - low) / (high - low) * (contrasts[index] - contrasts[index - 1])
    raise ValueError("the fire probability does not cross 50% over the contrasts run")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=pathlib.Path, help="the model's parameter file of one corner")
    parser.add_argument("--current", type=parse_current, default=100e-12, help="photocurrent before the step")
    parser.add_argument("--trials", type=int, default=100)
    parser.add_argument("--plot", type=pathlib.Path)
    options = parser.parse_args(arguments)

    p = parameter_file.load(options.parameters)
    rng = np.random.default_rng(SEED)

    # contrasts around the noise-free threshold of the slow step, where the S-curve lies
    centre = pixel.contrast_limit(p, p.on_trip) * (1 + p.dark_current / options.current)
    contrasts = centre * np.linspace(0.6, 1.4, 17)
    probabilities = np.array([fire_probability(p, options.current, contrast, options.trials, rng)
                              for contrast in contrasts])
    threshold = nominal_threshold(contrasts, probabilities)

    print(f"S-curve of the model ({p.corner}, {options.current * 1e12:g} pA, {options.trials} trials a contrast, "
          f"seed {SEED}), ON events within 100 us of the step")
    print("contrast_pct  probability")
    for contrast, probability in zip(contrasts, probabilities):
        print(f"{contrast * 100:12.2f}  {probability:11.3f}")
    print(f"nominal_contrast_threshold_pct = {threshold * 100:.2f}")

    if options.plot:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot

        figure, axes = pyplot.subplots(figsize=(4.5, 3.2), dpi=110)
        axes.plot(contrasts * 100, probabilities, "o-", markersize=3)
        axes.axhline(0.5, color="grey", linewidth=0.6)
        axes.axvline(threshold * 100, color="grey", linewidth=0.6)
        axes.set_xlabel("contrast step (%)")
        axes.set_ylabel("ON fire probability")
        axes.set_title(f"S-curve at {options.current * 1e12:g} pA, {p.corner} (model)", fontsize=9)
        figure.tight_layout()
        options.plot.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(options.plot)
        print(f"plot: {options.plot}")


if __name__ == "__main__":
    try:
        main()
    except (parameter_file.ParameterError, ValueError) as error:
        print(f"scurve: {error}", file=sys.stderr)
        sys.exit(1)
