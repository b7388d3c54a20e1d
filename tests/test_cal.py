import numpy as np
import pytest

from tamebeam import cal
from tamebeam.measure import state_errors
from synthetic import Modulator


def solved(modulator):
    solution = cal.solve(modulator.measure())
    phase_rms, gain_rms = state_errors(modulator.states(solution))
    return solution, phase_rms, gain_rms


def pairs(solution):
    return sorted((entry.i_code, entry.q_code) for entry in solution.entries)


def test_ideal_quadrature_known_answer():
    solution, phase_rms, gain_rms = solved(Modulator(angle_i=0.0, angle_q=90.0))
    assert phase_rms < 1.0
    assert gain_rms < 0.15
    # a quarter turn swaps the codes, half a turn flips both polarities
    for state in range(16):
        here = solution.entries[state]
        quarter = solution.entries[(state + 4) % 16]
        half = solution.entries[(state + 8) % 16]
        assert (quarter.i_code, quarter.q_code) == (here.q_code, here.i_code)
        assert (half.i_code, half.q_code) == (here.i_code, here.q_code)
        if here.i_code:
            assert half.i_pol != here.i_pol
        if here.q_code:
            assert half.q_pol != here.q_pol
    # ideal quadrature reaches the full circle, so the largest radius of equal accuracy is taken
    assert 0.9 <= solution.radius <= 1.0


def test_swapped_axes_give_swapped_codes():
    normal, _, _ = solved(Modulator(angle_i=0.0, angle_q=90.0))
    swapped, phase_rms, gain_rms = solved(Modulator(angle_i=90.0, angle_q=0.0))
    assert phase_rms < 1.0 and gain_rms < 0.15
    assert pairs(swapped) == sorted((q, i) for i, q in pairs(normal))


def test_flipped_sign_is_followed():
    flipped = Modulator(angle_i=0.0, angle_q=-90.0)
    solution, phase_rms, gain_rms = solved(flipped)
    assert phase_rms < 1.0 and gain_rms < 0.15
    # the same table on the unflipped part runs the states backwards, so it fails badly
    normal_states = Modulator(angle_i=0.0, angle_q=90.0).states(solution)
    assert state_errors(normal_states)[0] > 20.0


def test_real_angle_of_100_degrees():
    solution, phase_rms, gain_rms = solved(Modulator(angle_i=0.0, angle_q=100.0, gain_q=0.9))
    assert phase_rms < 1.2 and gain_rms < 0.2


def test_phase_moving_with_code_known_answer():
    # 50 deg of lag at code 2 and 11 deg at code 31, as the Gilbert cells' quad-emitter pole gives
    moving = Modulator(angle_i=0.0, angle_q=100.0, lag_low=50.0, lag_high=11.0)
    solution, phase_rms, gain_rms = solved(moving)
    assert phase_rms < 1.5 and gain_rms < 0.3

    # a calibration that took the phase at full code for every code misses by far more
    fixed = Modulator(angle_i=0.0, angle_q=100.0, lag_low=11.0, lag_high=11.0)
    naive = cal.solve(fixed.measure())
    assert state_errors(moving.states(naive))[0] > 2.0 * phase_rms


def test_band_edges_with_a_phase_slope():
    sloped = Modulator(angle_i=0.0, angle_q=100.0, slope_deg_per_ghz=-8.0)
    solution = cal.solve(sloped.measure())
    for frequency in (24.0e9, 24.25e9):
        assert state_errors(sloped.states(solution, frequency))[0] < 1.5


def test_ranges_share_one_radius_known_answer():
    high = Modulator(angle_i=0.0, angle_q=100.0, gain_i=1.0, gain_q=0.9)
    low = Modulator(angle_i=3.0, angle_q=101.0, gain_i=0.4, gain_q=0.36)
    solutions = cal.solve_ranges({1: high.measure(), 0: low.measure()})
    # the low range's vectors are 0.4 of the high range's, so its circle is too
    assert solutions[0].radius / solutions[1].radius == pytest.approx(0.4, rel=1e-6)
    for key, modulator in ((1, high), (0, low)):
        phase_rms, gain_rms = state_errors(modulator.states(solutions[key]))
        assert phase_rms < 1.5 and gain_rms < 0.3


def test_table_words_layout():
    entry = cal.Entry(i_code=0b10101, i_pol=1, q_code=0b00011, q_pol=0)
    assert entry.word() == 0b0_00011_1_10101
    solution, _, _ = solved(Modulator())
    words = cal.table_words(high=solution, low=solution)
    assert len(words) == 32 and all(0 <= word < 4096 for word in words)


# garbled input

def garbled(change):
    measurement = Modulator(angle_i=0.0, angle_q=100.0).measure()
    change(measurement)
    return measurement


def refused(measurement, words):
    with pytest.raises(cal.CalibrationError) as error:
        cal.solve(measurement)
    assert words in str(error.value)


def test_missing_vectors_refused():
    refused(garbled(lambda m: setattr(m, "vectors", None)), "missing")


def test_not_finite_refused():
    def spoil(m):
        m.vectors[1, 0, 3, 1] = np.nan
    refused(garbled(spoil), "not finite")


def test_wrong_shape_refused():
    refused(garbled(lambda m: setattr(m, "zero", m.zero[:, :, :2])), "shape")


def test_polarities_not_opposite_refused():
    measurement = Modulator(angle_i=0.0, angle_q=100.0, polarity_error=-120.0).measure()
    refused(measurement, "from opposite")


def test_magnitude_falling_with_code_refused():
    def spoil(m):
        m.vectors[0, 1, 4] = m.vectors[0, 1, 2]
    refused(garbled(spoil), "does not rise")


def test_collinear_vectors_refused():
    refused(Modulator(angle_i=0.0, angle_q=5.0).measure(), "angle between")
