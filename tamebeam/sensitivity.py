"""Calibrated state errors when the tester measures with noise, from a dense vector record.

The record holds each vector alone at every code and polarity and the zero vector at all four
polarity pairs. We take the tester's measurement from it at the calibration codes, add gain and
phase noise of a fixed seed, solve, and judge the chosen states on the record itself by
superposition of the two vectors, which is the same assumption the calibration makes.
"""

from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tamebeam import cal, measure

COLUMNS = cal.RECORD_COLUMNS
LEVELS = ((0.05, 0.3), (0.1, 1.0), (0.2, 2.0))


class RecordError(ValueError):
    pass


@dataclass
class Record:
    """One range: vectors[v, p, code, f] for codes 0..31 (code 0 is the zero vector), zero[pi, pq, f]."""

    frequencies: np.ndarray
    vectors: np.ndarray
    zero: np.ndarray


def read_record(path: Path) -> dict[int, Record]:
    try:
        settings = cal.read_record(path)
    except cal.CalibrationError as error:
        raise RecordError(str(error)) from None
    frequencies = np.array(sorted({frequency for phasors in settings.values() for frequency in phasors}))
    size = cal.FULL_CODE + 1
    records = {}
    for high in (0, 1):
        vectors = np.full((2, 2, size, frequencies.size), np.nan, dtype=complex)
        zero = np.full((2, 2, frequencies.size), np.nan, dtype=complex)
        for (setting_range, i_code, i_pol, q_code, q_pol), phasors in settings.items():
            if setting_range != high:
                continue
            for frequency, value in phasors.items():
                f = int(np.searchsorted(frequencies, frequency))
                if i_code == 0 and q_code == 0:
                    zero[i_pol, q_pol, f] = value
                elif q_code == 0 and q_pol == 0:
                    vectors[0, i_pol, i_code, f] = value
                elif i_code == 0 and i_pol == 0:
                    vectors[1, q_pol, q_code, f] = value
                else:
                    raise RecordError(f"{path}: a row sets both vectors")
        vectors[0, :, 0] = zero[:, 0]
        vectors[1, :, 0] = zero[0, :]
        if np.any(np.isnan(vectors)) or np.any(np.isnan(zero)):
            raise RecordError(f"{path}: range {high} lacks rows")
        records[high] = Record(frequencies=frequencies, vectors=vectors, zero=zero)
    return records


def tester_measurement(record: Record) -> cal.Measurement:
    return cal.Measurement(frequencies=record.frequencies, vectors=record.vectors[:, :, list(cal.CODES)],
                           zero=record.zero.copy())


def add_noise(measurement: cal.Measurement, gain_db: float, phase_deg: float,
              generator: np.random.Generator) -> cal.Measurement:
    """Every reading scaled by a gain error and turned by a phase error, both normal with these sigmas."""
    def noisy(values):
        gain = 10 ** (generator.normal(0.0, gain_db, values.shape) / 20)
        turn = np.exp(1j * np.radians(generator.normal(0.0, phase_deg, values.shape)))
        return values * gain * turn

    return cal.Measurement(frequencies=measurement.frequencies, vectors=noisy(measurement.vectors),
                           zero=noisy(measurement.zero))


def states(record: Record, solution: cal.Solution) -> np.ndarray:
    """The chosen states at every frequency of the record, state by state."""
    values = []
    for entry in solution.entries:
        zero = record.zero[entry.i_pol, entry.q_pol]
        i_part = record.vectors[0, entry.i_pol, entry.i_code] - record.zero[entry.i_pol, 0]
        q_part = record.vectors[1, entry.q_pol, entry.q_code] - record.zero[0, entry.q_pol]
        values.append(zero + i_part + q_part)
    return np.array(values)


def errors(records: dict[int, Record], measurements: dict[int, cal.Measurement]) -> tuple[float, float]:
    """Worst rms phase and gain error over both ranges and every frequency of the record."""
    solutions = cal.solve_ranges(measurements)
    phase, gain = [], []
    for high, record in records.items():
        chosen = states(record, solutions[high])
        for f in range(record.frequencies.size):
            p, g = measure.state_errors(chosen[:, f])
            phase.append(p)
            gain.append(g)
    return measure.worst(phase, "phase error"), measure.worst(gain, "gain error")


def study(records: dict[int, Record], levels=LEVELS, trials: int = 50, seed: int = 1) -> list[dict]:
    generator = np.random.default_rng(seed)
    clean = {high: tester_measurement(record) for high, record in records.items()}
    rows = [{"gain_db": 0.0, "phase_deg": 0.0, "refused": 0, "results": [errors(records, clean)]}]
    for gain_db, phase_deg in levels:
        results, refused = [], 0
        for _ in range(trials):
            noisy = {high: add_noise(measurement, gain_db, phase_deg, generator)
                     for high, measurement in clean.items()}
            try:
                results.append(errors(records, noisy))
            except cal.CalibrationError:
                refused += 1
        rows.append({"gain_db": gain_db, "phase_deg": phase_deg, "refused": refused, "results": results})
    return rows


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", type=Path)
    parser.add_argument("--trials", type=int, default=50)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    rows = study(read_record(arguments.record), trials=arguments.trials, seed=arguments.seed)
    print("noise dB  noise deg  solved  refused  phase rms deg mean/worst  gain rms dB mean/worst")
    for row in rows:
        results = np.array(row["results"]).reshape(-1, 2)
        print(f"{row['gain_db']:8.2f}  {row['phase_deg']:9.1f}  {len(results):6d}  {row['refused']:7d}  "
              f"{results[:, 0].mean():10.2f} / {results[:, 0].max():5.2f}  "
              f"{results[:, 1].mean():10.3f} / {results[:, 1].max():5.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
