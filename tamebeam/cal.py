"""Production calibration of the vector modulator.

For each range the tester measures the I and Q vectors alone, each polarity, at a few DAC
codes, and the zero vector (both codes 0) at all four polarity pairs. We fit magnitude and
phase against code, predict every code and polarity pair by superposition, and pick for each
of the sixteen states the pair nearest a circle of ideal 22.5 deg steps. The common phase and
the radius of that circle are searched to minimise the worst state.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = (2, 4, 8, 16, 24, 31)
FULL_CODE = 31
STATES = 16
STEP_DEG = 22.5

# refusal bounds
POLARITY_TOLERANCE_DEG = 20.0
ANGLE_RANGE_DEG = (60.0, 120.0)
WORST_STATE_BOUND = 0.12

# measurement record: one phasor a line, '#' starts a comment
RECORD_COLUMNS = ("range", "i_code", "i_pol", "q_code", "q_pol", "frequency_hz", "real", "imag")

# radius shares whose worst state is this close to the best count as equally good
TIE_TOLERANCE = 0.003


class CalibrationError(ValueError):
    """The measurement cannot be calibrated; the message says why."""


@dataclass
class Measurement:
    """One range's calibration measurement.

    vectors[v, p, c, f]: the output phasor with vector v (0 = I, 1 = Q) alone at polarity p and
    code CODES[c], the other vector at code 0 and polarity 0, at frequency f.
    zero[pi, pq, f]: both codes 0, at I polarity pi and Q polarity pq.
    """

    frequencies: np.ndarray
    vectors: np.ndarray
    zero: np.ndarray


@dataclass
class Entry:
    i_code: int
    i_pol: int
    q_code: int
    q_pol: int

    def word(self) -> int:
        """12-bit table word: {q_pol, q_code, i_pol, i_code}."""
        return (self.q_pol << 11) | (self.q_code << 6) | (self.i_pol << 5) | self.i_code


@dataclass
class Solution:
    entries: list[Entry]
    offset_deg: float
    radius: float
    worst_error: float
    predicted: np.ndarray


def check(measurement: Measurement) -> None:
    """Refuse a measurement that is missing, garbled or physically wrong."""
    frequencies = np.asarray(measurement.frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise CalibrationError("frequencies must be a non-empty flat list")
    count = frequencies.size
    for name, data, shape in (
        ("vectors", measurement.vectors, (2, 2, len(CODES), count)),
        ("zero vector", measurement.zero, (2, 2, count)),
    ):
        if data is None:
            raise CalibrationError(f"{name}: missing")
        array = np.asarray(data)
        if array.shape != shape:
            raise CalibrationError(f"{name}: shape {array.shape}, expected {shape}")
        if not np.all(np.isfinite(array.astype(complex))):
            raise CalibrationError(f"{name}: values are missing or not finite")

    deltas = vector_deltas(measurement)
    magnitude = np.abs(deltas)
    if np.any(np.diff(magnitude, axis=2) <= 0):
        v, p, c, f = np.argwhere(np.diff(magnitude, axis=2) <= 0)[0]
        raise CalibrationError(
            f"{'IQ'[v]} vector, polarity {p}: magnitude does not rise from code {CODES[c]} "
            f"to code {CODES[c + 1]} at {frequencies[f] / 1e9:.3f} GHz")

    for v in range(2):
        opposite = np.degrees(np.angle(deltas[v, 1, -1] / deltas[v, 0, -1]))
        miss = np.max(np.abs(np.abs(opposite) - 180.0))
        if miss > POLARITY_TOLERANCE_DEG:
            raise CalibrationError(
                f"{'IQ'[v]} vector: its polarities are {180.0 - miss:.1f} deg apart, "
                f"more than {POLARITY_TOLERANCE_DEG:.0f} deg from opposite")

    between = np.abs(np.degrees(np.angle(deltas[1, 0, -1] / deltas[0, 0, -1])))
    low, high = ANGLE_RANGE_DEG
    if np.any(between < low) or np.any(between > high):
        raise CalibrationError(
            f"angle between the I and Q vectors is {between.min():.1f} to {between.max():.1f} deg, "
            f"outside {low:.0f} to {high:.0f} deg")


def vector_deltas(measurement: Measurement) -> np.ndarray:
    """Each vector's own contribution: the measurement less the zero vector it was taken on."""
    vectors = np.asarray(measurement.vectors, dtype=complex)
    zero = np.asarray(measurement.zero, dtype=complex)
    deltas = np.empty_like(vectors)
    for p in range(2):
        deltas[0, p] = vectors[0, p] - zero[p, 0][None, :]
        deltas[1, p] = vectors[1, p] - zero[0, p][None, :]
    return deltas


def fit_codes(deltas: np.ndarray) -> np.ndarray:
    """Contribution of each vector and polarity at every code 0..31, per frequency.

    Magnitude is interpolated linearly in code through zero at code 0, and the unwrapped
    phase linearly between measured codes, extended from the two lowest codes below code 2.
    """
    codes = np.arange(FULL_CODE + 1)
    measured = np.asarray(CODES, dtype=float)
    shape = deltas.shape
    fitted = np.zeros((shape[0], shape[1], codes.size, shape[3]), dtype=complex)
    for v in range(shape[0]):
        for p in range(shape[1]):
            for f in range(shape[3]):
                points = deltas[v, p, :, f]
                magnitude = np.interp(codes, np.concatenate(([0.0], measured)),
                                      np.concatenate(([0.0], np.abs(points))))
                phase = np.unwrap(np.angle(points))
                slope = (phase[1] - phase[0]) / (measured[1] - measured[0])
                fitted_phase = np.interp(codes, measured, phase)
                low = codes < measured[0]
                fitted_phase[low] = phase[0] + slope * (codes[low] - measured[0])
                fitted[v, p, :, f] = magnitude * np.exp(1j * fitted_phase)
    return fitted


def candidates(measurement: Measurement, frequency_index: int) -> tuple[np.ndarray, np.ndarray]:
    """Predicted output of every (i_pol, q_pol, i_code, q_code) at one frequency."""
    fitted = fit_codes(vector_deltas(measurement))[:, :, :, frequency_index]
    zero = np.asarray(measurement.zero, dtype=complex)[:, :, frequency_index]
    size = FULL_CODE + 1
    points = (zero[:, :, None, None]
              + fitted[0][:, None, :, None]
              + fitted[1][None, :, None, :])
    index = np.indices((2, 2, size, size)).reshape(4, -1).T
    return points.reshape(-1), index


def _assign(points: np.ndarray, offset_deg: np.ndarray, radius: np.ndarray):
    """Best candidate and its relative error for every state, over a grid of offsets and radii."""
    angles = np.radians(offset_deg[:, None] + STEP_DEG * np.arange(STATES)[None, :])
    targets = radius[:, None, None] * np.exp(1j * angles)[None, :, :]
    distance = np.abs(points[None, None, None, :] - targets[..., None]) / radius[:, None, None, None]
    best = np.argmin(distance, axis=-1)
    error = np.take_along_axis(distance, best[..., None], axis=-1)[..., 0]
    return best, error


def solve(measurement: Measurement, frequency_index: int | None = None) -> Solution:
    """Choose the sixteen states' codes and polarities for one range."""
    return solve_ranges({0: measurement}, frequency_index)[0]


def solve_ranges(measurements: dict, frequency_index: int | None = None) -> dict:
    """Solve several ranges on one radius, taken as a share of each range's weaker vector.

    Sharing the share keeps the ratio of the ranges' calibrated gains equal to the ratio of their
    vectors, so the range step is the RF path's own and not an accident of two searches. Among
    shares whose worst state is within TIE_TOLERANCE of the best, the largest is taken, because it
    gives the most gain for the same accuracy.
    """
    setups = {}
    for key, measurement in measurements.items():
        check(measurement)
        index = len(measurement.frequencies) // 2 if frequency_index is None else frequency_index
        points, combos = candidates(measurement, index)
        weaker = float(np.min(np.abs(vector_deltas(measurement)[:, :, -1, index])))
        setups[key] = (points, combos, weaker)

    def worst_at(share):
        results = {}
        for key, (points, _, weaker) in setups.items():
            results[key] = _best_offset(points, weaker * share)
        return max(error for _, error in results.values()), results

    coarse = np.arange(0.60, 1.0001, 0.02)
    scores = [worst_at(share)[0] for share in coarse]
    centre = _largest_near_best(coarse, scores)
    fine = np.clip(centre + np.arange(-0.02, 0.02001, 0.004), 0.60, 1.0)
    scores = [worst_at(share)[0] for share in fine]
    share = _largest_near_best(fine, scores)
    _, results = worst_at(share)

    solutions = {}
    for key, (points, combos, weaker) in setups.items():
        offset, _ = results[key]
        radius = weaker * share
        chosen, error = _assign(points, np.array([offset]), np.array([radius]))
        chosen = chosen[0, 0]
        worst_error = float(np.max(error[0, 0]))
        if worst_error > WORST_STATE_BOUND:
            raise CalibrationError(
                f"range {key}: worst state misses its ideal point by {worst_error:.3f} of the radius, "
                f"more than the bound of {WORST_STATE_BOUND}")
        entries = []
        for candidate in chosen:
            i_pol, q_pol, i_code, q_code = (int(value) for value in combos[candidate])
            entries.append(Entry(i_code=i_code, i_pol=i_pol, q_code=q_code, q_pol=q_pol))
        solutions[key] = Solution(entries=entries, offset_deg=float(offset % 360.0), radius=radius,
                                  worst_error=worst_error, predicted=points[chosen])
    return solutions



def _largest_near_best(shares, scores) -> float:
    best = min(scores)
    near = [share for share, score in zip(shares, scores) if score <= best + TIE_TOLERANCE]
    return float(max(near))


def _best_offset(points: np.ndarray, radius: float) -> tuple[float, float]:
    """Common phase offset that minimises the worst state at one radius, and that worst error."""
    offsets = np.arange(0.0, STEP_DEG, 1.0)
    _, error = _assign(points, offsets, np.array([radius]))
    worst = np.max(error[0], axis=-1)
    centre = float(offsets[int(np.argmin(worst))])
    offsets = centre + np.arange(-1.0, 1.0001, 0.1)
    _, error = _assign(points, offsets, np.array([radius]))
    worst = np.max(error[0], axis=-1)
    pick = int(np.argmin(worst))
    return float(offsets[pick]), float(worst[pick])


def table_words(high: Solution, low: Solution) -> list[int]:
    """The decoder's 32 words, addressed by {range, state}: low range first (range = 0)."""
    return [entry.word() for entry in low.entries] + [entry.word() for entry in high.entries]


def read_record(path: Path) -> dict[tuple[int, int, int, int, int], dict[float, complex]]:
    """Every setting of a measurement record, (range, i_code, i_pol, q_code, q_pol), with its phasors."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CalibrationError(f"{path}: {error.strerror or error}") from None
    settings: dict = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != len(RECORD_COLUMNS):
            raise CalibrationError(f"{path}, line {number}: {len(fields)} fields, expected {len(RECORD_COLUMNS)} "
                                   f"({' '.join(RECORD_COLUMNS)})")
        try:
            setting = tuple(int(field) for field in fields[:5])
            frequency, real, imag = (float(field) for field in fields[5:])
        except ValueError:
            raise CalibrationError(f"{path}, line {number}: not a number where one is expected") from None
        high, i_code, i_pol, q_code, q_pol = setting
        if high not in (0, 1) or i_pol not in (0, 1) or q_pol not in (0, 1) \
                or not 0 <= i_code <= FULL_CODE or not 0 <= q_code <= FULL_CODE:
            raise CalibrationError(f"{path}, line {number}: range, codes or polarities out of range")
        if not all(np.isfinite((frequency, real, imag))) or frequency <= 0:
            raise CalibrationError(f"{path}, line {number}: frequency or phasor not finite")
        phasors = settings.setdefault(setting, {})
        if frequency in phasors:
            raise CalibrationError(f"{path}, line {number}: a second reading of the same setting and frequency")
        phasors[frequency] = complex(real, imag)
    if not settings:
        raise CalibrationError(f"{path}: no readings")
    return settings


def record_measurements(path: Path) -> dict[int, Measurement]:
    """Both ranges' calibration measurements from a record; settings at other codes are left unused."""
    settings = read_record(path)
    frequencies = sorted(next(iter(settings.values())))
    measurements = {}
    for high in (0, 1):
        def reading(i_code, i_pol, q_code, q_pol):
            phasors = settings.get((high, i_code, i_pol, q_code, q_pol))
            if phasors is None:
                raise CalibrationError(f"{path}: no reading at range {high}, I code {i_code} polarity {i_pol}, "
                                       f"Q code {q_code} polarity {q_pol}")
            if sorted(phasors) != frequencies:
                raise CalibrationError(f"{path}: range {high}, I {i_code}/{i_pol}, Q {q_code}/{q_pol} is read at "
                                       f"other frequencies than the rest")
            return [phasors[frequency] for frequency in frequencies]

        vectors = np.array([[[reading(code, polarity, 0, 0) if vector == 0 else reading(0, 0, code, polarity)
                              for code in CODES] for polarity in range(2)] for vector in range(2)])
        zero = np.array([[reading(0, i_pol, 0, q_pol) for q_pol in range(2)] for i_pol in range(2)])
        measurements[high] = Measurement(frequencies=np.array(frequencies), vectors=vectors, zero=zero)
    return measurements


def main(arguments: list[str] | None = None) -> int:
    from tamebeam.table import format_table

    parser = argparse.ArgumentParser(prog="python -m tamebeam.cal",
                                     description="Solve the decoder table from a measurement record.")
    parser.add_argument("record", type=Path, help="measurement record, columns " + " ".join(RECORD_COLUMNS))
    parser.add_argument("-o", "--output", type=Path, default=Path("table.hex"),
                        help="table file, 32 hex words in load order (default table.hex)")
    options = parser.parse_args(arguments)
    try:
        solutions = solve_ranges(record_measurements(options.record))
    except CalibrationError as error:
        print(f"calibration refused: {error}", file=sys.stderr)
        print("no table written", file=sys.stderr)
        return 1

    words = table_words(high=solutions[1], low=solutions[0])
    try:
        options.output.write_text("".join(f"{word:03x}\n" for word in words))
    except OSError as error:
        print(f"{options.output}: {error.strerror or error}", file=sys.stderr)
        return 1
    print(format_table(words), end="")
    for high, name in ((0, "low"), (1, "high")):
        print(f"{name} range: common phase {solutions[high].offset_deg:.1f} deg, "
              f"worst state {solutions[high].worst_error:.3f} of the radius")
    print(f"table written to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
