"""Sweep the channel model over temperature, supply and code with the 27 C table of a model_check run,
and write the record doc/model_sweep.rst and its data doc/model_sweep.csv."""

from __future__ import annotations

import argparse
import datetime
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

from channel_common import (CAL_FREQUENCIES, NOMINAL, BenchError, alter_code, read_complex, run_ngspice,  # noqa: E402
                            set_conditions, spiceinit)
from model_check import OSDI, model_circuit, states_deck  # noqa: E402
from tamebeam import cal, measure  # noqa: E402

TEMPS = np.arange(-40.0, 105.1, 5.0)
SUPPLIES = (2.375, 2.4375, 2.5, 2.5625, 2.625)
CODE_TEMPS = (-40.0, 27.0, 105.0)
CODE_FREQUENCY = 24.1e9
TABLE_TEMPS = (-40.0, -25.0, -10.0, 5.0, 20.0, 35.0, 50.0, 65.0, 80.0, 95.0, 105.0)
TABLE_SUPPLIES = (2.375, 2.5, 2.625)


def solution(words: list[int]) -> cal.Solution:
    entries = [cal.Entry(word & 31, (word >> 5) & 1, (word >> 6) & 31, (word >> 11) & 1) for word in words]
    return cal.Solution(entries=entries, offset_deg=0.0, radius=0.0, worst_error=0.0, predicted=np.array([]))


def conditions(temp: float, supply: float) -> dict:
    return {"temp": float(temp), "vdd": supply, "vdd_lv": NOMINAL["vdd_lv"] * supply / NOMINAL["vdd"]}


def sweep_states(folder: Path, card: str, tables: dict) -> list[dict]:
    runs = [(conditions(temp, supply), high, tables[high]) for temp in TEMPS for supply in SUPPLIES for high in (1, 0)]
    (folder / "sweep.dat").unlink(missing_ok=True)
    run_ngspice(states_deck(folder, "sweep", model_circuit(card), runs, 3, CAL_FREQUENCIES[0], CAL_FREQUENCIES[-1]),
                folder / "sweep.log", timeout=1800)
    swept = read_complex(folder / "sweep.dat", 3, 16 * len(runs))
    rows = []
    for run, (condition, high, _) in enumerate(runs):
        for point, frequency in enumerate(CAL_FREQUENCIES):
            states = swept[run * 16:(run + 1) * 16, point]
            phase, gain = measure.state_errors(states)
            rows.append({"temp": condition["temp"], "vdd": condition["vdd"], "range": high, "frequency": frequency,
                         "phase_rms_deg": phase, "gain_rms_db": gain, "gain_db": measure.mean_gain_db(states)})
    return rows


def sweep_codes(folder: Path, card: str) -> dict:
    """Each vector alone against code at 2.5 V, high range: {(vector, temp): transfers at codes 0..31}."""
    lines = [".control", "set appendwrite", "set wr_singlescale"]
    for temp in CODE_TEMPS:
        set_conditions(lines, conditions(temp, NOMINAL["vdd"]))
        for vector in range(2):
            for code in range(32):
                codes = (code, 0, 0, 0) if vector == 0 else (0, 0, code, 0)
                lines += alter_code(*codes, 1, NOMINAL["vdd_lv"])
                lines += [f"ac lin 1 {CODE_FREQUENCY:.6g} {CODE_FREQUENCY:.6g}", "let vo = v(outp) - v(outn)",
                          "wrdata codes.dat vo", "destroy all"]
    lines += [".endc", ".end"]
    deck = folder / "codes.sp"
    deck.write_text("model sweep: each vector against code\n" + model_circuit(card) + "\n".join(lines) + "\n")
    (folder / "codes.dat").unlink(missing_ok=True)
    run_ngspice(deck, folder / "codes.log")
    values = read_complex(folder / "codes.dat", 1, len(CODE_TEMPS) * 2 * 32)[:, 0].reshape(len(CODE_TEMPS), 2, 32)
    return {(vector, temp): values[index, vector] for index, temp in enumerate(CODE_TEMPS) for vector in range(2)}


def worst(rows: list[dict], key: str, **match) -> float:
    return max(row[key] for row in rows if all(np.isclose(row[name], value) for name, value in match.items()))


def table(header: list[str], body: list[list[str]]) -> str:
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return "\n".join(lines + [rule])


def record(rows: list[dict], codes: dict, source: Path, command: str) -> str:
    phase_worst = max(rows, key=lambda row: row["phase_rms_deg"])
    gain_worst = max(row["gain_rms_db"] for row in rows)
    supplies = [f"{supply:g} V" for supply in TABLE_SUPPLIES]
    phase_body = [[f"{temp:g}"] + [f"{worst(rows, 'phase_rms_deg', temp=temp, vdd=supply):.2f}"
                                   for supply in TABLE_SUPPLIES] for temp in TABLE_TEMPS]
    gain_body = [[f"{temp:g}"] + [f"{worst(rows, 'gain_rms_db', temp=temp, vdd=supply):.2f}"
                                  for supply in TABLE_SUPPLIES] for temp in TABLE_TEMPS]
    code_body = []
    for code in (1, 2, 4, 8, 16, 24):
        cells = [str(code)]
        for vector in range(2):
            for temp in CODE_TEMPS:
                value = codes[(vector, temp)][code] / codes[(vector, temp)][31]
                cells.append(f"{20 * np.log10(abs(value)):+.2f} / {np.degrees(np.angle(value)):+.1f}")
        code_body.append(cells)
    code_header = ["code"] + [f"{'IQ'[vector]} at {temp:g} C" for vector in range(2) for temp in CODE_TEMPS]
    date = datetime.date.today().isoformat()
    where = (f"{phase_worst['temp']:g} C, {phase_worst['vdd']:g} V, "
             f"{'high' if phase_worst['range'] else 'low'} range, {phase_worst['frequency'] / 1e9:g} GHz")
    return f"""Model sweeps
============

The Verilog-A model of the channel (``model/tamebeam_channel.va``) stands for the transistors in
sweeps too long for CI. It is a chain of blocks: the lna as a complex gain and a pole per range,
each vector of the vecgen as a complex gain and a pole, each DAC as its keep-alive unit and five bit
weights, each Gilbert cell as a gain that follows its degenerated gm times a quad-emitter pole at
gm / (cq + gm tf) with a polarity sign, and outbuf as a complex gain. Every quantity carries its own
temperature and supply slopes. ``model_check`` takes them from block simulations of the channel at
each corner, and holds the model to the transistors on the sixteen calibrated states.

Here the model was swept over temperature, supply and code with the table that the production
calibration fits on the model at 27 C and 2.5 V. Its parameters come from one ``model_check`` run at
tt, in which the block simulations ran on the channel with the extracted vecgen and modulator. Both
supplies move together, so 2.375 V goes with 1.14 V on VDD. Every figure below comes from the model,
not from the transistors.

``{command}`` wrote this file and ``doc/model_sweep.csv`` on {date}, from the
parameters in ``{source}``.
``doc/plots/model_sweep.py`` draws the plot below from the CSV.

Phase and gain error
--------------------

The tables give the RMS phase error (deg) and RMS gain error (dB) of the sixteen states, each the
worst of 24.0, 24.125 and 24.25 GHz and of both ranges. The worst phase error of the whole sweep is
{phase_worst['phase_rms_deg']:.2f} deg ({where}), and the worst gain error is {gain_worst:.2f} dB.

{table(['temp (C)'] + supplies, phase_body)}

{table(['temp (C)'] + supplies, gain_body)}

.. image:: plots/model_sweep.png

Vectors against code
--------------------

Each vector alone in the high range at 2.5 V and {CODE_FREQUENCY / 1e9:g} GHz, as gain (dB) and
phase (deg) against the same vector at code 31 and the same temperature. The phase falls at low
codes because the quad-emitter pole follows the tail current. At codes 1 to 3 the transistors lag
more than this, because the lower pair's own input pole, which the model leaves out, adds lag
there.

{table(code_header, code_body)}
"""


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="model_check run folder with model_card.spice and table.txt")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "model_sweep.rst")
    parser.add_argument("--data", type=Path, default=ROOT / "doc" / "model_sweep.csv")
    parser.add_argument("--command", default="make model-sweep")
    arguments = parser.parse_args()

    card = (arguments.run / "model_card.spice").read_text()
    words = [int(word, 16) for word in (arguments.run / "table.txt").read_text().split()]
    if len(words) != 32:
        raise BenchError(f"{arguments.run / 'table.txt'}: {len(words)} words, expected 32")
    tables = {0: solution(words[:16]), 1: solution(words[16:])}
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing: run make model")
    folder = ROOT / "build" / "model_sweep" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, [OSDI])

    rows = sweep_states(folder, card, tables)
    codes = sweep_codes(folder, card)
    columns = ["temp", "vdd", "range", "frequency", "phase_rms_deg", "gain_rms_db", "gain_db"]
    with arguments.data.open("w") as data:
        data.write(f"# written by {arguments.command}: the channel model swept with its 27 C table\n")
        data.write(",".join(columns) + "\n")
        for row in rows:
            data.write(",".join(f"{row[name]:.6g}" for name in columns) + "\n")
    try:
        source = arguments.run.resolve().relative_to(ROOT)
    except ValueError:
        source = arguments.run
    arguments.record.write_text(record(rows, codes, source, arguments.command))
    print(f"worst phase error {max(row['phase_rms_deg'] for row in rows):.2f} deg, "
          f"worst gain error {max(row['gain_rms_db'] for row in rows):.2f} dB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasurementError) as error:
        print(f"model sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
