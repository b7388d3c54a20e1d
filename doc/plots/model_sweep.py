"""Draw the model's RMS phase and gain error against temperature and supply (writes model_sweep.png)."""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(data_path: str, output: str) -> None:
    data = np.genfromtxt(data_path, delimiter=",", names=True, skip_header=1)
    temps = np.unique(data["temp"])
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100)
    for supply in np.unique(data["vdd"]):
        rows = data[np.isclose(data["vdd"], supply)]
        # worst of both ranges and the three frequencies at each temperature
        phase = [rows["phase_rms_deg"][np.isclose(rows["temp"], temp)].max() for temp in temps]
        gain = [rows["gain_rms_db"][np.isclose(rows["temp"], temp)].max() for temp in temps]
        axes[0].plot(temps, phase, marker=".", label=f"{supply:g} V")
        axes[1].plot(temps, gain, marker=".", label=f"{supply:g} V")
    for axis, label in ((axes[0], "RMS phase error, deg"), (axes[1], "RMS gain error, dB")):
        axis.set_xlabel("temperature, C")
        axis.set_ylabel(label)
        axis.set_ylim(bottom=0)
        axis.grid(color="0.9", linewidth=0.5)
    axes[0].legend(fontsize=7, title="VCC", title_fontsize=7)
    figure.suptitle("Channel model with the 27 C, 2.5 V table, worst of 24.0 to 24.25 GHz and both ranges",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
