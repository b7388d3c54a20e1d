"""Figures that the tamebeam benches print, computed from simulated transfers and waveforms."""

from __future__ import annotations

import math
from typing import Sequence

import numpy as np

BOLTZMANN = 1.380649e-23
STEP_DEG = 22.5


class MeasurementError(ValueError):
    """A measurement could not be made from the data given."""


def _finite_complex(values, length: int | None, name: str) -> np.ndarray:
    if values is None:
        raise MeasurementError(f"{name}: no data")
    array = np.asarray(values, dtype=complex)
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a flat list, got shape {array.shape}")
    if length is not None and array.size != length:
        raise MeasurementError(f"{name}: expected {length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: values are missing or not finite")
    if np.any(array == 0):
        raise MeasurementError(f"{name}: a transfer of exactly zero has no phase")
    return array


def wrap_deg(angle):
    """Wrap degrees into [-180, 180)."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def state_errors(transfers: Sequence[complex], states: Sequence[int] | None = None) -> tuple[float, float]:
    """RMS phase error (deg) and RMS gain error (dB) of phase states.

    Each state k should sit at the common phase plus k * 22.5 deg, all at one gain. The common
    phase (circular mean) and the mean gain in dB are removed before the RMS is taken.
    """
    if states is None:
        states = range(16)
    states = list(states)
    values = _finite_complex(transfers, len(states), "state transfers")

    ideal = np.radians(STEP_DEG * np.asarray(states, dtype=float))
    rotated = values / np.abs(values) * np.exp(-1j * ideal)
    common = np.angle(np.mean(rotated))
    phase_error = wrap_deg(np.degrees(np.angle(rotated)) - np.degrees(common))
    gain_db = 20.0 * np.log10(np.abs(values))
    gain_error = gain_db - np.mean(gain_db)
    return float(np.sqrt(np.mean(phase_error ** 2))), float(np.sqrt(np.mean(gain_error ** 2)))


def mean_gain_db(transfers: Sequence[complex]) -> float:
    """Mean of the states' gains in dB."""
    values = _finite_complex(transfers, None, "transfers")
    return float(np.mean(20.0 * np.log10(np.abs(values))))


def worst(values: Sequence[float], name: str = "figure") -> float:
    """Largest of several results; every one must be a finite number."""
    array = np.asarray(list(values), dtype=float)
    if array.size == 0:
        raise MeasurementError(f"{name}: no results to take the worst of")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: a result is missing or not finite")
    return float(np.max(array))


def noise_figure_db(input_noise_v: float, temp_c: float, source_ohm: float = 50.0) -> float:
    """Noise figure with the source referred to 290 K.

    input_noise_v is the input-referred noise density (V/sqrt(Hz)) at the source EMF, from a
    .noise run at temp_c, so it holds the source resistor's own noise at that temperature.
    """
    if not (math.isfinite(input_noise_v) and input_noise_v > 0):
        raise MeasurementError(f"input noise {input_noise_v!r} is not a positive number")
    if source_ohm <= 0:
        raise MeasurementError("source resistance must be positive")
    kelvin = temp_c + 273.15
    reference = 4.0 * BOLTZMANN * 290.0 * source_ohm
    excess = input_noise_v ** 2 - 4.0 * BOLTZMANN * (kelvin - 290.0) * source_ohm
    factor = excess / reference
    if factor < 1.0:
        raise MeasurementError(f"noise factor {factor:.3f} is below 1: the input noise is too low to be real")
    return float(10.0 * math.log10(factor))


def tone_phasor(time, signal, frequency: float, start: float, stop: float, points_per_cycle: int = 64) -> complex:
    """Complex amplitude of one tone over [start, stop], which should hold whole cycles.

    The waveform is resampled uniformly (the simulator's steps are not) and correlated with
    exp(-j 2 pi f t), so a cosine of amplitude A and phase p gives A exp(j p).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise MeasurementError("waveform: time and signal must be equal flat lists of at least 4 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform: values are missing or not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("waveform: time runs backwards")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"waveform: window {start:g} to {stop:g} s lies outside the record")
    cycles = (stop - start) * frequency
    if cycles < 1:
        raise MeasurementError("waveform: the window holds less than one cycle")
    count = int(round(cycles * points_per_cycle))
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    resampled = np.interp(grid, time, signal)
    return complex(2.0 * np.mean(resampled * np.exp(-2j * np.pi * frequency * grid)))


def two_tone_iip3_dbm(input_dbm: float, fundamental: complex, intermod: complex) -> float:
    """Input IP3 from one tone's output phasor and its third-order product at the same port."""
    for name, value in (("fundamental", fundamental), ("intermodulation product", intermod)):
        if not np.isfinite(value) or abs(value) == 0:
            raise MeasurementError(f"two-tone: the {name} is missing or zero")
    if abs(intermod) >= abs(fundamental):
        raise MeasurementError("two-tone: the intermodulation product is not below the fundamental")
    delta_db = 20.0 * math.log10(abs(fundamental) / abs(intermod))
    return float(input_dbm + delta_db / 2.0)


def settle_times(time, signal, edges: Sequence[float], tolerance: float = 0.01) -> list[float]:
    """Time from each edge until the signal stays within tolerance of its value before the next edge."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("settling: time and signal must be equal flat lists")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("settling: values are missing or not finite")
    edges = sorted(float(edge) for edge in edges)
    if not edges:
        raise MeasurementError("settling: no edges given")
    bounds = edges[1:] + [float(time[-1])]
    results = []
    for edge, end in zip(edges, bounds):
        inside = (time >= edge) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"settling: no samples after the edge at {edge:g} s")
        window_time = time[inside]
        window = signal[inside]
        final = window[-1]
        if final == 0:
            raise MeasurementError(f"settling: the value after the edge at {edge:g} s is zero")
        outside = np.abs(window - final) > tolerance * abs(final)
        if not np.any(outside):
            results.append(0.0)
            continue
        last = np.nonzero(outside)[0][-1]
        if last + 1 >= window_time.size:
            raise MeasurementError(f"settling: the signal had not settled before {end:g} s")
        results.append(float(window_time[last + 1] - edge))
    return results


def phase_difference_deg(transfers: Sequence[complex], reference: Sequence[complex]) -> float:
    """Largest difference of a state's phase between two sets of transfers, common phase removed.

    The common phase is the circular mean of the per-state phase differences, so a pure rotation of
    every state reads zero.
    """
    values = _finite_complex(transfers, None, "transfers")
    against = _finite_complex(reference, values.size, "reference transfers")
    ratio = values / against
    unit = ratio / np.abs(ratio)
    common = np.angle(np.mean(unit))
    difference = wrap_deg(np.degrees(np.angle(unit) - common))
    return float(np.max(np.abs(difference)))
