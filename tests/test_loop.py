import math
import unittest

import numpy as np

from model.loop import Loop, figures, kvco_at, pump_current

PUMP_A = 40e-6
KVCO = 200e6
RATIO = 14
R1 = 16e3
C1 = 28e-12


def closed_form(pump_a, kvco, ratio, r1, c1):
    """fc and margin of the loop with C2 = C3 = 0, R3 = 0 and no delay, where
    G = a (1 + s tau) / s^2 with a = Icp Kvco / (N C1) and tau = R1 C1."""
    a = pump_a * kvco / (ratio * c1)
    tau = r1 * c1
    omega_squared = (a ** 2 * tau ** 2 + math.sqrt(a ** 4 * tau ** 4 + 4 * a ** 2)) / 2
    omega = math.sqrt(omega_squared)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau))


def second_order(pump_a=PUMP_A, delay_s=0.0):
    return Loop(pump_a, KVCO, RATIO, R1, C1, 0.0, 0.0, 0.0, delay_s=delay_s)


def synthetic_fit(points=13):
    grid = np.linspace(0.3, 1.5, points)
    bands = np.arange(16)[:, None]
    return {
        "vdd_v": 1.8,
        "reference_hz": 50e6,
        "r1_ohm": R1, "c1_f": C1, "c2_f": 0.4e-12, "r3_ohm": 6e3, "c3_f": 0.1e-12,
        "vtune": grid,
        "vco": 210e6 + 50e6 * bands + 200e6 * (grid - 0.9),
        "vctrl": grid,
        "up": np.tile(4e-6 * bands, (1, points)) * (1 + 0.01 * (grid - 0.9)),
        "down": np.tile(4.4e-6 * bands, (1, points)),
    }


class SecondOrder(unittest.TestCase):
    def test_crossover_and_margin(self):
        frequency, margin = closed_form(PUMP_A, KVCO, RATIO, R1, C1)
        loop = second_order()
        self.assertAlmostEqual(loop.unity_gain_hz() / frequency, 1, delta=1e-6)
        self.assertAlmostEqual(loop.phase_margin_deg(), margin, delta=1e-4)
        self.assertAlmostEqual(abs(loop.open_loop(frequency)), 1, delta=1e-9)

    def test_delay_lowers_margin(self):
        frequency, margin = closed_form(PUMP_A, KVCO, RATIO, R1, C1)
        delay = 11e-9
        loop = second_order(delay_s=delay)
        self.assertAlmostEqual(loop.unity_gain_hz() / frequency, 1, delta=1e-6)
        self.assertAlmostEqual(loop.phase_margin_deg(), margin - 360 * frequency * delay, delta=1e-3)

    def test_delay_past_a_half_turn_is_not_wrapped(self):
        frequency, margin = closed_form(PUMP_A, KVCO, RATIO, R1, C1)
        delay = 300 / (360 * frequency)
        self.assertAlmostEqual(second_order(delay_s=delay).phase_margin_deg(), margin - 300, delta=1e-3)

    def test_default_delay(self):
        self.assertAlmostEqual(Loop(PUMP_A, KVCO, RATIO, R1, C1, 0, 0, 0).delay_s, 11e-9, delta=1e-18)
        self.assertAlmostEqual(Loop(PUMP_A, KVCO, RATIO, R1, C1, 0, 0, 0, reference_hz=25e6).delay_s, 21e-9,
                               delta=1e-18)

    def test_doubled_pump_current(self):
        single, _ = closed_form(PUMP_A, KVCO, RATIO, R1, C1)
        double, _ = closed_form(2 * PUMP_A, KVCO, RATIO, R1, C1)
        ratio = second_order(2 * PUMP_A).unity_gain_hz() / second_order(PUMP_A).unity_gain_hz()
        self.assertAlmostEqual(ratio, double / single, delta=1e-6)
        self.assertGreater(ratio, 1.5)

    def test_no_crossing_fails(self):
        with self.assertRaises(ValueError):
            second_order(pump_a=1e-15).unity_gain_hz()
        with self.assertRaises(ValueError):
            second_order(pump_a=10.0).unity_gain_hz()

    def test_bad_elements_fail(self):
        with self.assertRaises(ValueError):
            Loop(0.0, KVCO, RATIO, R1, C1, 0, 0, 0)
        with self.assertRaises(ValueError):
            Loop(PUMP_A, KVCO, RATIO, R1, C1, -1e-12, 0, 0)


class ThirdOrder(unittest.TestCase):
    def setUp(self):
        self.loop = Loop(PUMP_A, KVCO, RATIO, R1, C1, 0.4e-12, 6e3, 0.1e-12)

    def test_impedance_matches_nodal_solution(self):
        for frequency in (1e4, 3e5, 2e6, 5e7):
            s = 2j * math.pi * frequency
            branch = 1 / (R1 + 1 / (s * C1))
            nodal = np.array([[s * 0.4e-12 + branch + 1 / 6e3, -1 / 6e3], [-1 / 6e3, 1 / 6e3 + s * 0.1e-12]])
            expected = np.linalg.solve(nodal, [1, 0])[1]
            self.assertAlmostEqual(abs(self.loop.impedance(frequency) / expected - 1), 0, delta=1e-9)

    def test_impedance_at_low_frequency(self):
        low = self.loop.impedance(10.0)
        self.assertAlmostEqual(abs(low) * 2 * math.pi * 10 * (C1 + 0.5e-12), 1, delta=1e-4)

    def test_transfers(self):
        self.assertLess(abs(self.loop.vco_transfer(1e3)), 1e-3)
        self.assertAlmostEqual(abs(self.loop.vco_transfer(1e10)), 1, delta=1e-3)
        self.assertAlmostEqual(abs(self.loop.reference_transfer(1e3)), RATIO, delta=1e-3 * RATIO)
        self.assertLess(abs(self.loop.reference_transfer(1e10)), 1e-2)
        pump = self.loop.pump_transfer(1e3)
        self.assertAlmostEqual(abs(pump), 2 * math.pi / PUMP_A * RATIO, delta=1e-3 * abs(pump))


class FitHelpers(unittest.TestCase):
    def test_kvco(self):
        fit = synthetic_fit()
        fit["vco"] = 1e8 + 3e8 * fit["vtune"][None, :] ** 2 * np.ones((16, 1))
        self.assertAlmostEqual(kvco_at(fit, 5, 0.9) / (2 * 3e8 * 0.9), 1, delta=1e-9)
        self.assertAlmostEqual(kvco_at(fit, 5, 0.95) / (2 * 3e8 * 0.95), 1, delta=1e-9)
        # held at the middle of the end steps
        self.assertAlmostEqual(kvco_at(fit, 5, 0.3) / (2 * 3e8 * 0.35), 1, delta=1e-9)

    def test_pump_current(self):
        fit = synthetic_fit()
        self.assertAlmostEqual(pump_current(fit, 3, 0.9), (12e-6 + 13.2e-6) / 2, delta=1e-12)
        self.assertAlmostEqual(pump_current(fit, 12, 0.9), (48e-6 + 52.8e-6) / 2, delta=1e-12)
        self.assertAlmostEqual(pump_current(fit, 3, 1.4), (12e-6 * 1.005 + 13.2e-6) / 2, delta=1e-12)

    def test_figures_match_the_loop(self):
        fit = synthetic_fit()
        found = figures(fit, 14, 10, 0.85, 9)
        loop = Loop(pump_current(fit, 9, 0.85), 200e6, 14, R1, C1, 0.4e-12, 6e3, 0.1e-12)
        self.assertAlmostEqual(found["bandwidth_mhz"], loop.unity_gain_hz() / 1e6, delta=1e-9)
        self.assertAlmostEqual(found["phase_margin_deg"], loop.phase_margin_deg(), delta=1e-9)
        self.assertAlmostEqual(found["kvco_mhz_per_v"], 200, delta=1e-6)
        self.assertAlmostEqual(found["pump_ua"], pump_current(fit, 9, 0.85) * 1e6, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
