import unittest

import numpy as np

from model import jitter, jitter_regulated
from model.loop import Loop


class FrequencyTerm(unittest.TestCase):
    def setUp(self):
        self.frequency = np.geomspace(1e3, 1e9, 61)
        self.noise_frequency = np.geomspace(1e2, 1e9, 36)

    def test_white_noise_through_a_gain(self):
        # 1e-16 V^2/Hz through 1 GHz/V is 1e2 Hz^2/Hz of frequency noise, L = 50 / f^2
        found = jitter_regulated.frequency_term(self.frequency, 1e9, self.noise_frequency,
                                                np.full(len(self.noise_frequency), 1e-16))
        np.testing.assert_allclose(found, 50 / self.frequency ** 2, rtol=1e-9)

    def test_gain_against_frequency(self):
        gain = np.where(self.frequency < 1e6, 1e9, 2e9)
        found = jitter_regulated.frequency_term(self.frequency, gain, self.noise_frequency,
                                                np.full(len(self.noise_frequency), 1e-16))
        np.testing.assert_allclose(found * self.frequency ** 2, np.where(self.frequency < 1e6, 50, 200), rtol=1e-9)

    def test_garbled_noise_fails(self):
        density = np.full(len(self.noise_frequency), 1e-16)
        with self.assertRaises(ValueError):
            jitter_regulated.frequency_term(self.frequency, 1e9, self.noise_frequency, -density)
        with self.assertRaises(ValueError):
            jitter_regulated.frequency_term(self.frequency, 1e9, self.noise_frequency[::-1], density)
        with self.assertRaises(ValueError):
            jitter_regulated.frequency_term(self.frequency, 1e9, self.noise_frequency, density[:-1])


class ClosedTerms(unittest.TestCase):
    def setUp(self):
        self.loop = Loop(50e-6, 150e6, 14, 20e3, 28e-12, 0.4e-12, 6e3, 0.1e-12)
        self.frequency = np.geomspace(1e3, 1e9, 121)
        self.pump_frequency = np.geomspace(1e2, 1e9, 36)

    def test_ring_terms_high_passed(self):
        free = {"regulator": 1 / self.frequency ** 2}
        closed = jitter_regulated.closed_terms(self.loop, self.frequency, free, self.pump_frequency,
                                               np.full(len(self.pump_frequency), 1e-24), 0.02)
        low = np.argmin(np.abs(self.frequency - 1e4))
        high = np.argmin(np.abs(self.frequency - 1e8))
        self.assertLess(closed["regulator"][low], 1e-3 * free["regulator"][low])
        self.assertAlmostEqual(closed["regulator"][high] / free["regulator"][high], 1, delta=0.01)

    def test_white_pump_noise_follows_its_duty(self):
        density = np.full(len(self.pump_frequency), 1e-24)
        once = jitter_regulated.closed_terms(self.loop, self.frequency, {}, self.pump_frequency, density, 0.02)
        twice = jitter_regulated.closed_terms(self.loop, self.frequency, {}, self.pump_frequency, density, 0.04)
        np.testing.assert_allclose(twice["pump"], 2 * once["pump"], rtol=1e-6)
        total = jitter.integrated_jitter(self.frequency, once["pump"])
        self.assertGreater(total, 0)


if __name__ == "__main__":
    unittest.main()
