"""Datasheet runs on the transistor channel: curves against frequency, and a dense vector record."""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel_common import (CAL_FREQUENCIES, NOMINAL, RANGES, BenchError, ac_lines, alter_code, calibrate,  # noqa: E402
                            circuit, corner, measurement_settings, nominal_check, read_complex, report,
                            run_ngspice, set_conditions, spiceinit)
from tamebeam import cal, measure  # noqa: E402

SWEEP_POINTS = 81
SWEEP_START, SWEEP_STOP = 20e9, 28e9
NOISE_POINTS = 41


def sweep(datafile: str) -> list[str]:
    # with 2 V of EMF behind 50 Ohm, v(rfin) - 1 is S11
    return [f"ac lin {SWEEP_POINTS} {SWEEP_START:.6g} {SWEEP_STOP:.6g}", "let vo = v(outp) - v(outn)",
            "let s11 = v(rfin) - 1", f"wrdata {datafile} vo s11", "destroy all"]


def curves(here: dict, folder: Path) -> int:
    tables, reference = calibrate(here, folder)
    report("cal_check_icc_ma", reference[0])
    for path in ("curves.dat", "noise.dat"):
        (folder / path).unlink(missing_ok=True)

    lines = [".control", "set appendwrite", "set wr_singlescale"]
    set_conditions(lines, {"vdd": here["vdd"], "vdd_lv": here["vdd_lv"], "temp": here["temp"]})
    level = here["vdd_lv"]
    for high in RANGES:
        for entry in tables[high].entries:
            lines += alter_code(entry.i_code, entry.i_pol, entry.q_code, entry.q_pol, high, level)
            lines += sweep("curves.dat")
    for high in RANGES:
        entry = tables[high].entries[0]
        lines += alter_code(entry.i_code, entry.i_pol, entry.q_code, entry.q_pol, high, level)
        lines += [f"noise v(outp,outn) vrf lin {NOISE_POINTS} {SWEEP_START:.6g} {SWEEP_STOP:.6g}",
                  "setplot noise1", "wrdata noise.dat inoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    deck = folder / "curves.sp"
    deck.write_text("datasheet curves: every calibrated state from 20 to 28 GHz\n" + circuit(here)
                    + "\n".join(lines) + "\n")
    run_ngspice(deck, folder / "curves.log", timeout=1800)

    data = np.loadtxt(folder / "curves.dat", ndmin=2)
    if data.shape != (32 * SWEEP_POINTS, 5):
        raise BenchError(f"curves.dat: shape {data.shape}, expected {(32 * SWEEP_POINTS, 5)}")
    noise = np.loadtxt(folder / "noise.dat", ndmin=2)
    if noise.shape != (2 * NOISE_POINTS, 2):
        raise BenchError(f"noise.dat: shape {noise.shape}, expected {(2 * NOISE_POINTS, 2)}")

    frequency = data[:SWEEP_POINTS, 0]
    at = int(np.argmin(np.abs(frequency - 24.1e9)))
    gains = (data[:, 1] + 1j * data[:, 2]).reshape(32, SWEEP_POINTS)
    for high in RANGES:
        report(f"gain_{'high' if high else 'low'}_db", measure.mean_gain_db(gains[16 * high:16 * high + 16, at]))
    band = (frequency >= 23e9 - 1) & (frequency <= 25e9 + 1)
    s11 = 20 * np.log10(np.abs(data[:, 3] + 1j * data[:, 4])).reshape(32, SWEEP_POINTS)
    report("s11_max_db", float(np.max(s11[:, band])))
    noise_at = [measure.noise_figure_db(value, here["temp"]) for value in noise[NOISE_POINTS:, 1]]
    report("nf_24g1_db", float(np.interp(24.1e9, noise[NOISE_POINTS:, 0], noise_at)))
    return 0


def vectors(here: dict, folder: Path) -> int:
    """Each vector alone at every code and polarity, and the zero vector, at the calibration points."""
    (folder / "vectors.dat").unlink(missing_ok=True)
    codes = range(1, cal.FULL_CODE + 1)
    lines = [".control", "set appendwrite", "set wr_singlescale"]
    set_conditions(lines, NOMINAL)
    nominal_check(lines, NOMINAL["vdd_lv"])
    level = NOMINAL["vdd_lv"]
    for high, *setting in measurement_settings(codes):
        lines += alter_code(*setting, high, level)
        lines += ac_lines("vectors.dat", 3, CAL_FREQUENCIES[0], CAL_FREQUENCIES[-1])
    lines += [".endc", ".end"]
    deck = folder / "vectors.sp"
    deck.write_text("vector record: every code of each vector at nominal\n" + circuit(here)
                    + "\n".join(lines) + "\n")
    run_ngspice(deck, folder / "vectors.log", timeout=3600)
    per_range = 2 * 2 * len(codes) + 4
    values = read_complex(folder / "vectors.dat", len(CAL_FREQUENCIES), 2 * per_range)
    report("records", values.shape[0])
    return 0


def main() -> int:
    here = corner()
    spiceinit(here["dir"])
    runs = {"curves": curves, "vectors": vectors}
    if len(sys.argv) != 2 or sys.argv[1] not in runs:
        raise BenchError(f"usage: datasheet_runs.py {'|'.join(runs)}")
    return runs[sys.argv[1]](here, here["dir"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, cal.CalibrationError, measure.MeasurementError) as error:
        print(f"datasheet_runs failed: {error}", file=sys.stderr)
        sys.exit(1)
