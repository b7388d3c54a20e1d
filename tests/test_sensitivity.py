from pathlib import Path

import numpy as np
import pytest

from tamebeam import cal, sensitivity
from synthetic import FREQUENCIES, Modulator

CASE = Path(__file__).resolve().parent / "cases" / "channel_tt_vectors.txt"


def write_record(path, modulators):
    lines = ["# synthetic record"]
    for high, modulator in modulators.items():
        for frequency in FREQUENCIES:
            settings = [(c, p, 0, 0) for p in range(2) for c in range(1, 32)]
            settings += [(0, 0, c, p) for p in range(2) for c in range(1, 32)]
            settings += [(0, i, 0, q) for i in range(2) for q in range(2)]
            for i_code, i_pol, q_code, q_pol in settings:
                value = modulator.output(i_code, i_pol, q_code, q_pol, frequency)
                lines.append(f"{high} {i_code} {i_pol} {q_code} {q_pol} {frequency} {value.real} {value.imag}")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def skewed(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, {0: Modulator(angle_q=100.0, gain_q=0.5), 1: Modulator(angle_q=100.0, gain_q=0.8)})
    return path


def test_record_reads_back_the_synthetic_vectors(skewed):
    records = sensitivity.read_record(skewed)
    expected = Modulator(angle_q=100.0, gain_q=0.5).output(0, 0, 24, 1, FREQUENCIES[1])
    assert records[0].vectors[1, 1, 24, 1] == pytest.approx(expected)
    assert records[1].vectors[1, 1, 24, 1] != pytest.approx(expected)


def test_states_on_the_record_match_the_modulator(skewed):
    records = sensitivity.read_record(skewed)
    modulator = Modulator(angle_q=100.0, gain_q=0.5)
    solution = cal.solve(sensitivity.tester_measurement(records[0]))
    chosen = sensitivity.states(records[0], solution)[:, 1]
    assert chosen == pytest.approx(modulator.states(solution, FREQUENCIES[1]))


def test_noise_has_the_asked_spread():
    measurement = Modulator().measure()
    generator = np.random.default_rng(3)
    ratios = []
    for _ in range(200):
        noisy = sensitivity.add_noise(measurement, 0.2, 2.0, generator)
        ratios.append(noisy.vectors / measurement.vectors)
    ratios = np.array(ratios)
    assert np.std(20 * np.log10(np.abs(ratios))) == pytest.approx(0.2, rel=0.1)
    assert np.std(np.degrees(np.angle(ratios))) == pytest.approx(2.0, rel=0.1)


def test_more_noise_gives_larger_errors(skewed):
    rows = sensitivity.study(sensitivity.read_record(skewed), levels=((0.02, 0.1), (0.3, 3.0)), trials=4)
    quiet, loud = (np.mean(np.array(row["results"])[:, 0]) for row in rows[1:])
    assert loud > 2 * quiet


def test_garbled_record_fails(tmp_path, skewed):
    short = tmp_path / "short.txt"
    short.write_text("\n".join(skewed.read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(sensitivity.RecordError):
        sensitivity.read_record(short)
    words = tmp_path / "words.txt"
    words.write_text("0 1 0 0 0 24e9 one two\n")
    with pytest.raises(sensitivity.RecordError):
        sensitivity.read_record(words)


def test_recorded_channel_solves():
    records = sensitivity.read_record(CASE)
    phase_rms, gain_rms = sensitivity.errors(records, {high: sensitivity.tester_measurement(record)
                                                      for high, record in records.items()})
    assert phase_rms < 3.0
    assert gain_rms < 0.5
