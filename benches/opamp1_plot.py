"""Op-amp 1's loop gain and phase against frequency, from the opamp1_loop.txt that benches/opamp1.sp writes."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class PlotError(ValueError):
    pass


COLUMNS = ["frequency", "loop_mag", "loop_phase"]


def read_loop(path):
    """Frequency (Hz), loop magnitude and loop phase (deg) as arrays."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != COLUMNS:
        raise PlotError(f"{path}: the first line is not the header {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: {line.strip()!r} is not three numbers") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: {line.strip()!r} is not three finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two frequencies")

    frequency, magnitude, phase = np.array(rows).T
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: the frequencies are not positive and rising")
    return frequency, magnitude, phase


def crossover(frequency, magnitude, phase):
    """Frequency and phase where the magnitude first falls through 1.

    Interpolated linearly between points, as the deck's meas does, so that the plot's
    labels agree with the printed crossover_mhz and pm_deg.
    """
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 1 > magnitude[index + 1]:
            share = (magnitude[index] - 1) / (magnitude[index] - magnitude[index + 1])
            at = frequency[index] + share * (frequency[index + 1] - frequency[index])
            return at, phase[index] + share * (phase[index + 1] - phase[index])
    raise PlotError("the loop magnitude never falls through 1")


def phase_margin(phase_at):
    # as the deck: a loop still above 0 deg at its crossover gets minus that phase
    return 180 + phase_at if phase_at < 0 else -phase_at


def plot(frequency, magnitude, phase, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    at, phase_at = crossover(frequency, magnitude, phase)
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(5, 3.2), sharex=True)

    gain_axes.semilogx(frequency, 20 * np.log10(magnitude), linewidth=1)
    gain_axes.axhline(0, color="grey", linewidth=0.6)
    gain_axes.axvline(at, color="grey", linewidth=0.6, linestyle="--")
    gain_axes.set_ylabel("loop gain (dB)", fontsize=8)
    gain_axes.set_title(title, fontsize=8)

    phase_axes.semilogx(frequency, phase, linewidth=1)
    phase_axes.axvline(at, color="grey", linewidth=0.6, linestyle="--")
    phase_axes.plot([at], [phase_at], "o", markersize=3)
    phase_axes.annotate(f"{at / 1e6:.1f} MHz, margin {phase_margin(phase_at):.1f} deg", (at, phase_at),
                        xytext=(-8, -4), textcoords="offset points", ha="right", va="top", fontsize=7)
    phase_axes.set_ylabel("phase (deg)", fontsize=8)
    phase_axes.set_xlabel("frequency (Hz)", fontsize=8)

    for axes in (gain_axes, phase_axes):
        axes.tick_params(labelsize=7)
        axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return at, phase_at


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loop", help="opamp1_loop.txt of one opamp1 run")
    parser.add_argument("png")
    parser.add_argument("--title", default="op-amp 1 loop gain at tt")
    arguments = parser.parse_args()

    frequency, magnitude, phase = read_loop(arguments.loop)
    at, phase_at = plot(frequency, magnitude, phase, arguments.png, arguments.title)
    print(f"{arguments.png}: crossover {at / 1e6:.4g} MHz, phase margin {phase_margin(phase_at):.4g} deg")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"opamp1_plot: {error}")
