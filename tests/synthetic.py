"""Synthetic vector modulators with known answers, for the calibration tests."""

import numpy as np

from tamebeam.cal import CODES, Measurement

FREQUENCIES = np.array([24.0e9, 24.125e9, 24.25e9])
KEEP_ALIVE = 0.25


class Modulator:
    """Two vectors, each a gain times (code + keep-alive) with a phase that may move with code."""

    def __init__(self, angle_i=0.0, angle_q=90.0, gain_i=1.0, gain_q=1.0, lag_low=0.0, lag_high=0.0,
                 polarity_error=0.0, slope_deg_per_ghz=0.0):
        self.angles = (angle_i, angle_q)
        self.gains = (gain_i, gain_q)
        self.lag_low = lag_low
        self.lag_high = lag_high
        self.polarity_error = polarity_error
        self.slope = slope_deg_per_ghz

    def contribution(self, vector, polarity, code, frequency):
        lag = self.lag_high + (self.lag_low - self.lag_high) * (31 - code) / 29.0
        phase = self.angles[vector] - lag + self.slope * (frequency - 24.125e9) / 1e9
        if polarity:
            phase += 180.0 + self.polarity_error
        return self.gains[vector] * (code + KEEP_ALIVE) / 31.0 * np.exp(1j * np.radians(phase))

    def output(self, i_code, i_pol, q_code, q_pol, frequency):
        return (self.contribution(0, i_pol, i_code, frequency)
                + self.contribution(1, q_pol, q_code, frequency))

    def measure(self, frequencies=FREQUENCIES):
        vectors = np.zeros((2, 2, len(CODES), len(frequencies)), dtype=complex)
        zero = np.zeros((2, 2, len(frequencies)), dtype=complex)
        for f, frequency in enumerate(frequencies):
            for p in range(2):
                for c, code in enumerate(CODES):
                    vectors[0, p, c, f] = self.output(code, p, 0, 0, frequency)
                    vectors[1, p, c, f] = self.output(0, 0, code, p, frequency)
                for q in range(2):
                    zero[p, q, f] = self.output(0, p, 0, q, frequency)
        return Measurement(frequencies=np.array(frequencies), vectors=vectors, zero=zero)

    def states(self, solution, frequency=24.125e9):
        return np.array([self.output(e.i_code, e.i_pol, e.q_code, e.q_pol, frequency)
                         for e in solution.entries])
