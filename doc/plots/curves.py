"""Gain, phase, noise figure and S11 against frequency from a datasheet_curves run."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINTS = 81
NOISE_POINTS = 41
BOLTZMANN = 1.380649e-23
TEMP_C = 27.0


def states_plot(frequency, gains, output):
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.4), dpi=80, sharex=True)
    colours = plt.cm.twilight(np.linspace(0, 1, 17)[:16])
    for column, (start, title) in enumerate(((16, "high range"), (0, "low range"))):
        states = gains[start:start + 16]
        relative = np.degrees(np.angle(states / states[0]))
        relative = np.where(relative < -1.0, relative + 360.0, relative)
        for state in range(16):
            axes[0, column].plot(frequency / 1e9, 20 * np.log10(np.abs(states[state])), color=colours[state],
                                 linewidth=0.8)
            axes[1, column].plot(frequency / 1e9, relative[state], color=colours[state], linewidth=0.8)
        axes[0, column].set_title(f"Sixteen calibrated states, {title}", fontsize=9)
        axes[0, column].set_ylabel("gain, dB")
        axes[1, column].set_ylabel("phase from state 0, deg")
        axes[1, column].set_yticks(np.arange(0, 361, 45))
        axes[1, column].set_xlabel("frequency, GHz")
        for axis in axes[:, column]:
            axis.axvspan(24.0, 24.25, color="0.9")
            axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def noise_plot(frequency, s11, noise, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 2.8), dpi=100)
    for start, label in ((16, "high range"), (0, "low range")):
        left.plot(frequency / 1e9, s11[start], label=label, linewidth=1)
    left.axhline(-10, color="0.5", linestyle="--", linewidth=0.7)
    left.set_ylabel("S11, dB")
    left.set_title("Input match, state 0", fontsize=9)
    kelvin = TEMP_C + 273.15
    for block, label in ((1, "high range"), (0, "low range")):
        rows = noise[block * NOISE_POINTS:(block + 1) * NOISE_POINTS]
        excess = rows[:, 1] ** 2 - 4 * BOLTZMANN * (kelvin - 290.0) * 50.0
        right.plot(rows[:, 0] / 1e9, 10 * np.log10(excess / (4 * BOLTZMANN * 290.0 * 50.0)), label=label,
                   linewidth=1)
    right.set_ylabel("noise figure, dB")
    right.set_title("Noise figure, state 0", fontsize=9)
    for axis in (left, right):
        axis.set_xlabel("frequency, GHz")
        axis.axvspan(24.0, 24.25, color="0.9")
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(run: str, folder: str) -> None:
    data = np.loadtxt(Path(run) / "curves.dat", ndmin=2)
    noise = np.loadtxt(Path(run) / "noise.dat", ndmin=2)
    frequency = data[:POINTS, 0]
    gains = (data[:, 1] + 1j * data[:, 2]).reshape(32, POINTS)
    s11 = 20 * np.log10(np.abs(data[:, 3] + 1j * data[:, 4])).reshape(32, POINTS)
    states_plot(frequency, gains, Path(folder) / "states.png")
    noise_plot(frequency, s11, noise, Path(folder) / "noise_s11.png")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
