import math

import numpy as np
import pytest

from tamebeam import measure


def ideal_states(gain=2.0, common_deg=37.0, direction=1.0):
    angles = np.radians(common_deg + direction * 22.5 * np.arange(16))
    return gain * np.exp(1j * angles)


def test_ideal_states_have_no_error():
    phase, gain = measure.state_errors(ideal_states())
    assert phase == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(0.0, abs=1e-9)


def test_one_state_off_known_answer():
    states = ideal_states()
    states[5] *= np.exp(1j * np.radians(4.0))
    phase, _ = measure.state_errors(states)
    # the common phase takes up 4/16 deg, so state 5 is 3.75 deg out and the others 0.25 deg
    expected = math.sqrt((3.75 ** 2 + 15 * 0.25 ** 2) / 16)
    assert phase == pytest.approx(expected, rel=1e-3)


def test_gain_error_catches_a_factor_of_two():
    states = ideal_states()
    states[::2] *= 2.0
    _, gain = measure.state_errors(states)
    assert gain == pytest.approx(20 * math.log10(2.0) / 2, rel=1e-6)


def test_states_running_backwards_fail():
    phase, _ = measure.state_errors(ideal_states(direction=-1.0))
    assert phase > 50.0


def test_quadrant_states_subset():
    states = ideal_states()[[0, 4, 8, 12]]
    states[1] *= np.exp(1j * np.radians(-2.0))
    phase, _ = measure.state_errors(states, states=[0, 4, 8, 12])
    assert phase == pytest.approx(math.sqrt((1.5 ** 2 + 3 * 0.5 ** 2) / 4), rel=1e-3)


def test_garbled_states_refused():
    with pytest.raises(measure.MeasurementError):
        measure.state_errors(ideal_states()[:15])
    bad = ideal_states()
    bad[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.state_errors(bad)
    with pytest.raises(measure.MeasurementError):
        measure.state_errors(None)


def test_worst_in_both_orders():
    assert measure.worst([1.0, 3.0]) == 3.0
    assert measure.worst([3.0, 1.0]) == 3.0
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, float("nan")])
    with pytest.raises(measure.MeasurementError):
        measure.worst([])


def test_noise_figure_known_answer():
    # a noiseless amplifier at 290 K: only the source's own noise, so 0 dB
    k = measure.BOLTZMANN
    source_only = math.sqrt(4 * k * 290 * 50)
    assert measure.noise_figure_db(source_only, 290 - 273.15) == pytest.approx(0.0, abs=1e-9)
    # doubling the noise power gives 3.01 dB
    assert measure.noise_figure_db(source_only * math.sqrt(2), 16.85) == pytest.approx(3.0103, abs=1e-3)
    # at 105 C the hotter source is taken out before the ratio
    hot = math.sqrt(4 * k * (105 + 273.15) * 50 + 4 * k * 290 * 50)
    assert measure.noise_figure_db(hot, 105.0) == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_refuses_garbage():
    with pytest.raises(measure.MeasurementError):
        measure.noise_figure_db(float("nan"), 27.0)
    with pytest.raises(measure.MeasurementError):
        measure.noise_figure_db(1e-12, 27.0)


def test_tone_phasor_known_answer():
    frequency = 24.1e9
    time = np.sort(np.concatenate((np.linspace(0, 2e-9, 3001), np.random.default_rng(1).uniform(0, 2e-9, 500))))
    signal = 0.3 * np.cos(2 * np.pi * frequency * time + np.radians(-40.0)) + 0.05
    stop = 1e-9 + 24 / frequency
    phasor = measure.tone_phasor(time, signal, frequency, 1e-9, stop)
    assert abs(phasor) == pytest.approx(0.3, rel=2e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-40.0, abs=0.2)


def test_tone_phasor_refuses_garbage():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasurementError):
        measure.tone_phasor(time, np.zeros(99), 24e9, 0, 1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.tone_phasor(time, np.zeros(100), 24e9, 0.5e-9, 2e-9)


def test_iip3_known_answer():
    # fundamental 30 dB above the product at -20 dBm in: IIP3 is -5 dBm
    assert measure.two_tone_iip3_dbm(-20.0, 1.0, 10 ** (-30 / 20)) == pytest.approx(-5.0)
    with pytest.raises(measure.MeasurementError):
        measure.two_tone_iip3_dbm(-20.0, 0.1, 1.0)


def test_settle_times_known_answer():
    time = np.linspace(0, 100e-9, 10001)
    edges = [10e-9, 60e-9]
    signal = np.where(time < 10e-9, 1.0,
                      np.where(time < 60e-9, 2.0 - np.exp(-(time - 10e-9) / 2e-9),
                               0.5 + 1.5 * np.exp(-(time - 60e-9) / 4e-9)))
    first, second = measure.settle_times(time, signal, edges)
    # 1 % of 2.0: exp(-t/2n) < 0.02 after 7.82 ns; 1 % of 0.5: 1.5 exp(-t/4n) < 0.005 after 22.8 ns
    assert first == pytest.approx(2e-9 * math.log(50), rel=0.01)
    assert second == pytest.approx(4e-9 * math.log(300), rel=0.01)
    # edges in either order give the same result
    assert measure.settle_times(time, signal, edges[::-1]) == [first, second]


def test_settle_times_refuses_garbage():
    with pytest.raises(measure.MeasurementError):
        measure.settle_times([0, 1], [0, 1, 2], [0.5])
    with pytest.raises(measure.MeasurementError):
        measure.settle_times(np.linspace(0, 1, 10), np.linspace(0, 1, 10), [])
