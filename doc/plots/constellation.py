"""Draw the calibrated states of both ranges from a channel_cal run (writes constellation.png)."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINTS = 11
GAIN_INDEX = 4


def main(run: str, output: str) -> None:
    data = np.loadtxt(Path(run) / "judge.dat", ndmin=2)
    values = (data[:, 1] + 1j * data[:, 2]).reshape(32, POINTS)[:, GAIN_INDEX]
    figure, axis = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    for start, label, marker in ((16, "high range", "o"), (0, "low range", "s")):
        states = values[start:start + 16]
        axis.plot(states.real, states.imag, marker, label=label, markersize=5)
        for state, point in enumerate(states):
            axis.annotate(str(state), (point.real, point.imag), fontsize=6, xytext=(3, 3),
                          textcoords="offset points")
    limit = 1.15 * np.max(np.abs(values))
    axis.set_xlim(-limit, limit)
    axis.set_ylim(-limit, limit)
    axis.set_aspect("equal")
    axis.axhline(0, color="0.8", linewidth=0.5)
    axis.axvline(0, color="0.8", linewidth=0.5)
    axis.set_xlabel("real, V/V")
    axis.set_ylabel("imaginary, V/V")
    axis.set_title("Calibrated states at 24.1 GHz", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
