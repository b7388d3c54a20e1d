"""channel_cal: calibrate the channel at 2.5 V, 1.2 V and 27 C, then judge every state at the corner."""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel_common import (NOMINAL, RANGES, BenchError, ac_lines, alter_code, calibrate, checks, circuit,  # noqa: E402
                            corner, nominal_check, OP_OPTIONS, read_complex, report, run_ngspice, set_conditions,
                            spiceinit)
from tamebeam import cal, measure  # noqa: E402

JUDGE_POINTS = 11
JUDGE_START, JUDGE_STOP = 24.0e9, 24.25e9
GAIN_INDEX = 4  # 24.1 GHz on the judging sweep


def judging_deck(here: dict, folder: Path, tables: dict[int, cal.Solution]) -> Path:
    conditions = {"vdd": here["vdd"], "vdd_lv": here["vdd_lv"], "temp": here["temp"]}
    lines = [".control", "set appendwrite", "set wr_singlescale", OP_OPTIONS]
    set_conditions(lines, NOMINAL)
    nominal_check(lines, NOMINAL["vdd_lv"])
    set_conditions(lines, conditions)
    level = conditions["vdd_lv"]
    for high in RANGES:
        for entry in tables[high].entries:
            lines += alter_code(entry.i_code, entry.i_pol, entry.q_code, entry.q_pol, high, level)
            lines += ac_lines("judge.dat", JUDGE_POINTS, JUDGE_START, JUDGE_STOP)
    for entry in tables[1].entries:
        lines += alter_code(entry.i_code, entry.i_pol, entry.q_code, entry.q_pol, 1, level)
        lines += ["noise v(outp,outn) vrf lin 1 24.1g 24.1g", "wrdata noise.dat inoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    deck = folder / "judge.sp"
    deck.write_text("channel_cal: every state at the corner\n" + circuit(here) + "\n".join(lines) + "\n")
    return deck


def main() -> int:
    here = corner()
    folder = here["dir"]
    spiceinit(folder)
    tables, reference = calibrate(here, folder)
    print(f"calibrated at {NOMINAL['vdd']} V, {NOMINAL['vdd_lv']} V and {NOMINAL['temp']} C")
    report("cal_check_icc_ma", reference[0])

    for path in ("judge.dat", "noise.dat"):
        (folder / path).unlink(missing_ok=True)
    output = run_ngspice(judging_deck(here, folder, tables), folder / "judge.log")
    again = checks(output)
    if not np.allclose(again, reference, rtol=1e-6):
        raise BenchError(f"the two runs disagree at nominal ({again} against {reference}): "
                         "they did not see the same mismatch draw")
    print(f"judged at {here['vdd']} V, {here['vdd_lv']} V and {here['temp']} C")
    report("judge_check_icc_ma", again[0])

    judged = read_complex(folder / "judge.dat", JUDGE_POINTS, 2 * 16)
    phase_rms, gain_rms, mean_gain = [], [], {}
    for block, high in enumerate(RANGES):
        states = judged[block * 16:(block + 1) * 16]
        for point in range(JUDGE_POINTS):
            phase, gain = measure.state_errors(states[:, point])
            phase_rms.append(phase)
            gain_rms.append(gain)
        mean_gain[high] = measure.mean_gain_db(states[:, GAIN_INDEX])

    noise = np.loadtxt(folder / "noise.dat", ndmin=2)
    if noise.shape != (16, 2):
        raise BenchError(f"noise.dat: shape {noise.shape}, expected 16 rows of 2")
    noise_figures = [measure.noise_figure_db(value, here["temp"]) for value in noise[:, 1]]

    report("gain_high_db", mean_gain[1])
    report("gain_low_db", mean_gain[0])
    report("range_step_db", mean_gain[1] - mean_gain[0])
    report("nf_db", measure.worst(noise_figures, "noise figure"))
    report("phase_rms_deg", measure.worst(phase_rms, "phase error"))
    report("gain_rms_db", measure.worst(gain_rms, "gain error"))
    report("cal_worst_state", max(tables[0].worst_error, tables[1].worst_error))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, cal.CalibrationError, measure.MeasurementError) as error:
        print(f"channel_cal failed: {error}", file=sys.stderr)
        sys.exit(1)
